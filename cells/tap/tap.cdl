* ==============================================================================
* tap.cdl  Substrate and well tie
* ==============================================================================

.SUBCKT tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS tap
