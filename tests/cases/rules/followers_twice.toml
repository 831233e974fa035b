# ==============================================================================
# followers_twice.toml  Follower listed twice
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[node_followers.rbit_x1]
value  = [["qb0", "p", "b0"], ["qb0", "p", "b0"]]
reason = "test case"
