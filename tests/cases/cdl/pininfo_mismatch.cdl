* ==============================================================================
* pininfo_mismatch.cdl  PININFO names a pin that is not a port
* ==============================================================================

.SUBCKT inv_x1 A Y VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
.ENDS inv_x1
