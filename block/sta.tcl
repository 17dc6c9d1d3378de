# ==============================================================================
# block/sta.tcl : track-to-track hop delays of a routed tile
# ==============================================================================

# Run by block/timing.py, which reads the records below and passes the
# inputs as TILE_LIBERTY, TILE_NETLIST, TILE_SPEF, TILE_TOP, TILE_SLEW (ns),
# TILE_LOAD (pF) and TILE_REPORT (folder of the path reports).
foreach name {TILE_LIBERTY TILE_NETLIST TILE_SPEF TILE_TOP TILE_SLEW TILE_LOAD TILE_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "tarn: $name is not set"
  }
}
foreach name {TILE_LIBERTY TILE_NETLIST TILE_SPEF} {
  if { ![file isfile $::env($name)] } {
    error "tarn: $name $::env($name) not found"
  }
}

# Design and parasitics
read_liberty $::env(TILE_LIBERTY)
read_verilog $::env(TILE_NETLIST)
link_design $::env(TILE_TOP)
read_spef $::env(TILE_SPEF)

with_output_to_variable annotation { report_parasitic_annotation }
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
     || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial] } {
  error "tarn: cannot read report_parasitic_annotation: $annotation"
}
puts "tarn parasitics unannotated=$unannotated partial=$partial"

# Conditions
# The clock is virtual with zero port delays, so an output's arrival is the
# hop delay from the input's 50 % point.
create_clock -name tile -period 10.0
set_input_delay  0.0 -clock tile [all_inputs]
set_output_delay 0.0 -clock tile [all_outputs]
set_input_transition $::env(TILE_SLEW) [all_inputs]
set_load $::env(TILE_LOAD) [all_outputs]
puts "tarn conditions slew=$::env(TILE_SLEW) load=$::env(TILE_LOAD)"

# Hops
set inputs  [get_ports -quiet {*_IN*}]
set outputs [get_ports -quiet {*_OUT*}]
if { [llength $inputs] == 0 || [llength $outputs] == 0 } {
  error "tarn: the tile has no *_IN or no *_OUT ports"
}

foreach from {rise fall} {
  foreach to {rise fall} {
    set ends [find_timing_paths -${from}_from $inputs -${to}_to $outputs -path_delay max \
                -group_path_count 100000 -endpoint_path_count 100000 -unique_paths_to_endpoint]
    foreach end $ends {
      set points [get_property $end points]
      set first  [lindex $points 0]
      set last   [lindex $points end]
      set pins {}
      foreach point [lrange $points 1 end-1] {
        lappend pins [get_full_name [get_property $point pin]]
      }
      set delay [expr {[get_property $last arrival] - [get_property $first arrival]}]
      puts [format "tarn hop from=%s to=%s start=%s end=%s delay=%.6f through=%s" \
              [get_full_name [get_property $first pin]] [get_full_name [get_property $last pin]] \
              $from $to $delay [join $pins ,]]
    }
  }
}

# Path reports of the worst hop of each output edge
file mkdir $::env(TILE_REPORT)
foreach to {rise fall} {
  report_checks -from $inputs -${to}_to $outputs -path_delay max -digits 5 \
    -fields {slew cap input_pins fanout} > [file join $::env(TILE_REPORT) hop_$to.rpt]
}

puts "tarn done"
