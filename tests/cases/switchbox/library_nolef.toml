# ==============================================================================
# tests/cases/switchbox/library_nolef.toml : library cells, a cell without a LEF
# ==============================================================================

[library]
cells = ["tl_inv_1", "tl_tap_1", "tl_cfglat_1", "tl_mux4_1", "tl_tielo"]
lef   = ["lef/{cell}.lef", "lef/tarn_site.lef"]
tap   = "tl_tap_1"
