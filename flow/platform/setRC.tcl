# ==============================================================================
# setRC.tcl  Wire parasitics from the kit's technology LEF
# ==============================================================================

# Per-unit-length values at the minimum width of each layer, area plus both
# edges, without coupling. They serve placement and route estimates only.
set tech [ord::get_db_tech]

# routing layers
foreach name {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
  set layer       [$tech findLayer $name]
  set width       [ord::dbu_to_microns [$layer getWidth]]
  set resistance  [expr {[$layer getResistance] / $width}]
  set capacitance [expr {[$layer getCapacitance] * $width + 2 * [$layer getEdgeCapacitance]}]
  set_layer_rc -layer $name \
    -resistance [sta::resistance_sta_ui $resistance] \
    -capacitance [sta::capacitance_sta_ui [expr {$capacitance * 1e-12}]]
}

# vias, per cut
foreach name {Via1 Via2 Via3 Via4 TopVia1 TopVia2} {
  set resistance [[$tech findLayer $name] getResistance]
  if { $resistance > 0 } {
    set_layer_rc -via $name -resistance [sta::resistance_sta_ui $resistance]
  }
}

# estimates before routing
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal4
