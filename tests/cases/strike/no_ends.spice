* ==============================================================================
* no_ends.spice  inv_x1 cut off before its .ends
* ==============================================================================

.subckt inv_x1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.912p pd=5.56u as=0.816p ps=5.48u w=2.4u l=0.5u
X1 Y A VSS VSS sg13_hv_nmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.6u
