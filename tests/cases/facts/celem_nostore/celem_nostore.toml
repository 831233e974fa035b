# ==============================================================================
# celem_nostore.toml  C-element facts without storage nodes
# ==============================================================================

about    = "test case"
function = "C(A, B)"
clear    = "RN"

[pins]
A   = "input"
B   = "input"
RN  = "input"
Y   = "output"
VDD = "power"
VSS = "ground"

[[holding]]
name   = "01 Y0"
entry  = {A = 0, B = 0, RN = 1}
hold   = {A = 0, B = 1, RN = 1}
output = 0
