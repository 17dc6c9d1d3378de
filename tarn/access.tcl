# ==============================================================================
# access.tcl : OpenROAD pin access of one cell in one row
# ==============================================================================
#
# tarn/access.py sets these variables ahead of the script.
#   tech_lef site_lef cell_lef cell site margin
#   pin_layer upper_layer x_offset x_pitch y_offset y_pitch (um)
# Every result line starts with ACCESS, and the last one is ACCESS end.

proc report {args} {
  puts "ACCESS [join $args { }]"
}

proc fail {message} {
  puts "ACCESS error $message"
  exit 1
}

proc point_text {point} {
  return "[lindex $point 0] [lindex $point 1]"
}

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

read_lef $tech_lef
read_lef $site_lef
read_lef $cell_lef

set db [ord::get_db]
set tech [$db getTech]
report units [$tech getDbUnitsPerMicron]

set row_site NULL
foreach lib [$db getLibs] {
  set found [$lib findSite $site]
  if {$found ne "NULL"} {
    set row_site $found
  }
}
if {$row_site eq "NULL"} {
  fail "no SITE $site in $site_lef"
}
report site $site [$row_site getWidth] [$row_site getHeight]

set master [$db findMaster $cell]
if {$master eq "NULL"} {
  fail "no MACRO $cell in $cell_lef"
}
set master_site [$master getSite]
set master_site_name [expr {$master_site eq "NULL" ? "none" : [$master_site getName]}]
report master $cell [$master getWidth] [$master getHeight] $master_site_name [llength [$master getMTerms]]

foreach name [list $pin_layer $upper_layer] {
  set layer [$tech findLayer $name]
  if {$layer eq "NULL"} {
    fail "no LAYER $name in $tech_lef"
  }
  report layer $name [$layer getDirection] [$layer getPitch]
}

# ------------------------------------------------------------------------------
# One row with the cell in its middle
# ------------------------------------------------------------------------------

set site_width [$row_site getWidth]
set sites [expr {[$master getWidth] / $site_width + 2 * $margin}]
set die_width [expr {$sites * $site_width}]
set die_height [$row_site getHeight]

set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip access_top]
$block setDieArea [odb::new_Rect 0 0 $die_width $die_height]
$block setCoreArea [odb::new_Rect 0 0 $die_width $die_height]
odb::dbRow_create $block row_0 $row_site 0 0 R0 HORIZONTAL $sites $site_width

set inst [odb::dbInst_create $block $master cell_0]
$inst setLocation [expr {$margin * $site_width}] 0
$inst setPlacementStatus PLACED
report instance [point_text [$inst getOrigin]] [$inst getOrient]

# signal pins on nets of their own, because pin_access skips open terminals
foreach mterm [$master getMTerms] {
  set name [$mterm getName]
  set kind [$mterm getSigType]
  report pin $name $kind [llength [$mterm getMPins]]
  if {$kind ne "POWER" && $kind ne "GROUND"} {
    set net [odb::dbNet_create $block net_$name]
    [$inst findITerm $name] connect $net
  }
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

foreach name [list $pin_layer $upper_layer] {
  make_tracks $name -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

foreach grid [$block getTrackGrids] {
  set name [[$grid getTechLayer] getName]
  if {[$grid getNumGridPatternsX] != 1 || [$grid getNumGridPatternsY] != 1} {
    fail "$name has [$grid getNumGridPatternsX] by [$grid getNumGridPatternsY] track patterns, not one each way"
  }
  report tracks $name x [$grid getGridPatternX 0] y [$grid getGridPatternY 0]
}

# ------------------------------------------------------------------------------
# Pin access
# ------------------------------------------------------------------------------

pin_access

# Every access point is read from the block, because the master pin's
# getPinAccess and the terminal's getAccessPoints return SWIG containers
# that neither Tcl nor Python can walk.
foreach access [$block getAccessPoints] {
  set mpin [$access getMPin]
  if {$mpin eq "NULL"} {
    fail "access point at [point_text [$access getPoint]] belongs to no master pin"
  }
  set mterm [$mpin getMTerm]
  set owner [[$mterm getMaster] getName]
  if {$owner ne $cell} {
    fail "access point at [point_text [$access getPoint]] belongs to $owner, not $cell"
  }
  report point [$mterm getName] [point_text [$access getPoint]] [[$access getLayer] getName] [$access hasAccess UP]
}

foreach iterm [$inst getITerms] {
  foreach access [$iterm getPrefAccessPoints] {
    report preferred [[$iterm getMTerm] getName] [point_text [$access getPoint]]
  }
}

report end
