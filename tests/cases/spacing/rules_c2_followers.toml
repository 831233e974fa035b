# ==============================================================================
# rules_c2_followers.toml  c2_x1 with a PMOS follower of Y
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[hardening.node_spacing_um]
value   = 2.5
refines = "Act_b"
sense   = "min"
reason  = "test case"

[node_pairs.c2_x1]
value  = [["Y", "yb", "opposite"]]
reason = "test case"

# p1 does not follow Y in the cell; the case only joins a drain near yb to it
[node_followers.c2_x1]
value  = [["Y", "p", "p1"]]
reason = "test case"
