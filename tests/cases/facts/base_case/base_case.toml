# ==============================================================================
# base_case.toml  Stored-bit facts that the tests edit into bad cases
# ==============================================================================

about    = "Classic hysteresis C-element with reset"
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

# holding states

[[holding]]
name   = "01 Y0"
entry  = {A = 0, B = 0, RN = 1}
hold   = {A = 0, B = 1, RN = 1}
state  = {IQ = 0}

[[holding]]
name   = "10 Y0"
entry  = {A = 0, B = 0, RN = 1}
hold   = {A = 1, B = 0, RN = 1}
state  = {IQ = 0}

[[holding]]
name   = "01 Y1"
entry  = {A = 1, B = 1, RN = 1}
hold   = {A = 0, B = 1, RN = 1}
state  = {IQ = 1}

[[holding]]
name   = "10 Y1"
entry  = {A = 1, B = 1, RN = 1}
hold   = {A = 1, B = 0, RN = 1}
state  = {IQ = 1}
