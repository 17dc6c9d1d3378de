# ==============================================================================
# tests/cases/switchbox/library_buf.toml : library cells, a buffer with no role
# ==============================================================================

[library]
cells = ["tl_inv_1", "tl_tap_1", "tl_cfglat_1", "tl_mux4_1", "tl_fill_1", "tl_buf_1"]
lef   = ["lef/{cell}.lef", "lef/tarn_site.lef"]
tap   = "tl_tap_1"
