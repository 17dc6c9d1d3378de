# ==============================================================================
# block/area.tcl : die, core and cell areas of a routed tile
# ==============================================================================

# Run by block/area.py, which reads the records below; TILE_ODB names the
# database.
if { ![info exists ::env(TILE_ODB)] || ![file isfile $::env(TILE_ODB)] } {
  error "tarn: TILE_ODB is not set or not a file"
}
read_db $::env(TILE_ODB)
set block [ord::get_db_block]
if { $block == "NULL" } {
  error "tarn: $::env(TILE_ODB) holds no block"
}

proc microns { rect } {
  return [format "%.4f %.4f %.4f %.4f" \
            [ord::dbu_to_microns [$rect xMin]] [ord::dbu_to_microns [$rect yMin]] \
            [ord::dbu_to_microns [$rect xMax]] [ord::dbu_to_microns [$rect yMax]]]
}

# Outlines
puts "tarn die [microns [$block getDieArea]]"
puts "tarn core [microns [$block getCoreArea]]"

# Instances by master
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
dict for {name count} $counts {
  set master [[ord::get_db] findMaster $name]
  puts [format "tarn master name=%s class=%s width=%.4f height=%.4f count=%d" $name [$master getType] \
          [ord::dbu_to_microns [$master getWidth]] [ord::dbu_to_microns [$master getHeight]] $count]
}

puts "tarn done"
