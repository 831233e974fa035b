# ==============================================================================
# template_unknown_refines.toml  Template entry naming a rule that the kit lacks
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[template.metal2_endcap_um]
value   = 0.05
refines = "Mn_c1"
sense   = "min"
reason  = "test case"
