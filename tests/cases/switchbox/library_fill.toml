# ==============================================================================
# tests/cases/switchbox/library_fill.toml : library cells, filler placed by the flow
# ==============================================================================

[library]
cells = ["tl_inv_1", "tl_tap_1", "tl_cfglat_1", "tl_mux4_1", "tl_fill_1"]
lef   = ["lef/{cell}.lef", "lef/tarn_site.lef"]
tap   = "tl_tap_1"
