# ==============================================================================
# template_past_max.toml  Template entry tap_pitch_um = 20.005 against LU_b (max)
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[template.tap_pitch_um]
value   = 20.005
refines = "LU_b"
sense   = "max"
reason  = "test case"
