# ==============================================================================
# test_rules.py  Rule table loader
# ==============================================================================

from pathlib import Path

import pytest

from vorsa import rules

CASES = Path(__file__).parent / "cases" / "rules"
TABLE = Path(__file__).parent.parent / "rules" / "sg13g2_hv.toml"


def load(name):
    return rules.load(CASES / f"{name}.toml")


def test_project_table_loads():
    table = rules.load(TABLE)
    assert table["Act_b"] == 0.21
    assert table["gate_length_nmos_um"] == 0.60
    assert table["gate_length_pmos_um"] == 0.50
    assert all(entry.reason for entry in table.template.values())


def test_project_pairs_load():
    pairs = rules.load(TABLE).node_pairs["c2h_x1"].value
    assert len(pairs) == 6
    assert sorted(pair[:2] for pair in pairs if pair[2] == "same") == [["y1", "y3"], ["yb0", "yb2"]]


def test_minimal_table_loads():
    assert load("minimal")["site_width_um"] == 0.48


# kit rules in the min sense
def test_min_rule_at_kit_value_loads():
    assert load("min_at_rule")["ring_width_um"] == 0.15


def test_min_rule_just_past_fails():
    with pytest.raises(rules.RuleError, match="below the kit's minimum Act_a"):
        load("min_past_rule")


# kit rules in the max sense
def test_max_rule_at_kit_value_loads():
    assert load("tap_at_bound")["tap_distance_um"] == 20.0


def test_max_rule_just_past_fails():
    with pytest.raises(rules.RuleError, match="above the kit's maximum LU_b"):
        load("tap_past_max")


# template entries on a kit rule
def test_project_template_names_its_kit_rules():
    named = {name: (entry.refines, entry.sense) for name, entry in rules.load(TABLE).template.items() if entry.refines}
    assert named == {
        "rail_width_um": ("M1_a", "min"),
        "pin_width_um": ("M1_a", "min"),
        "wire_width_um": ("M1_a", "min"),
        "metal2_width_um": ("Mn_a", "min"),
        "nmos_width_um": ("Act_a", "min"),
        "pmos_width_um": ("Act_a", "min"),
    }


def test_template_at_kit_minimum_loads():
    table = load("template_at_min")
    assert table["wire_width_um"] == 0.16
    assert table.kit_values["M1_a"] == 0.16


def test_template_just_below_kit_minimum_fails():
    with pytest.raises(rules.RuleError, match=r"\[template.wire_width_um\] value 0.155 is below the kit's minimum M1_a = 0.16"):
        load("template_past_min")


def test_template_just_above_kit_maximum_fails():
    with pytest.raises(rules.RuleError, match="above the kit's maximum LU_b"):
        load("template_past_max")


@pytest.mark.parametrize("name, message", [
    ("template_sense_only", "gives a sense but names no kit rule"),
    ("template_refines_only", "sense '' is not min or max"),
    ("template_unknown_refines", "refines 'Mn_c1', which the kit does not define"),
])
def test_template_with_half_a_kit_rule_fails(name, message):
    with pytest.raises(rules.RuleError, match=message):
        load(name)


# rated gate length
def test_rated_gate_length_loads():
    assert load("gate_rated")["gate_length_nmos_um"] == 0.60


def test_gate_length_below_rating_fails():
    with pytest.raises(rules.RuleError, match="rated for 3.3 V"):
        load("gate_below_rating")


# broken tables
@pytest.mark.parametrize("name, message", [
    ("garbled", "not valid TOML"),
    ("nokit", "kit 'nokit' is not installed"),
    ("unknown_key", "'Act_zz' is not defined"),
    ("unknown_refines", "refines 'Gat_zz'"),
    ("bad_sense", "is not min or max"),
    ("off_grid", "off the 0.005 um grid"),
    ("no_reason", "no written reason"),
    ("pair_single", "is not two net names and a relation"),
    ("pair_same", "is not two net names and a relation"),
    ("pair_relation", "relation 'alike' is not same or opposite"),
])
def test_broken_table_fails(name, message):
    with pytest.raises(rules.RuleError, match=message):
        load(name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="does not exist"):
        rules.load(tmp_path / "absent.toml")


def test_missing_kit_values_fail(tmp_path):
    with pytest.raises(rules.RuleError, match="not installed"):
        rules.load(TABLE, pdk_root=tmp_path)


def test_unset_pdk_root_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rules.RuleError, match="PDK_ROOT is not set"):
        rules.load(TABLE)


# the loader's error through vorsa build
def test_build_with_template_below_kit_rule_ends_in_one_line(tmp_path, monkeypatch, one_line):
    from vorsa import build, cli

    text = TABLE.read_text()
    narrow = text.replace("[template.wire_width_um]\nvalue   = 0.22", "[template.wire_width_um]\nvalue   = 0.10")
    assert narrow != text
    table = tmp_path / "narrow.toml"
    table.write_text(narrow)
    monkeypatch.setattr(build, "RULES", table)
    assert cli.main(["build", "inv_x1"]) == 1
    line = one_line("vorsa build: ")
    assert "[template.wire_width_um] value 0.1 is below the kit's minimum M1_a = 0.16" in line
