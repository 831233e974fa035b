* ==============================================================================
* nested.cdl  Inverter without .ENDS, so the next cell lies inside it
* ==============================================================================

.SUBCKT inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

.SUBCKT nand2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN1 n1 B VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP0 Y A VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP1 Y B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
.ENDS nand2_x1
