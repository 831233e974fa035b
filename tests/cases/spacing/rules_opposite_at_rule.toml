# ==============================================================================
# rules_opposite_at_rule.toml  Pair case at a 2.5 um rule, opposite values
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[hardening.node_spacing_um]
value   = 2.5
refines = "Act_b"
sense   = "min"
reason  = "test case"

[node_pairs.pair]
value  = [["a", "b", "opposite"]]
reason = "test case"
