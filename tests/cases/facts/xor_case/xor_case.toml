# ==============================================================================
# xor_case.toml  Binate function written with AND, OR and NOT
# ==============================================================================

about    = "test case"
function = "(A&!B)|(!A&B)"

[pins]
A   = "input"
B   = "input"
Y   = "output"
VDD = "power"
VSS = "ground"
