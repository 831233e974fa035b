* ==============================================================================
* c2h_x1.cdl  DICE-like C-element with split reset, Y = C(A, B)
* ==============================================================================

* Storage nodes: yb0 and yb2 hold !Y, y1 and y3 hold Y. Each yb node is a
* complex gate !(A.B + keeper.(A + B)) whose NMOS keeper is gated by one y node
* and whose PMOS keeper by the other, and each y node is driven by a PMOS from
* one yb node and an NMOS from the other. A single struck node is restored by
* the three it does not drive. RN0 low cuts the pull-down of yb0 and pulls it
* high, and RN1 does the same to yb2, so both low force Y = 0. The two pins come
* from separate nets, so that a glitch on one reaches one half only, which the
* other half restores. The output is a guard gate on yb0 and yb2 in series, so
* one struck yb node or one reset half leaves Y floating instead of driving it.
.SUBCKT c2h_x1 A B RN0 RN1 Y VDD VSS
*.PININFO A:I B:I RN0:I RN1:I Y:O VDD:B VSS:B

* yb0: pull-down keeper y1, pull-up keeper y3
MN0 yb0 A n0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN1 n0 B foot0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN2 yb0 y1 k0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN3 k0 A foot0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN4 k0 B foot0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN5 foot0 RN0 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP0 yb0 A p0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP1 p0 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP2 yb0 y3 m0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP3 m0 A VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP4 m0 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP5 yb0 RN0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* yb2: pull-down keeper y3, pull-up keeper y1
MN6 yb2 A n2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN7 n2 B foot2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN8 yb2 y3 k2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN9 k2 A foot2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN10 k2 B foot2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN11 foot2 RN1 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP6 yb2 A p2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP7 p2 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP8 yb2 y1 m2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP9 m2 A VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP10 m2 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP11 yb2 RN1 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* y1 and y3
MN12 y1 yb2 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP12 y1 yb0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MN13 y3 yb0 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP13 y3 yb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* output guard gate
MN14 Y yb0 ny VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MN15 ny yb2 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP14 Y yb0 py VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
MP15 py yb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
.ENDS c2h_x1
