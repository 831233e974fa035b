# ==============================================================================
# template_refines_only.toml  Template entry naming a kit rule but no sense
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[template.wire_width_um]
value   = 0.22
refines = "M1_a"
reason  = "test case"
