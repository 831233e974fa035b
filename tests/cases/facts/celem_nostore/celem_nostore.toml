# ==============================================================================
# celem_nostore.toml  C-element facts without storage nodes
# ==============================================================================

about    = "test case"

[pins]
A   = "input"
B   = "input"
RN  = "input"
Y   = "output"
VDD = "power"
VSS = "ground"

# Y = C(A, B), cleared while RN is low

[state.IQ]
set   = "A & B & RN"
clear = "!RN | (!A & !B)"

[outputs]
Y = "IQ"

[[holding]]
name   = "01 Y0"
entry  = {A = 0, B = 0, RN = 1}
hold   = {A = 0, B = 1, RN = 1}
state  = {IQ = 0}
