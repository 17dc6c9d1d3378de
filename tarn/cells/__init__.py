# ==============================================================================
# tarn/cells/__init__.py : cell assemblies of the library
# ==============================================================================

from tarn.cells import inv, tap

ASSEMBLIES = {
    "tl_inv_1": inv.build,
    "tl_tap_1": tap.build,
}
