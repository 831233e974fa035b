# ==============================================================================
# pair_state_relation.toml  Node pair marked alike in one holding state
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[node_pairs.rbit_x1]
value  = [["qb0", "rb0", {"one E" = "opposite", "spacer E" = "alike"}]]
reason = "test case"
