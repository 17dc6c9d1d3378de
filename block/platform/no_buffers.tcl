# ==============================================================================
# no_buffers.tcl : repair steps stubbed for a library without buffers
# ==============================================================================

# The resizer refuses a library with no buffer (RSZ-0022, RSZ-0110), so the
# flow's repair helpers do nothing until tl_buf_1 exists. Each call is logged.
proc repair_timing_helper { args } {
  puts "tarn: repair_timing skipped, the library has no buffer"
}

proc repair_design_helper { } {
  puts "tarn: repair_design skipped, the library has no buffer"
}

proc repair_clock_inverters { args } {
  puts "tarn: repair_clock_inverters skipped, the library has no buffer"
}

# The tile's clock is virtual. A clock on a pin would need a tree, which the
# library cannot build yet, so that stops the flow here.
proc clock_tree_synthesis { args } {
  foreach clock [all_clocks] {
    if { [llength [get_property $clock sources]] > 0 } {
      error "tarn: clock [get_name $clock] drives pins, and the library has no buffer for its tree"
    }
  }
  puts "tarn: clock_tree_synthesis skipped, every clock is virtual"
}
