# ==============================================================================
# central.sdc  Port conditions of the Muller ring block
# ==============================================================================

# The ring is self-timed, so no clock is defined. Only the port drive and load
# are set, which the flow uses for slew and capacitance checks.
set_driving_cell -lib_cell inv_x1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
