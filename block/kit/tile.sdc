# ==============================================================================
# tile.sdc : constraints of the kit's switch-box tile
# ==============================================================================

# As block/tile.sdc, with the kit's inverter as the driving cell
create_clock -name tile -period 10.0

set_input_delay  0.0 -clock tile [all_inputs]
set_output_delay 0.0 -clock tile [all_outputs]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
