# ==============================================================================
# keep_netlist.tcl  Repair and clock steps for a library without buffers
# ==============================================================================

# OpenROAD's resizer stops with RSZ-0022, and clock tree synthesis with
# RSZ-0110, when the library holds no buffer, and ORFS calls both without a
# switch to skip them. This hook replaces the calls, so that the netlist is
# placed and routed as given until the library has a buffer.
proc repair_timing_helper { args } {
  puts "Timing repair skipped: the library has no buffer"
}

proc repair_design_helper { } {
  puts "Design repair skipped: the library has no buffer"
}

# self-timed blocks have no clock
if { [llength [all_clocks]] == 0 } {
  proc clock_tree_synthesis { args } {
    puts "Clock tree skipped: the design has no clock"
  }
}
