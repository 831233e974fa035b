* inv_x1, a hand-written stand-in for an extracted netlist
.subckt inv_x1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=2.4u l=0.5u
X1 Y A VSS VSS sg13_hv_nmos w=1.2u l=0.6u
.ends inv_x1
