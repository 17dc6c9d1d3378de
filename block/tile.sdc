# ==============================================================================
# tile.sdc : constraints of the switch-box tile
# ==============================================================================

# The tile has no clock. A virtual clock times the track-to-track paths and
# gives CTS nothing to build.
create_clock -name tile -period 10.0

set_input_delay  0.0 -clock tile [all_inputs]
set_output_delay 0.0 -clock tile [all_outputs]
set_driving_cell -lib_cell tl_inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
