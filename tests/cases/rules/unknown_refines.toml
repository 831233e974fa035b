# ==============================================================================
# unknown_refines.toml  A hardening entry refining an unknown kit rule
# ==============================================================================

kit    = "ihp-sg13g2"
values = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

[kit_rules]
use = ["grid", "Act_b"]

[hardening.gate_length_nmos_um]
value   = 0.60
refines = "Gat_zz"
sense   = "min"
reason  = "test case"
