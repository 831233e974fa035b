# ==============================================================================
# make_tracks.tcl  Routing tracks on the vorsa site grid
# ==============================================================================

# Offsets are taken from the core origin, so that every vertical track runs on
# a site centre (x = 0.24 + k * 0.48 um in the core) and every horizontal
# track keeps the 0.42 um Metal1 grid of the 7.56 um rows.
set die  [ord::get_die_area]
set core [ord::get_core_area]

set site_pitch  0.48
set row_pitch   0.42
set pin_column  0.24

set x_offset [expr {fmod([lindex $core 0] - [lindex $die 0] + $pin_column, $site_pitch)}]
set y_offset [expr {fmod([lindex $core 1] - [lindex $die 1], $row_pitch)}]

# signal layers
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch $site_pitch \
    -y_offset $y_offset -y_pitch $row_pitch
}

# power layers at their own pitch
make_tracks TopMetal1
make_tracks TopMetal2
