* ==============================================================================
* stray_ends.cdl  Inverter followed by a second .ENDS
* ==============================================================================

.SUBCKT inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
.ENDS inv_x1
.ENDS
