* ==============================================================================
* c2h_shared.spice  c2h_x1 with both reset halves on RN0, RN1 left open
* ==============================================================================

* The schematic of c2h_x1 with the gates of MN11 and MP11 moved from RN1 to RN0,
* as the cell was before the reset was split, so that a glitch on RN0 resets it.
.SUBCKT c2h_x1 A B RN0 RN1 Y VDD VSS
*.PININFO A:I B:I RN0:I RN1:I Y:O VDD:B VSS:B

* yb0: pull-down keeper y1, pull-up keeper y3
XMN0 yb0 A n0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN1 n0 B foot0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN2 yb0 y1 k0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN3 k0 A foot0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN4 k0 B foot0 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN5 foot0 RN0 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMP0 yb0 A p0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP1 p0 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP2 yb0 y3 m0 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP3 m0 A VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP4 m0 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP5 yb0 RN0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* yb2: pull-down keeper y3, pull-up keeper y1
XMN6 yb2 A n2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN7 n2 B foot2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN8 yb2 y3 k2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN9 k2 A foot2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN10 k2 B foot2 VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN11 foot2 RN0 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMP6 yb2 A p2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP7 p2 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP8 yb2 y1 m2 VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP9 m2 A VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP10 m2 B VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP11 yb2 RN0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* y1 and y3
XMN12 y1 yb2 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMP12 y1 yb0 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMN13 y3 yb0 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMP13 y3 yb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1

* output guard gate
XMN14 Y yb0 ny VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMN15 ny yb2 VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
XMP14 Y yb0 py VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
XMP15 py yb2 VDD VDD sg13_hv_pmos m=1 w=2.4u l=0.5u ng=1
.ENDS c2h_x1
