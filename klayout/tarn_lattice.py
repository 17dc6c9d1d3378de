# ==============================================================================
# klayout/tarn_lattice.py : registers the TarnLattice library in KLayout
# ==============================================================================

from tarn.library import library

library()
