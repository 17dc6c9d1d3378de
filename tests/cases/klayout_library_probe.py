# ==============================================================================
# klayout_library_probe.py : lists the TarnLattice PCells inside KLayout
# ==============================================================================

import pya

found = pya.Library.library_by_name("TarnLattice")
print("pcells:", " ".join(sorted(found.layout().pcell_names())) if found else "none")
