# ==============================================================================
# min_at_rule.toml  Hardening entry ring_width_um = 0.15 against Act_a (min)
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[hardening.ring_width_um]
value   = 0.15
refines = "Act_a"
sense   = "min"
reason  = "test case"
