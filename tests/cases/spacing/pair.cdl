* ==============================================================================
* pair.cdl  Two inverters driving nets a and b
* ==============================================================================

.SUBCKT pair ia ib a b VDD VSS
*.PININFO ia:I ib:I a:O b:O VDD:B VSS:B
MN1 a ia VSS VSS sg13_hv_nmos m=1 w=1.0u l=0.6u ng=1
MP1 a ia VDD VDD sg13_hv_pmos m=1 w=1.0u l=0.6u ng=1
MN2 b ib VSS VSS sg13_hv_nmos m=1 w=1.2u l=0.6u ng=1
MP2 b ib VDD VDD sg13_hv_pmos m=1 w=1.2u l=0.6u ng=1
.ENDS pair
