# ==============================================================================
# tap_columns.tcl : columns of tl_tap_1 under the Metal4 straps
# ==============================================================================

# The straps' via stacks to the rails must land on taps, which hold no Metal2,
# because the cells' Metal2 comes to 0.27 um from the rail's centre line and
# would break M2.b against the stack's Metal2. A column is therefore two taps
# wide in every row, with the VDD strap over the first and the VSS strap over
# the second. Columns start at the left end cap and repeat at twice
# TARN_TAP_DISTANCE, which keeps LU.a and LU.b.

proc tarn_tap_master { } {
  set master [[ord::get_db] findMaster $::env(TARN_TAP_CELL)]
  if { $master == "NULL" } {
    error "tarn: no tap cell $::env(TARN_TAP_CELL) in the libraries"
  }
  return $master
}

proc tarn_rows { } {
  set rows [[ord::get_db_block] getRows]
  if { [llength $rows] == 0 } {
    error "tarn: no rows for the tap columns"
  }
  return $rows
}

# Column pitch on the site grid, in database units
proc tarn_tap_pitch { } {
  set site  [[[lindex [tarn_rows] 0] getSite] getWidth]
  set pitch [expr {int(round(2 * $::env(TARN_TAP_DISTANCE) * [[ord::get_db_block] getDbUnitsPerMicron]))}]
  return [expr {$pitch - $pitch % $site}]
}

# Left edges of the columns, in database units
proc tarn_tap_columns { } {
  set rows  [tarn_rows]
  set width [[tarn_tap_master] getWidth]
  set pitch [tarn_tap_pitch]

  set left  [lindex [[lindex $rows 0] getOrigin] 0]
  set right [[[lindex $rows 0] getBBox] xMax]
  foreach row $rows {
    set left  [expr {max($left, [lindex [$row getOrigin] 0])}]
    set right [expr {min($right, [[$row getBBox] xMax])}]
  }

  # Room for the column and the right end cap
  set columns {}
  for {set x $left} {$x + 3 * $width <= $right} {incr x $pitch} {
    lappend columns $x
  }
  if { [llength $columns] == 0 } {
    error "tarn: rows of [ord::dbu_to_microns [expr {$right - $left}]] um hold no tap column"
  }
  return $columns
}

proc tarn_place_tap_columns { } {
  set block  [ord::get_db_block]
  set master [tarn_tap_master]
  set width  [$master getWidth]

  # End caps already in place
  set taken {}
  foreach inst [$block getInsts] {
    if { [$inst getMaster] == $master } {
      lappend taken [join [$inst getLocation] ,]
    }
  }

  set count 0
  foreach x [tarn_tap_columns] {
    foreach row [$block getRows] {
      set y [lindex [$row getOrigin] 1]
      foreach left [list $x [expr {$x + $width}]] {
        if { [lsearch -exact $taken "$left,$y"] >= 0 } {
          continue
        }
        set inst [odb::dbInst_create $block $master "TAP_COLUMN_[incr count]"]
        $inst setOrient [$row getOrient]
        $inst setLocation $left $y
        $inst setPlacementStatus FIRM
      }
    }
  }
  puts "tarn: $count taps in [llength [tarn_tap_columns]] columns"
}
