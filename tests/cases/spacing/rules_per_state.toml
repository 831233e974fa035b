# ==============================================================================
# rules_per_state.toml  Pair case marked by holding state at 2.0 um
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[hardening.node_spacing_um]
value   = 2.0
refines = "Act_b"
sense   = "min"
reason  = "test case"

[node_pairs.pair]
value  = [["a", "b", {"held" = "opposite", "cleared" = "same"}], ["a", "b", {"held" = "opposite"}]]
reason = "test case"
