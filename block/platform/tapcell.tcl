# ==============================================================================
# tapcell.tcl : tl_tap_1 as end cap and in strap columns
# ==============================================================================

source $::env(PLATFORM_DIR)/tap_columns.tcl

cut_rows
place_endcaps -left_edge $::env(TARN_TAP_CELL) -right_edge $::env(TARN_TAP_CELL)
tarn_place_tap_columns
