# ==============================================================================
# pair_case.toml  Two stored bits with a legal-input rule
# ==============================================================================

about   = "test case"
storage = ["qb", "rb"]
legal   = "!(R & S)"

[pins]
E   = "input"
R   = "input"
S   = "input"
Q   = "output"
QB  = "output"
I   = "output"
VDD = "power"
VSS = "ground"

[state.IQ]
set   = "E & S"
clear = "(E & R) | (!E & !R & !S)"

[state.IQB]
set   = "E & R"
clear = "(E & S) | (!E & !R & !S)"

[outputs]
Q  = "IQ"
QB = "IQB"
I  = "IQ | IQB"

[[holding]]
name   = "one E"
entry  = {E = 1, R = 0, S = 1}
hold   = {E = 1, R = 0, S = 0}
state  = {IQ = 1, IQB = 0}
