# ==============================================================================
# template_at_min.toml  Template entry wire_width_um = 0.16 at M1_a (min)
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[template.wire_width_um]
value   = 0.16
refines = "M1_a"
sense   = "min"
reason  = "test case"
