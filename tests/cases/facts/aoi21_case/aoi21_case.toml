# ==============================================================================
# aoi21_case.toml  AND-OR-invert facts with three side states for A1
# ==============================================================================

about    = "test case"
function = "!((A1&A2)|B)"

[pins]
A1  = "input"
A2  = "input"
B   = "input"
Y   = "output"
VDD = "power"
VSS = "ground"
