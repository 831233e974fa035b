# ==============================================================================
# test_facts.py  Cell folders, facts files and what is read from them
# ==============================================================================

import shutil
import tomllib
from pathlib import Path

import pytest

from vorsa import build, cli, facts, lib, strike

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "facts"


# ------------------------------------------------------------------------------
# Cell folders
# ------------------------------------------------------------------------------

def test_signoff_cell_list_equals_the_drawn_folders():
    config = tomllib.loads((ROOT / "signoff" / "vorsa.toml").read_text())
    assert sorted(config["library"]["cells"]) == facts.drawn()


@pytest.mark.parametrize("name", facts.folders())
def test_every_folder_holds_schematic_and_facts(name):
    folder = ROOT / "cells" / name
    for suffix in (".cdl", ".toml"):
        assert (folder / f"{name}{suffix}").is_file()


@pytest.mark.parametrize("name", sorted(set(facts.folders()) - set(facts.drawn())))
def test_a_folder_without_layout_stands_on_the_pending_list(name):
    rows = (ROOT / "signoff" / "pending").read_text().split("\n")
    assert any(row.startswith(f"brief:{name} ") for row in rows)


def test_folder_without_script_is_not_drawn(tmp_path):
    for name in ("drawn_x1", "plain_x1"):
        (tmp_path / name).mkdir()
        (tmp_path / name / f"{name}.toml").write_text("")
    (tmp_path / "drawn_x1" / "drawn_x1.py").write_text("")
    assert facts.folders(tmp_path) == ["drawn_x1", "plain_x1"]
    assert facts.drawn(tmp_path) == ["drawn_x1"]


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
    with pytest.raises(facts.FactsError, match="'11 Y0': the hold vector sets the state instead of holding it"):
        facts.load("loose_case", CASES)


def test_c_element_without_storage_nodes_fails():
    with pytest.raises(facts.FactsError, match="storage nodes"):
        facts.load("celem_nostore", CASES)


def test_missing_facts_file_fails(tmp_path):
    with pytest.raises(facts.FactsError):
        facts.read(tmp_path / "gone" / "gone.toml")


def edited(tmp_path, old, new, count=1):
    """The base case with one edit, written as its own cell folder."""
    text = (CASES / "base_case" / "base_case.toml").read_text()
    assert text.count(old) >= count, old
    folder = tmp_path / "edited_case"
    folder.mkdir()
    (folder / "edited_case.toml").write_text(text.replace(old, new, count))
    return folder / "edited_case.toml"


def test_base_case_loads(tmp_path):
    assert facts.read(edited(tmp_path, "about", "about")).storage == ("yb",)


@pytest.mark.parametrize("old, new, message", [
    ('name   = "01 Y1"', 'name   = "01 Y0"', "'01 Y0' repeats the name"),
    ('name   = "01 Y1"', 'name   = "01_y0"', "'01_y0' repeats the name"),
    ('name   = "01 Y1"\n', "", "lacks \\['name'\\]"),
    ("state  = {IQ = 1}", "stat   = {IQ = 1}", "unknown keys \\['stat'\\]"),
    ("state  = {IQ = 1}", "state  = {IQ = 2}", "must give each pin 0 or 1"),
    ("state  = {IQ = 1}", "state  = {IQ = true}", "must give each pin 0 or 1"),
    ("state  = {IQ = 1}", "state  = {IQX = 1}", "must give every state variable"),
    ('storage  = ["yb"]', 'storage  = "yb"', "list of net names"),
    ('storage  = ["yb"]', 'storage  = ["yb", "yb"]', "names a net twice"),
    ('storage  = ["yb"]', 'storage  = ["Y"]', "are ports, not inner nets"),
    ('set   = "A & B & RN"', "set   = 3", "set of IQ must be a non-empty string"),
    ('set   = "A & B & RN"', 'set   = "A & B"', "IQ is both set and cleared"),
    ('set   = "A & B & RN"', 'set   = "A & X"', "X is not an input"),
    ('clear = "!RN | (!A & !B)"\n', "", "needs exactly set and clear"),
    ('Y = "IQ"', 'Y = "IQ & Z"', "Z is not an input"),
    ('Y = "IQ"', 'Q = "IQ"', "must give every output pin once"),
    ("[outputs]\nY = \"IQ\"\n", "", "needs both state and outputs"),
    ('storage  = ["yb"]', 'storage  = ["yb"]\nfunction = "A"', "not both"),
    ('storage  = ["yb"]', 'storage  = ["yb"]\nlegal    = "A & !A"', "allows no input vector"),
    ('storage  = ["yb"]', 'storage  = ["yb"]\nlegal    = "!(A & !B)"', "applies an illegal vector"),
    ("hold   = {A = 0, B = 1, RN = 1}", "hold   = {A = 0, B = 0, RN = 1}", "the hold vector sets the state"),
    ("entry  = {A = 1, B = 1, RN = 1}", "entry  = {A = 1, B = 0, RN = 1}", "entry does not set"),
])
def test_bad_facts_fail(tmp_path, old, new, message):
    with pytest.raises(facts.FactsError, match=message):
        facts.read(edited(tmp_path, old, new))


