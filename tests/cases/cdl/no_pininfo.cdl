* ==============================================================================
* no_pininfo.cdl  A subcircuit without its PININFO line
* ==============================================================================

.SUBCKT inv_x1 A Y VDD VSS
.ENDS inv_x1
