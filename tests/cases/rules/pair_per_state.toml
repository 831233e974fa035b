# ==============================================================================
# pair_per_state.toml  Pairs marked by holding state or both, with followers
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[node_pairs.rbit_x1]
value  = [
  ["qb0", "qb2", "same"],
  ["qb0", "rb0", {"one E" = "opposite", "zero E" = "opposite", "spacer E" = "same"}],
  ["q1", "r1", "both"],
]
reason = "test case"

[node_followers.rbit_x1]
value  = [["qb0", "p", "b0"], ["rb0", "n", "h0"]]
reason = "test case"
