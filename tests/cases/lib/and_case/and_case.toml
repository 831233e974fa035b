# ==============================================================================
# and_case.toml  Two stored bits and an output that needs both
# ==============================================================================

# S rising with R, T and U low moves Y from a state with Q = 1 and leaves it
# low from one with Q = 0, so no `when` of the inputs alone can hold the arc.

about    = "Two stored bits and their AND"
storage  = ["p", "q"]

[pins]
S   = "input"
R   = "input"
T   = "input"
U   = "input"
Y   = "output"
VDD = "power"
VSS = "ground"

[state.P]
set   = "S & !R"
clear = "R & !S"

[state.Q]
set   = "T & !U"
clear = "U & !T"

[outputs]
Y = "P & Q"
