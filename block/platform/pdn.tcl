# ==============================================================================
# pdn.tcl : tile power grid with Metal4 and Metal5 straps
# ==============================================================================

source $::env(PLATFORM_DIR)/tap_columns.tcl

# Global connections
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# Grid
define_pdn_grid -name core -voltage_domains CORE -pins {Metal5}

# The follow-pins have the cells' rail width, which holds a Via1 with its
# end cap enclosure, so every rail gets vias to the straps (PDN-0110).
add_pdn_stripe -grid core -layer Metal1 -width $::env(TARN_RAIL_WIDTH) -followpins

# Metal4 straps centred on the two taps of each column
set block   [ord::get_db_block]
set columns [tarn_tap_columns]
set tap     [[tarn_tap_master] getWidth]
set strap   0.48
set core_x  [[$block getCoreArea] xMin]
set offset  [expr {[ord::dbu_to_microns [expr {[lindex $columns 0] - $core_x + $tap / 2}]] - $strap / 2}]
set pitch   [ord::dbu_to_microns [tarn_tap_pitch]]
add_pdn_stripe -grid core -layer Metal4 -width $strap -offset $offset -pitch $pitch \
  -spacing [expr {[ord::dbu_to_microns $tap] - $strap}] -starts_with POWER

add_pdn_stripe -grid core -layer Metal5 -width 0.84 -pitch 12.60 -offset 3.15 -extend_to_boundary

add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