def test_pins_that_are_not_a_table_fail(tmp_path):
    path = edited(tmp_path, 'A   = "input"', 'A   = "input"')
    path.write_text(path.read_text().replace("[pins]\n", "pins = \"A\"\n[unused]\n"))
    with pytest.raises(facts.FactsError):
        facts.read(path)


def test_clear_is_no_longer_a_key(tmp_path):
    path = tmp_path / "gate_case" / "gate_case.toml"
    path.parent.mkdir()
    text = (ROOT / "cells" / "nand2_x1" / "nand2_x1.toml").read_text()
    path.write_text(text.replace('function = "!(A&B)"', 'function = "A|!B"\nclear    = "B"'))
    with pytest.raises(facts.FactsError, match="unknown keys clear"):
        facts.read(path)


# ------------------------------------------------------------------------------
# Stored bits
# ------------------------------------------------------------------------------

def test_register_bit_follows_its_table():
    cell = facts.load("pair_case", CASES)
    spacer, one, zero = {"IQ": 0, "IQB": 0}, {"IQ": 1, "IQB": 0}, {"IQ": 0, "IQB": 1}
    assert facts.step(cell, {"E": 1, "R": 0, "S": 1}, zero) == one
    assert facts.step(cell, {"E": 1, "R": 1, "S": 0}, one) == zero
    assert facts.step(cell, {"E": 1, "R": 0, "S": 0}, one) == one
    assert facts.step(cell, {"E": 0, "R": 0, "S": 0}, zero) == spacer
    assert facts.step(cell, {"E": 0, "R": 0, "S": 1}, zero) == zero
    assert facts.step(cell, {"E": 0, "R": 1, "S": 0}, one) == one
    assert facts.step(cell, {"E": 1, "R": 0, "S": 0}, None) == {"IQ": None, "IQB": None}
    assert facts.output_levels(cell, {"E": 1, "R": 0, "S": 0}, one) == {"Q": 1, "QB": 0, "I": 1}
    assert cell.holding[0].outputs == {"Q": 1, "QB": 0, "I": 1}


def test_vector_sequence_of_the_register_bit_ends_at_one():
    cell = facts.load("rbit_x1")
    state = {"IQ": 0, "IQB": 0}
    for e, r, s in ((1, 1, 0), (1, 0, 0), (1, 0, 1)):
        state = facts.step(cell, {"E": e, "R": r, "S": s, "RN0": 1, "RN1": 1}, state)
    assert facts.output_levels(cell, {"E": 1, "R": 0, "S": 1, "RN0": 1, "RN1": 1}, state) == {"Q": 1, "QB": 0, "I": 1}


@pytest.mark.parametrize("first, second, cleared", [(0, 1, False), (1, 0, False), (0, 0, True)])
def test_one_reset_pin_alone_holds_except_the_clear(first, second, cleared):
    cell = facts.load("c2h_x1")
    held = {"A": 1, "B": 0, "RN0": first, "RN1": second}
    assert facts.step(cell, held, {"IQ": 1}) == {"IQ": 0 if cleared else 1}
    blocked = {"A": 1, "B": 1, "RN0": first, "RN1": second}
    assert facts.step(cell, blocked, {"IQ": 0}) == {"IQ": 0}
    assert facts.step(cell, {"A": 0, "B": 0, "RN0": first, "RN1": second}, {"IQ": 1}) == {"IQ": 0}


def test_register_bit_reaches_the_three_codes_and_nothing_else():
    cell = facts.load("pair_case", CASES)
    assert facts.reachable(cell) == [{"IQ": 0, "IQB": 0}, {"IQ": 1, "IQB": 0}, {"IQ": 0, "IQB": 1}]


