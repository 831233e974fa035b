* ==============================================================================
* c2_x1.cdl  Hysteresis C-element with reset, Y = C(A, B)
* ==============================================================================

* The complex gate yb = !(A.B + Y.(A + B)) has its pull-down cut and a pull-up
* added while RN is low, so reset forces Y = 0 whatever A and B are.
.SUBCKT c2_x1 A B RN Y VDD VSS
*.PININFO A:I B:I RN:I Y:O VDD:B VSS:B
MN0 yb A n1 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN1 n1 B foot VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN2 yb Y n2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN3 n2 A foot VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN4 n2 B foot VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN5 foot RN VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP0 yb A p1 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP1 p1 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP2 yb Y p2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP3 p2 A VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP4 p2 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP5 yb RN VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MN6 Y yb VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP6 Y yb VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
.ENDS c2_x1
