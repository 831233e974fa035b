# ==============================================================================
# garbled_case.toml  Facts file cut off inside a table
# ==============================================================================

about    = "test case"
function = "!A"

[pins
A   = "input"