def test_output_of_an_unknown_state_is_unknown_unless_forced():
    cell = facts.load("pair_case", CASES)
    assert facts.output_levels(cell, {"E": 0, "R": 0, "S": 0}, {"IQ": 0, "IQB": None}) == {"Q": 0, "QB": None, "I": None}
    assert facts.output_levels(cell, {"E": 0, "R": 0, "S": 0}, {"IQ": 1, "IQB": None})["I"] == 1


def test_next_state_refuses_a_cell_of_several_outputs():
    with pytest.raises(facts.FactsError, match="not one stored bit"):
        facts.next_state(facts.load("pair_case", CASES), {"E": 1, "R": 0, "S": 1}, 0)


def test_function_is_stripped(tmp_path):
    path = tmp_path / "spaced_case" / "spaced_case.toml"
    path.parent.mkdir()
    text = (ROOT / "cells" / "nand2_x1" / "nand2_x1.toml").read_text()
    path.write_text(text.replace('function = "!(A&B)"', 'function = "  ! ( A & B )\\n"'))
    assert facts.read(path).function == "! ( A & B )"


def test_folder_with_misnamed_facts_file_is_named(tmp_path):
    (tmp_path / "half").mkdir()
    (tmp_path / "half" / "facts.toml").write_text("")
    with pytest.raises(facts.FactsError, match="has no facts file half.toml"):
        facts.load("half", tmp_path)


def test_script_without_draw_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    (tmp_path / "empty" / "empty.py").write_text("")
    with pytest.raises(facts.FactsError, match="has no function draw"):
        facts.draw("empty", None, tmp_path)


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
    assert target.tied == (("RN0", 1), ("RN1", 1))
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


# ------------------------------------------------------------------------------
# A bad folder as the commands meet it
# ------------------------------------------------------------------------------

@pytest.fixture
def misspelt(tmp_path, monkeypatch):
    """A copy of cells/ in which one facts file has a misspelt key."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    path = tmp_path / "cells" / "nand2_x1" / "nand2_x1.toml"
    path.write_text(path.read_text().replace("function =", "fucntion ="))
    monkeypatch.setattr(facts, "FOLDER", tmp_path / "cells")
    return tmp_path


@pytest.mark.parametrize("argv", [["build", "--all"], ["build", "inv_x1"], ["strike", "c2h_x1", "--corner", "tt"],
                                  ["cstate", "--corner", "tt"]])
def test_misspelt_facts_end_every_command_in_one_line(misspelt, one_line, argv):
    assert cli.main(argv) == 1
    assert "unknown keys fucntion" in one_line(f"vorsa {argv[0]}: ")


def test_misspelt_facts_stop_characterisation(misspelt):
    with pytest.raises(facts.FactsError, match="unknown keys fucntion"):
        lib.models()


def test_storage_node_that_is_no_net_fails(tmp_path):
    shutil.copytree(ROOT / "cells" / "c2_x1", tmp_path / "c2_x1")
    path = tmp_path / "c2_x1" / "c2_x1.toml"
    path.write_text(path.read_text().replace('storage  = ["yb"]', 'storage  = ["ybx"]'))
    with pytest.raises(ValueError, match="storage nodes ybx are not nets of c2_x1.cdl"):
        build.check_storage(facts.load("c2_x1", tmp_path))


def test_build_of_one_cell_checks_every_folder(tmp_path, monkeypatch, one_line):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    path = tmp_path / "cells" / "nand2_x1" / "nand2_x1.toml"
    path.write_text(path.read_text().replace('A   = "input"\nB   = "input"', 'B   = "input"\nA   = "input"'))
    monkeypatch.setattr(facts, "FOLDER", tmp_path / "cells")
    assert cli.main(["build", "inv_x1"]) == 1
    assert "nand2_x1: facts pins" in one_line("vorsa build: ")


def test_update_copies_no_leftover_lef(tmp_path, monkeypatch):
    (tmp_path / "lef").mkdir()
    (tmp_path / "doc").mkdir()
    out = tmp_path / "build"
    (out / "lef").mkdir(parents=True)
    (out / "lef" / "gone_x1.lef").write_text("MACRO gone_x1\n")
    monkeypatch.setattr(build, "ROOT", tmp_path)
    build.build(["inv_x1"], out=out, update=True)
    copied = sorted(path.name for path in (tmp_path / "lef").iterdir())
    assert "gone_x1.lef" not in copied
    assert copied == ["inv_x1.lef", "vorsa_site.lef"]
