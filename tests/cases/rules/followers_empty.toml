# ==============================================================================
# followers_empty.toml  Followers of a cell listed as nothing
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[node_followers.rbit_x1]
value  = []
reason = "test case"
