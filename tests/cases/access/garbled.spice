* netlist cut short before its subcircuit
X0 VDD A n1 VDD sg13_hv_pmos w=2.4u
