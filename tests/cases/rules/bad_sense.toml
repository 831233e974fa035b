# ==============================================================================
# bad_sense.toml  A hardening sense that is neither min nor max
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[hardening.gate_length_nmos_um]
value   = 0.60
refines = "Gat_a3"
sense   = "least"
reason  = "test case"
