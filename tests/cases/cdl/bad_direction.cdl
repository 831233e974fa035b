* ==============================================================================
* bad_direction.cdl  A pin direction that is not I, O or B
* ==============================================================================

.SUBCKT inv_x1 A Y VDD VSS
*.PININFO A:X Y:O VDD:B VSS:B
.ENDS inv_x1
