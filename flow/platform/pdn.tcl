# ==============================================================================
# pdn.tcl  Power grid of the vorsa rows
# ==============================================================================

# global connections
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# Small blocks are strapped without a ring, because the kit's TopMetal ring
# needs a core of 100 um or more. The straps carry the block's power pins.
define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1

# rails under the cell rails
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins

# straps
add_pdn_stripe -grid core -layer TopMetal1 -width 2.20 -pitch 24.00 \
  -spacing 9.80 -offset 6.00

add_pdn_connect -grid core -layers {Metal1 TopMetal1}
