# ==============================================================================
# test_facts.py  Cell folders, facts files and what is read from them
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from vorsa import build, facts, lib, strike

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "facts"


# ------------------------------------------------------------------------------
# Cell folders
# ------------------------------------------------------------------------------

def test_signoff_cell_list_equals_the_folders():
    config = tomllib.loads((ROOT / "signoff" / "vorsa.toml").read_text())
    assert sorted(config["library"]["cells"]) == facts.folders()


@pytest.mark.parametrize("name", facts.folders())
def test_every_folder_holds_script_schematic_and_facts(name):
    folder = ROOT / "cells" / name
    for suffix in (".py", ".cdl", ".toml"):
        assert (folder / f"{name}{suffix}").is_file()


def test_folder_without_facts_file_is_not_a_cell(tmp_path):
    (tmp_path / "half").mkdir()
    (tmp_path / "half" / "half.py").write_text("")
    assert facts.folders(tmp_path) == []


def test_unknown_cell_fails():
    with pytest.raises(facts.FactsError, match="no cell nokit_inv"):
        facts.load("nokit_inv")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_garbled_facts_file_fails():
    with pytest.raises(facts.FactsError, match="garbled_case.toml"):
        facts.load("garbled_case", CASES)


def test_unknown_direction_fails():
    with pytest.raises(facts.FactsError, match="A = inout"):
        facts.load("baddir_case", CASES)


def test_holding_state_that_does_not_hold_fails():
    with pytest.raises(facts.FactsError, match="'11 Y0': Y = 0 does not hold"):
        facts.load("loose_case", CASES)


def test_c_element_without_storage_nodes_fails():
    with pytest.raises(facts.FactsError, match="storage nodes"):
        facts.load("celem_nostore", CASES)


def test_missing_facts_file_fails(tmp_path):
    with pytest.raises(facts.FactsError):
        facts.read(tmp_path / "gone" / "gone.toml")


@pytest.mark.parametrize("expression, levels, value", [
    ("!A", {"A": 0}, 1),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("!((A1&A2)|B)", {"A1": 1, "A2": 0, "B": 0}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
])
def test_expression_values(expression, levels, value):
    assert facts.evaluate(expression, levels) == value


@pytest.mark.parametrize("expression", ["!(A&B", "A&", "A B", "A+B", "C"])
def test_garbled_expression_fails(expression):
    with pytest.raises(facts.FactsError):
        facts.evaluate(expression, {"A": 0, "B": 1})


# ------------------------------------------------------------------------------
# What the studies read
# ------------------------------------------------------------------------------

def test_strike_target_of_the_c_element():
    target = strike.target(facts.load("c2h_x1"))
    assert target.inputs == ("A", "B")
    assert target.tied == (("RN", 1),)
    assert target.storage == ("yb0", "y1", "yb2", "y3")
    assert [state.name for state in target.states] == ["01 Y0", "10 Y0", "01 Y1", "10 Y1"]
    assert target.states[2].entry == (1, 1) and target.states[2].hold == (0, 1)


def test_strike_target_of_a_gate_holds_every_vector():
    target = strike.target(facts.load("nand2_x1"))
    assert [(state.name, state.output) for state in target.states] == [("00", 1), ("01", 1), ("10", 1), ("11", 0)]


def test_every_sensitising_side_state_is_a_case():
    model = lib.timing_model(facts.load("aoi21_case", CASES))
    arcs = {arc.pin: arc for arc in model.arcs}
    assert arcs["A1"].rise == ("A1",)
    assert arcs["B"].fall == ("B_00", "B_01", "B_10")
    assert all(arc.sense == "negative_unate" for arc in model.arcs)
    starts = {case.name: case.start for case in model.cases}
    assert starts["A1"] == {"A2": 1, "B": 0, "A1": 0}
    assert starts["B_01"] == {"A1": 0, "A2": 1, "B": 0}


def test_single_side_state_keeps_the_pin_name():
    model = lib.timing_model(facts.load("nand2_x1"))
    assert [case.name for case in model.cases] == ["A", "B"]
    assert model.cases[0].start == {"B": 1, "A": 0}


def test_binate_input_fails():
    with pytest.raises(ValueError, match="binate"):
        lib.timing_model(facts.load("xor_case", CASES))


def test_pins_that_differ_from_the_cdl_fail():
    cell = facts.load("inv_x1")
    with pytest.raises(ValueError, match="differ from the CDL ports"):
        build.check_pins(cell, ["Y", "A", "VDD", "VSS"], {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})
    with pytest.raises(ValueError, match="directions of A"):
        build.check_pins(cell, ["A", "Y", "VDD", "VSS"], {"A": "OUTPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})
