# ==============================================================================
# io.tcl : pins of the switch-box tile on their sides
# ==============================================================================

# Track ports on their own side, the others anywhere
foreach {prefix region} {N_ top:* E_ right:* S_ bottom:* W_ left:*} {
  set names {}
  foreach port [get_ports -quiet ${prefix}*] {
    lappend names [get_full_name $port]
  }
  if { [llength $names] > 0 } {
    set_io_pin_constraint -region $region -pin_names $names
  }
}
