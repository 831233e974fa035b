# ==============================================================================
# loose_case.toml  C-element whose second holding state does not hold
# ==============================================================================

about    = "test case"
storage  = ["yb"]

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

[[holding]]
name   = "11 Y0"
entry  = {A = 0, B = 0, RN = 1}
hold   = {A = 1, B = 1, RN = 1}
state  = {IQ = 0}
