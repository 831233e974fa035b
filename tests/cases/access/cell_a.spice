* cell_a as extracted, with its ports on a continuation line
.subckt cell_a A
+ B VDD VSS
X0 VDD A n1 VDD sg13_hv_pmos w=2.4u l=0.5u
.ends cell_a
