* cell_a with a port that the figures do not list
.subckt cell_a A B RN VDD VSS
.ends cell_a
