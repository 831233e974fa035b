* ==============================================================================
* pair_no_area.spice  pair.spice with one device that gives no drain area
* ==============================================================================

.subckt pair ia ib a b VDD VSS
X0 a ia VSS VSS sg13_hv_nmos pd=3.4u as=0.7p ps=3.4u w=1u l=0.6u
X1 a ia VDD VDD sg13_hv_pmos ad=0.7p pd=3.4u as=0.7p ps=3.4u w=1u l=0.6u
X2 b ib VSS VSS sg13_hv_nmos ad=0.84p pd=3.8u as=0.84p ps=3.8u w=1.2u l=0.6u
X3 b ib VDD VDD sg13_hv_pmos ad=0.84p pd=3.8u as=0.84p ps=3.8u w=1.2u l=0.6u
.ends pair
