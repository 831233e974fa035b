# ==============================================================================
# tap_at_bound.toml  Hardening entry tap_distance_um = 20.0 against LU_b (max)
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[hardening.tap_distance_um]
value   = 20.0
refines = "LU_b"
sense   = "max"
reason  = "test case"
