# ==============================================================================
# tests/cases/switchbox/library_noclass.toml : library cells, a cell whose LEF has no class
# ==============================================================================

[library]
cells = ["tl_inv_1", "tl_tap_1", "tl_cfglat_1", "tl_mux4_1", "tl_tiehi"]
lef   = ["lef/{cell}.lef", "lef/tarn_site.lef"]
tap   = "tl_tap_1"
