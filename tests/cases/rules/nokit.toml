# ==============================================================================
# nokit.toml  A kit that is not installed
# ==============================================================================

kit    = "nokit"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[template.site_width_um]
value  = 0.48
reason = "Metal2 pitch"
