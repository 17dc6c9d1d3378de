# ==============================================================================
# make_tracks.tcl : routing tracks on the cells' site and Metal1 grid
# ==============================================================================

# Metal2 tracks run on the site column centres and Metal3 tracks on the
# Metal1 pitch from the row origin, where the cells' pins expect them. The
# offsets are taken from the first row, because make_tracks counts from the
# die's corner and the core margin need not be a whole pitch.
set block  [ord::get_db_block]
set die    [$block getDieArea]
set origin [[lindex [$block getRows] 0] getOrigin]
set site   [[[lindex [$block getRows] 0] getSite] getWidth]
set pitch_x $site
set pitch_y [[[ord::get_db_tech] findLayer Metal1] getPitch]

set offset_x [expr {([lindex $origin 0] - [$die xMin] + $site / 2) % $pitch_x}]
set offset_y [expr {([lindex $origin 1] - [$die yMin]) % $pitch_y}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer \
    -x_offset [ord::dbu_to_microns $offset_x] -x_pitch [ord::dbu_to_microns $pitch_x] \
    -y_offset [ord::dbu_to_microns $offset_y] -y_pitch [ord::dbu_to_microns $pitch_y]
}
