* a cell that the figures do not hold
.subckt cell_b A VDD VSS
.ends cell_b
