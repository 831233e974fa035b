# ==============================================================================
# pair_single.toml  Node pairs with a pair of one net
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[node_pairs.c2h_x1]
value  = [["yb0", "same"]]
reason = "test case"
