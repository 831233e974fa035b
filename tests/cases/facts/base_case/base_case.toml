# ==============================================================================
# base_case.toml  C-element facts that the tests edit into bad cases
# ==============================================================================

about    = "Classic hysteresis C-element with reset"
function = "C(A, B)"
clear    = "RN"
storage  = ["yb"]

[pins]
A   = "input"
B   = "input"
RN  = "input"
Y   = "output"
VDD = "power"
VSS = "ground"

# holding states

[[holding]]
name   = "01 Y0"
entry  = {A = 0, B = 0, RN = 1}
hold   = {A = 0, B = 1, RN = 1}
output = 0

[[holding]]
name   = "10 Y0"
entry  = {A = 0, B = 0, RN = 1}
hold   = {A = 1, B = 0, RN = 1}
output = 0

[[holding]]
name   = "01 Y1"
entry  = {A = 1, B = 1, RN = 1}
hold   = {A = 0, B = 1, RN = 1}
output = 1

[[holding]]
name   = "10 Y1"
entry  = {A = 1, B = 1, RN = 1}
hold   = {A = 1, B = 0, RN = 1}
output = 1
