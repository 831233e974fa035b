* ==============================================================================
* garbled.cdl  A subcircuit cut off before its devices end
* ==============================================================================

.SUBCKT pair ia ib a b VDD VSS
MN1 a ia VSS VSS sg13_hv_nmos m=1 w=1.0u l=0.6u ng=1
MP1 a ia VDD (
