* ==============================================================================
* no_ends.cdl  Subcircuit cut off before its .ENDS
* ==============================================================================

.SUBCKT c2_x1 A B RN Y VDD VSS
*.PININFO A:I B:I RN:I Y:O VDD:B VSS:B
MN6 Y yb VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP6 Y yb VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
