# ==============================================================================
# tapcell.tcl  Row ends of the vorsa rows
# ==============================================================================

cut_rows

# Every row cell ties both wells through its own contacted rings, within
# 5 um of any diffusion, so no tap columns are placed inside the rows. A tap
# closes both ends of every row, so that the outermost Activ of a row is a
# contacted tie and not the uncontacted ring side of a logic cell.
place_endcaps -left_edge tap -right_edge tap -prefix END_
