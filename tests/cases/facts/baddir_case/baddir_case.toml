# ==============================================================================
# baddir_case.toml  Facts file with a pin direction that is not known
# ==============================================================================

about    = "test case"
function = "!A"

[pins]
A   = "inout"
Y   = "output"
VDD = "power"
VSS = "ground"
