# ==============================================================================
# tests/cases/switchbox/library_nomux.toml : library cells, without the MUX4
# ==============================================================================

[library]
cells = ["tl_inv_1", "tl_tap_1", "tl_cfglat_1"]
lef   = ["lef/{cell}.lef", "lef/tarn_site.lef"]
tap   = "tl_tap_1"
