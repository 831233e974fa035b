# ==============================================================================
# test_lib.py  Liberty characterisation: limits, picks, writer, hand check
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vorsa import between, lib, spice
from vorsa.build import build
from vorsa.cstate import SimulationError
from vorsa.rules import RuleError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "lib"
TT = lib.CORNERS["tt"]
LOG = (CASES / "inv_x1_A.out").read_text()
LOAD = 0.06307
SLEW = 0.3294

# the fixture log: inv_x1 case A at one slew into one load, at tt
JOB = lib.Job("inv_x1_A_c3", "timing", "inv_x1", "tt", "inv_x1.spice", "A", (SLEW,), LOAD, 5.0, 0.05)
EDGES = lib.schedule(lib.CELLS["inv_x1"], lib.case_named(lib.CELLS["inv_x1"], "A"), JOB.slews, JOB.settle)


def results(text):
    return lib.timing_results(JOB, TT, EDGES, text)


def set_value(text, name, value):
    """The log with the printed value of name replaced."""
    changed, count = re.subn(rf"^{name}\s*=\s*\S+$", f"{name} = {value}", text, flags=re.M)
    assert count >= 1
    return changed


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_steps_follow_each_other():
    ramp = SLEW / 0.6
    assert [(edge.start, edge.end) for edge in EDGES] == [
        pytest.approx((1.0, 1.0 + ramp + 5.0)), pytest.approx((1.0 + ramp + 5.0, 1.0 + 2 * (ramp + 5.0)))]
    assert lib.stop_time(EDGES) == pytest.approx(EDGES[-1].end + lib.LEAD)


def test_complete_log_gives_delay_from_input_midpoint():
    found = results(LOG)
    ramp = SLEW / 0.6
    assert found[(0, 0, "Y")]["delay"] == pytest.approx(1.595343 - (1.0 + ramp / 2), abs=1e-6)
    assert found[(0, 1, "Y")]["delay"] == pytest.approx(7.204248 - (EDGES[1].start + ramp / 2), abs=1e-6)
    assert found[(0, 0, "Y")]["slew"] == pytest.approx(1.753485 - 1.450441, abs=1e-6)
    assert found[(0, 1, "Y")]["slew"] == pytest.approx(7.409978 - 7.042475, abs=1e-6)


def test_energy_takes_out_load_charge_on_the_rising_edge():
    found = results(LOG)
    supplied = 3.3 * 2.32437e-13
    middle = EDGES[1].start + EDGES[1].ramp / 2
    static = 3.3 * (2.23137e-13 * (middle - EDGES[1].start) + 2.73418e-14 * (EDGES[1].end - middle)) * 1e-9
    stored = LOAD * 1e-12 * 3.3 ** 2
    assert found[(0, 1, "Y")]["energy"] == pytest.approx((supplied - static - stored) * 1e12, rel=1e-6)
    assert found[(0, 0, "Y")]["charge"] == pytest.approx(2.88062e-2)


def test_static_current_before_the_edge_counts_up_to_the_input_midpoint():
    # a crowbar current before the edge, as in a split reset state, is no switching energy
    before = results(LOG)[(0, 1, "Y")]["energy"]
    after = results(set_value(LOG, "prior_1", "-1.000000e-04"))[(0, 1, "Y")]["energy"]
    middle = EDGES[1].start + EDGES[1].ramp / 2
    assert after - before == pytest.approx(-3.3 * (1e-4 - 2.23137e-13) * (middle - EDGES[1].start) * 1e-9 * 1e12)


def test_garbled_value_fails():
    with pytest.raises(SimulationError, match="cross_1_y: value '7.2042-48e-09' is not a number"):
        results(set_value(LOG, "cross_1_y", "7.2042-48e-09"))


def test_missing_value_fails():
    text = re.sub(r"^high_0_y\s*=.*\n", "", LOG, flags=re.M)
    with pytest.raises(SimulationError, match="no value for high_0_y"):
        results(text)


def test_missing_prior_current_fails():
    text = re.sub(r"^prior_1\s*=.*\n", "", LOG, flags=re.M)
    with pytest.raises(SimulationError, match="no value for prior_1"):
        results(text)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_transient_at_its_end_passes():
    results(set_value(LOG, "tend", f"{lib.stop_time(EDGES) * 1e-9:.9e}"))


def test_transient_just_short_of_its_end_fails():
    with pytest.raises(SimulationError, match="at the limit of 100000 time points"):
        results(set_value(LOG, "tend", f"{lib.stop_time(EDGES) * 1e-9 * (1 - 2e-6):.9e}"))


@pytest.mark.parametrize("vdd", [3.3, 3.0])
def test_settle_band_edges(vdd):
    band = lib.SETTLE_BAND * vdd
    assert lib.settled(band - 1e-6, 0, vdd)
    assert lib.settled(vdd - band + 1e-6, 1, vdd)
    assert not lib.settled(band + 1e-6, 0, vdd)
    assert not lib.settled(vdd - band - 1e-6, 1, vdd)


@pytest.mark.parametrize("vdd", [3.3, 3.0])
def test_output_coupled_past_its_rail_is_settled(vdd):
    # a floating output of a split reset state, as measured at 3.401 V on rbit_x1 at tt
    assert lib.settled(vdd + 0.1, 1, vdd)
    assert lib.settled(-0.1, 0, vdd)
    assert not lib.settled(vdd + 0.1, 0, vdd)
    assert not lib.settled(-0.1, 1, vdd)


def test_output_just_inside_band_at_next_edge_passes():
    results(set_value(LOG, "level_0_y", f"{0.033 - 1e-5:.6e}"))


def test_output_just_past_band_at_next_edge_fails():
    with pytest.raises(SimulationError, match="Y is 0.03301 V at the next edge"):
        results(set_value(LOG, "level_0_y", f"{0.033 + 1e-5:.6e}"))


def test_crossing_just_inside_its_step_passes():
    results(set_value(LOG, "cross_0_y", f"{(EDGES[0].end - 1e-6) * 1e-9:.9e}"))


def test_crossing_just_after_its_step_fails():
    with pytest.raises(SimulationError, match="Y cross crossing at 6.549e-09 s lies outside its step"):
        results(set_value(LOG, "cross_0_y", f"{(EDGES[0].end + 1e-6) * 1e-9:.9e}"))


def test_slew_of_wrong_sign_fails():
    with pytest.raises(SimulationError, match="Y slew .* is not positive"):
        results(set_value(LOG, "high_1_y", "7.042474e-09"))


def test_held_output_in_leakage_state_fails():
    states = lib.leakage_states(lib.CELLS["inv_x1"])
    job = lib.Job("inv_x1_leakage_1", "leakage", "inv_x1", "tt", "inv_x1.spice", "1")
    assert lib.leakage_results(job, TT, "leak = 7.4e-13\nlevel_y = 0.0\n") == (states[1].when, pytest.approx(0.74))
    with pytest.raises(SimulationError, match=f"state {states[1].when}: Y is 3.3 V"):
        lib.leakage_results(job, TT, "leak = 7.4e-13\nlevel_y = 3.3\n")


def test_garbled_leakage_value_fails():
    job = lib.Job("inv_x1_leakage_1", "leakage", "inv_x1", "tt", "inv_x1.spice", "1")
    with pytest.raises(SimulationError, match="leak: value '7.4e-1x3' is not a number"):
        lib.leakage_results(job, TT, "leak = 7.4e-1x3\nlevel_y = 0.0\n")
    with pytest.raises(SimulationError, match="no value for level_y"):
        lib.leakage_results(job, TT, "leak = 7.4e-13\n")


# ------------------------------------------------------------------------------
# Greatest and least picks
# ------------------------------------------------------------------------------

def test_slowest_takes_greatest_point_in_either_order():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.5, 1.0]]
    assert lib.slowest([first, second]) == [[2.0, 5.0], [3.5, 2.0]]
    assert lib.slowest([second, first]) == [[2.0, 5.0], [3.5, 2.0]]


CLEAR = ("RN_fall_01_1", "RN_fall_10_1", "RN_fall_11_1")


def case_results(cell_name, pin, sense, output, values):
    """Results of some cases of a cell, each a constant per quantity."""
    cell = lib.CELLS[cell_name]
    found = {}
    for case, value in values.items():
        step = lib.measured_step(cell, lib.case_named(cell, case), pin, sense, output)
        for k in range(7):
            found[(case, k)] = {(i, step, output): {"delay": value, "slew": value / 2, "energy": value / 4}
                                for i in range(len(lib.SLEWS))}
    return found


@pytest.mark.parametrize("order", [CLEAR, CLEAR[::-1]])
def test_clear_arc_takes_slowest_side_state_in_either_order(order):
    cell = lib.CELLS["c2_x1"]
    arc = next(arc for arc in cell.arcs if arc.kind == "clear")
    assert set(arc.fall) == set(CLEAR)
    arc = lib.Arc(arc.pin, arc.sense, arc.kind, arc.when, fall=order, output="Y")
    values = dict(zip(CLEAR, (1.0, 3.0, 2.0)))
    tables = lib.arc_tables(cell, arc, case_results("c2_x1", "RN", "fall", "Y", values), 7)
    assert tables["cell_fall"][0][0] == 3.0
    assert tables["fall_transition"][6][6] == 1.5
    assert tables["fall_power"][3][3] == 0.75
    assert set(tables) == {"cell_fall", "fall_transition", "fall_power"}


@pytest.mark.parametrize("delays", [(0.8, 0.5), (0.5, 0.8)])
def test_arc_takes_the_slower_of_two_stored_states_in_either_order(delays):
    # E rises with S high and R low from the spacer and from a stored zero: one side state, two states
    cell = lib.CELLS["rbit_x1"]
    arc = next(arc for arc in cell.arcs if (arc.pin, arc.output, arc.kind) == ("E", "Q", "combinational_rise"))
    assert arc.when == "!R&S&RN0&RN1"
    assert arc.rise == ("E_rise_0111_00", "E_rise_0111_01")
    values = dict(zip(arc.rise, delays))
    tables = lib.arc_tables(cell, arc, case_results("rbit_x1", "E", "rise", "Q", values), 7)
    assert tables["cell_rise"][4][2] == 0.8
    assert tables["rise_transition"][4][2] == 0.4


def test_arc_table_without_the_run_of_a_case_fails():
    cell = lib.CELLS["rbit_x1"]
    arc = next(arc for arc in cell.arcs if (arc.pin, arc.output, arc.kind) == ("E", "Q", "combinational_rise"))
    found = case_results("rbit_x1", "E", "rise", "Q", {arc.rise[0]: 0.5})
    with pytest.raises(KeyError):
        lib.arc_tables(cell, arc, found, 7)


def probe_limit(first, second):
    low, high = lib.PROBE_LOADS
    return low + (lib.SLEWS[-1] - first) * (high - low) / (second - first)


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_load_index_follows_weaker_edge_in_either_order(names):
    weak, strong = (0.9, 2.5), (0.7, 1.9)
    found = lib.drive({names[0]: weak, names[1]: strong})
    largest = probe_limit(*weak)
    assert found.loads[-1] == pytest.approx(int(largest * 1000) / 1000)
    assert found.loads[0] == lib.LOAD_FIRST
    ratio = (found.loads[-1] / lib.LOAD_FIRST) ** (1 / 6)
    assert list(found.loads) == pytest.approx([lib.LOAD_FIRST * ratio ** k for k in range(7)], rel=1e-3)


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_settle_follows_steeper_edge_in_either_order(names):
    # the edge that reaches the last slew first is not the steeper one here
    early, steep = (0.9, 2.1), (0.1, 1.8)
    found = lib.drive({names[0]: early, names[1]: steep})
    assert found.gradient == pytest.approx(8.5)
    assert probe_limit(*early) < probe_limit(*steep)
    assert found.loads[-1] == pytest.approx(int(probe_limit(*early) * 1000) / 1000)
    assert found.settle(0.2) == pytest.approx(lib.SETTLE + lib.SETTLE_SLEWS * 8.5 * 0.2)


def test_largest_time_step_stays_in_range():
    found = lib.Drive((0.001,), 10.0)
    assert found.max_step(0.001) == lib.STEP_RANGE[0]
    assert found.max_step(0.05) == pytest.approx(0.05)
    assert found.max_step(1.0) == lib.STEP_RANGE[1]


def test_load_index_at_its_floor_passes():
    # the edge reaches the last slew index at 0.0085 pF, floored to 0.008 pF
    found = lib.drive({"a": (2.6, 2.6 + 1.012 * 0.2)})
    assert found.loads[-1] == 2 * lib.LOAD_FIRST
    assert len(set(found.loads)) == 7


def test_load_index_below_its_floor_fails():
    with pytest.raises(SimulationError, match="largest load 0.007 pF is below twice the first load 0.004 pF"):
        lib.drive({"a": (2.6, 2.6 + 1.001 * 0.2)})


def test_load_index_rejects_slew_that_does_not_grow():
    with pytest.raises(SimulationError, match="does not grow with load"):
        lib.drive({"a": (0.9, 0.9)})


# ------------------------------------------------------------------------------
# Cases and states
# ------------------------------------------------------------------------------

def test_case_outputs_follow_the_c_element():
    cell = lib.CELLS["c2_x1"]
    case = lib.case_named(cell, "A_rise_11_0")
    assert case.start == {"A": 0, "B": 0, "RN": 1}
    assert case.steps == (lib.Step("B", 1), lib.Step("A", 1, True))
    assert [found["Y"] for found in lib.walk(cell, case)] == [0, 0, 1]
    assert [found["Y"] for found in lib.walk(cell, lib.case_named(cell, "RN_fall_10_1"))] == [1, 1, 0]


def test_case_returns_to_its_start_between_slews():
    cell = lib.CELLS["c2_x1"]
    case = lib.case_named(cell, "RN_fall_10_1")
    assert lib.back_steps(cell, case) == (lib.Step("RN", 1), lib.Step("B", 1))
    edges = lib.schedule(cell, case, lib.SLEWS[:2], 3.0)
    assert [edge.after["Y"] for edge in edges] == [1, 0, 0, 1, 1, 0]
    assert [edge.slew for edge in edges if edge.measured] == [0, 1]
    assert [edge.step for edge in edges] == [0, 1, None, None, 0, 1]


def test_quiet_set_up_edge_waits_for_settle_alone():
    cell = lib.CELLS["c2_x1"]
    edges = lib.schedule(cell, lib.case_named(cell, "RN_fall_10_1"), lib.SLEWS[:2], 10.0)
    waits = [round(edge.end - edge.start - edge.ramp, 6) for edge in edges]
    # B falls and RN rises with Y held; RN falls measured; B rises and sets Y
    assert waits == [lib.SETTLE, 10.0, lib.SETTLE, 10.0, lib.SETTLE, 10.0]


def test_measured_step_that_holds_fails():
    cell = lib.CELLS["c2_x1"]
    case = lib.Case("bad", {"A": 0, "B": 0, "RN": 1}, (lib.Step("A", 1, True),))
    with pytest.raises(ValueError, match="measured edge of A moves no output"):
        lib.walk(cell, case)


def test_start_in_holding_state_fails():
    cell = lib.CELLS["c2_x1"]
    case = lib.Case("bad", {"A": 1, "B": 0, "RN": 1}, (lib.Step("B", 1, True),))
    with pytest.raises(ValueError, match="holds, so Y is not known"):
        lib.walk(cell, case)


def test_illegal_vector_in_a_case_fails():
    cell = lib.CELLS["rbit_x1"]
    case = lib.Case("bad", {"E": 1, "R": 0, "S": 1, "RN0": 1, "RN1": 1}, (lib.Step("R", 1, True),))
    with pytest.raises(ValueError, match="E&R&S&RN0&RN1 is not a legal input"):
        lib.walk(cell, case)


def test_c_element_leakage_states():
    states = lib.leakage_states(lib.CELLS["c2_x1"])
    assert len(states) == 10
    held = {state.when: [vector["A"] * 2 + vector["B"] for vector in state.path] for state in states
            if len(state.path) > 1}
    assert held == {"!A&B&RN&!Y": [0, 1], "!A&B&RN&Y": [3, 1], "A&!B&RN&!Y": [0, 2], "A&!B&RN&Y": [3, 2]}


def test_split_reset_states_are_leakage_states_of_their_own():
    # one reset pin low draws a crowbar current; it is reported with both stored values
    whens = [state.when for state in lib.leakage_states(lib.CELLS["c2h_x1"])]
    assert len(whens) == 24
    assert "A&B&!RN0&RN1&Y" in whens and "A&B&!RN0&RN1&!Y" in whens
    assert "!A&!B&!RN0&RN1" in whens and "A&B&!RN0&!RN1" in whens


def test_register_bit_leakage_names_both_rails():
    states = lib.leakage_states(lib.CELLS["rbit_x1"])
    assert len(states) == 50
    entered = next(state for state in states if state.when == "!E&R&!S&RN0&RN1&Q&!QB")
    assert len(entered.path) == 6
    assert all(lib.facts.is_legal(lib.CELLS["rbit_x1"].facts, vector) for vector in entered.path)
    assert entered.outputs == {"Q": 1, "QB": 0, "I": 1}


def test_area_from_lef():
    assert lib.read_area(ROOT / "lef" / "inv_x1.lef") == pytest.approx(2.4 * 7.56)


def test_library_names():
    assert lib.library_name(lib.CORNERS["tt"]) == "vorsa_tt_3p30V_25C"
    assert lib.library_name(lib.CORNERS["ss"]) == "vorsa_ss_3p00V_125C"


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def test_leakage_deck_sweeps_into_holding_states(tmp_path):
    netlist = tmp_path / "c2_x1.spice"
    netlist.write_text(".subckt c2_x1 A B RN Y VDD VSS\n.ends c2_x1\n")
    states = lib.leakage_states(lib.CELLS["c2_x1"])
    held = next(k for k, state in enumerate(states) if state.when == "A&!B&RN&Y")
    job = lib.Job("c2_x1_leakage", "leakage", "c2_x1", "ss", str(netlist), str(held))
    lines = lib.leakage_deck(job, lib.CORNERS["ss"], "/kit").splitlines()
    assert "XDUT a b rn y vdd vss c2_x1" in lines
    assert "BB b 0 V = pwl(v(path), 0, 3, 1, 0)" in lines
    assert "BA a 0 V = pwl(v(path), 0, 3, 1, 3)" in lines
    assert "Bhold_Y hold_y 0 V = pwl(v(path), 0, 3, 1, 3)" in lines
    assert "RHOLDY y hold_y 1e+09" in lines
    assert "dc vpath 0 1 0.1" in lines and "op" not in lines

    forced = next(k for k, state in enumerate(states) if state.when == "A&B&RN")
    job = lib.Job("c2_x1_leakage", "leakage", "c2_x1", "ss", str(netlist), str(forced))
    lines = lib.leakage_deck(job, lib.CORNERS["ss"], "/kit").splitlines()
    assert "op" in lines and "VA a 0 3" in lines and "Vhold_Y hold_y 0 3" in lines


def test_timing_deck_ramps_the_measured_edge(tmp_path):
    netlist = tmp_path / "inv_x1.spice"
    netlist.write_text(".subckt inv_x1 A Y VDD VSS\n.ends inv_x1\n")
    job = lib.Job("inv_x1_A_c3", "timing", "inv_x1", "tt", str(netlist), "A", (SLEW,), LOAD, 5.0, 0.05)
    text, _ = lib.timing_deck(job, TT, "/kit")
    assert "VA a 0 PWL(0 0 1e-09 0 1.549e-09 3.3 6.549e-09 3.3 7.098e-09 0)" in text
    assert "tran 0.002n 13.098n 0 0.05n" in text
    assert f"stop after {lib.STEP_LIMIT}" in text


STOP_FAILURE = ("doAnalyses: TRAN:  Timestep too small; time = {:.6g}, timestep = 1.25e-23: "
                "trouble with node \"va#branch\"\n")


def test_failure_at_the_stop_is_recognised():
    stop = lib.stop_time(EDGES)
    assert lib.failed_at_stop(STOP_FAILURE.format(stop * 1e-9), stop)


def test_failure_before_the_stop_is_not_repeated():
    stop = lib.stop_time(EDGES)
    assert not lib.failed_at_stop(STOP_FAILURE.format((stop - 0.01) * 1e-9), stop)
    assert not lib.failed_at_stop("Error: incomplete or empty netlist\n", stop)


def test_garbled_failure_time_is_not_repeated():
    assert not lib.failed_at_stop("Timestep too small; time = 5.1x3e-08, timestep = 1e-23", 51.3)


def stop_failures(tmp_path, monkeypatch, count):
    """Runs of JOB through run_job whose first count ngspice runs fail at the stop."""
    netlist = tmp_path / "inv_x1.spice"
    netlist.write_text(".subckt inv_x1 A Y VDD VSS\n.ends inv_x1\n")
    job = lib.Job(JOB.name, "timing", "inv_x1", "tt", str(netlist), "A", JOB.slews, LOAD, JOB.settle, JOB.max_step)
    stop = lib.stop_time(EDGES)
    decks = []

    def run(folder, text):
        decks.append(text)
        if len(decks) <= count:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / "ngspice.log").write_text(STOP_FAILURE.format(stop * 1e-9))
            raise SimulationError(f"ngspice exited with 1 in {folder}")
        return LOG

    monkeypatch.setattr(lib.spice, "kit_root", lambda: "/kit")
    monkeypatch.setattr(lib.spice, "run", run)
    return job, stop, decks


def test_run_failing_at_the_stop_is_repeated_once_with_a_later_stop(tmp_path, monkeypatch):
    job, stop, decks = stop_failures(tmp_path, monkeypatch, 1)
    found = lib.run_job((job, str(tmp_path / "run")))
    assert len(decks) == 2
    assert f"tran 0.002n {stop:.9g}n 0 0.05n" in decks[0]
    assert f"tran 0.002n {stop + lib.TIME_STEP:.9g}n 0 0.05n" in decks[1]
    assert found == results(LOG)


def test_second_failure_at_the_stop_fails(tmp_path, monkeypatch):
    job, _, decks = stop_failures(tmp_path, monkeypatch, 2)
    with pytest.raises(SimulationError, match="ngspice exited with 1"):
        lib.run_job((job, str(tmp_path / "run")))
    assert len(decks) == 2


# ------------------------------------------------------------------------------
# Liberty writer
# ------------------------------------------------------------------------------

def fixture_cells():
    loads = (0.001, 0.01, 0.02, 0.04, 0.08, 0.16, 0.3)

    def grid(base):
        return [[round(base + 0.1 * i + 0.01 * k, 4) for k in range(7)] for i in range(7)]

    def tables(arc):
        found = {}
        for sense, cases in (("rise", arc.rise), ("fall", arc.fall)):
            if cases:
                found[f"cell_{sense}"] = grid(1.0)
                found[f"{sense}_transition"] = grid(2.0)
                found[f"{sense}_power"] = grid(3.0)
        return found

    cells = []
    for name, leakage in (("inv_x1", [("!A", 0.5), ("A", 1.5)]), ("c2_x1", [("!A&!B&!RN", 2.0), ("A&B&RN", 4.0)])):
        cell = lib.CELLS[name]
        data = lib.CellData(name, 10.0, loads, {pin: {"rise": 0.002, "fall": 0.004} for pin in cell.inputs},
                            [(arc, tables(arc)) for arc in cell.arcs], leakage)
        cells.append(data)
    cells.append(lib.CellData("tap", 3.6288))
    return cells


def test_writer_matches_fixture():
    text = lib.liberty(TT, fixture_cells())
    assert text == (CASES / "small.lib").read_text()


def test_writer_fixture_reads_as_meant():
    text = (CASES / "small.lib").read_text()
    assert "Do not edit." in text.split("library (")[0]
    assert text.count("{") == text.count("}")
    c_element = text[text.index("cell (c2_x1)"):text.index("cell (tap)")]
    assert 'statetable ("A B RN", "IQ")' in c_element
    assert 'when : "!B&RN";' in c_element and "timing_type : clear;" in c_element
    assert "cell_leakage_power : 3;" in c_element
    assert "capacitance : 0.003;" in c_element
    tap = text[text.index("cell (tap)"):]
    assert "timing" not in tap and "pg_pin (VDD)" in tap and "pg_pin (VSS)" in tap


# ------------------------------------------------------------------------------
# Hand comparison
# ------------------------------------------------------------------------------

def liberty_entry(text, cell, key, slew_index, load_index):
    body = text[text.index(f"cell ({cell})"):]
    group = body[body.index(f"{key} ("):]
    index = re.search(r'index_2 \("([^"]+)"\)', group).group(1).split(", ")
    rows = re.findall(r'^\s*"([-\d.e, ]+)"', group[group.index("values"):], re.M)[:7]
    return float(rows[slew_index].split(", ")[load_index]), float(index[load_index])


PLAIN = """* inv_x1 plain transient
.lib "{models}" mos_tt
.temp 25
.include "{netlist}"
X1 a y vdd 0 inv_x1
V1 vdd 0 3.3
V2 a 0 PULSE(0 3.3 2n {ramp}n {ramp}n 10n 30n)
C1 y 0 {load}p
.tran 1p 24n 0 2p
.meas tran fall TRIG v(a) VAL=1.65 RISE=1 TARG v(y) VAL=1.65 FALL=1
.meas tran rise TRIG v(a) VAL=1.65 FALL=1 TARG v(y) VAL=1.65 RISE=1
.meas tran ramp TRIG v(a) VAL=0.66 RISE=1 TARG v(a) VAL=2.64 RISE=1
.end
"""


def test_inv_x1_delay_against_plain_transient(tmp_path):
    pdk_root = Path(os.environ["PDK_ROOT"])
    build(["inv_x1"], out=tmp_path)
    config = tmp_path / "lib_hand.toml"
    config.write_text(f'include = "signoff/vorsa.limits.toml"\n[library]\ncells = ["inv_x1"]\n'
                      f'layout = "{tmp_path}/gds/{{cell}}.gds"\nschematic = "cells/{{cell}}/{{cell}}.cdl"\n')
    subprocess.run(["signoff", "extract", str(config), "inv_x1", "--to", str(tmp_path / "extracted")],
                   cwd=ROOT, check=True, capture_output=True)

    text = (ROOT / "lib" / "vorsa_tt_3p30V_25C.lib").read_text()
    fall, load = liberty_entry(text, "inv_x1", "cell_fall", 3, 3)
    rise, _ = liberty_entry(text, "inv_x1", "cell_rise", 3, 3)

    deck = PLAIN.format(models=pdk_root / lib.MODELS, netlist=tmp_path / "extracted" / "inv_x1.spice",
                        ramp=lib.SLEWS[3] / 0.6, load=load)
    (tmp_path / "plain.sp").write_text(deck)
    shutil.copy(pdk_root / spice.SPICEINIT, tmp_path / ".spiceinit")
    output = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=tmp_path, env=dict(os.environ, PDK=spice.KIT),
                            capture_output=True, text=True, check=True).stdout
    measured = {name: float(value) * 1e9 for name, value in re.findall(r"^(fall|rise|ramp)\s*=\s*(\S+)", output, re.M)}

    # the two edges differ by more than the tolerance, so a swapped edge fails too
    assert measured["ramp"] == pytest.approx(lib.SLEWS[3], rel=1e-3)
    assert abs(rise - fall) > 0.05 * fall
    assert fall == pytest.approx(measured["fall"], rel=0.02)
    assert rise == pytest.approx(measured["rise"], rel=0.02)


# ------------------------------------------------------------------------------
# Command line: pool size and errors, checked before anything runs
# ------------------------------------------------------------------------------

@pytest.fixture
def no_runs(monkeypatch):
    """characterise, write and write_verilog replaced; records the pool size asked for."""
    asked = []

    def characterise(name, processes=None, root=ROOT):
        asked.append(processes)
        return [], 0

    monkeypatch.setattr(lib, "characterise", characterise)
    monkeypatch.setattr(lib, "write_verilog", lambda *args, **kwargs: [])
    monkeypatch.setattr(lib, "write", lambda *args, **kwargs: [ROOT / "build" / "lib" / "unused.lib"])
    monkeypatch.setattr(between, "check", lambda *args, **kwargs: ([], 0))
    monkeypatch.delenv("VORSA_JOBS", raising=False)
    return asked


@pytest.mark.parametrize("jobs", ["-1", "0", "1.5", "all"])
def test_jobs_below_one_end_in_one_line_before_any_run(no_runs, one_line, jobs):
    from vorsa import cli

    with pytest.raises(SystemExit) as stop:
        cli.main(["lib", "--corner", "tt", "--jobs", jobs])
    assert stop.value.code == 2
    assert one_line("vorsa lib: argument --jobs: ")
    assert no_runs == []


@pytest.mark.parametrize("limit, argv, used", [
    ("", ["--jobs", "1"], 1),
    ("", ["--jobs", "2"], 2),
    ("2", ["--jobs", "3"], 2),
    ("3", ["--jobs", "2"], 2),
    ("2", [], 2),
    ("", [], os.cpu_count()),
])
def test_jobs_at_least_one_and_held_to_vorsa_jobs(no_runs, monkeypatch, limit, argv, used):
    monkeypatch.setenv("VORSA_JOBS", limit)
    assert lib.main(["--corner", "tt"] + argv) == 0
    assert no_runs == [used]


def test_garbled_vorsa_jobs_ends_in_one_line(no_runs, monkeypatch, one_line):
    monkeypatch.setenv("VORSA_JOBS", "four")
    with pytest.raises(SystemExit):
        lib.main(["--corner", "tt"])
    assert "VORSA_JOBS=four: 'four' is not a whole number" in one_line("vorsa lib: ")
    assert no_runs == []


def test_empty_kit_folder_ends_in_one_line_before_any_run(no_runs, tmp_path, monkeypatch, one_line):
    from vorsa import cli

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["lib", "--corner", "tt"]) == 1
    assert f"PDK_ROOT={tmp_path} holds no ihp-sg13g2 kit" in one_line("vorsa lib: ")
    assert no_runs == []


@pytest.mark.parametrize("error", [
    SimulationError("ngspice exited with 1, log in build/lib/runs/tt/inv_x1_A_c0/ngspice.log"),
    lib.SimulationError("PDK_ROOT is not set"),
    FileNotFoundError(2, "No such file or directory", "lef/inv_x1.lef"),
    PermissionError(13, "Permission denied", "build/lib/runs"),
    RuleError("kit 'ihp-sg13g2' is not installed under PDK_ROOT (/nokit)"),
])
def test_lib_error_ends_in_one_line(monkeypatch, one_line, error):
    from vorsa import cli

    def fail(*args, **kwargs):
        raise error
    monkeypatch.setattr(lib, "characterise", fail)
    assert cli.main(["lib", "--corner", "tt", "--jobs", "1"]) == 1
    assert one_line("vorsa lib: ") == f"vorsa lib: {error}"


def test_long_error_keeps_first_line_and_logs_the_rest(monkeypatch, tmp_path, one_line):
    from vorsa import cli, command

    def fail(*args, **kwargs):
        raise SimulationError("signoff extract exited with 1\nFAIL  inv_x1: no file\nFAIL  tap: no file")
    monkeypatch.setattr(lib, "characterise", fail)
    monkeypatch.setattr(command, "LOGS", tmp_path)
    assert cli.main(["lib", "--corner", "tt", "--jobs", "1"]) == 1
    log = tmp_path / "vorsa_lib.log"
    assert one_line("vorsa lib: ") == f"vorsa lib: signoff extract exited with 1 (whole message in {log})"
    assert log.read_text().splitlines()[-1] == "FAIL  tap: no file"


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

def fake_run(arguments):
    job, _ = arguments
    return job.name


def lib_jobs(folder, count, prefix=""):
    jobs = []
    for i in range(count):
        job = lib.Job(f"{prefix}inv_x1_A_c{i}", "timing", "inv_x1", "tt", "inv_x1.spice")
        jobs.append((job, str(folder / "tt" / job.name)))
    return jobs


@pytest.mark.parametrize("processes", [1, 2])
def test_runs_keep_job_order_and_show_progress(tmp_path, monkeypatch, capsys, processes):
    monkeypatch.setattr(lib, "run_job", fake_run)
    jobs = lib_jobs(tmp_path, 242)
    assert lib.run_all(jobs, processes) == [job.name for job, _ in jobs]
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 10
    assert lines[0] == "lib tt: 25 of 242 runs"
    assert lines[-1] == f"lib tt: 242 of 242 runs in {tmp_path / 'tt'}"


def test_probe_runs_are_shown_apart(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lib, "run_job", fake_run)
    lib.run_all(lib_jobs(tmp_path, 3, prefix="probe_"), 1)
    assert capsys.readouterr().err.splitlines() == [
        "lib tt probes: 1 of 3 runs", "lib tt probes: 2 of 3 runs", f"lib tt probes: 3 of 3 runs in {tmp_path / 'tt'}"]


def test_first_load_lies_below_every_input_capacitance():
    # an output that drives one input of the library lies inside its load index
    found = []
    for path in sorted((ROOT / "lib").glob("vorsa_*.lib")):
        text = path.read_text()
        found += [float(value) for value in re.findall(r"direction : input;.*?\n\s*capacitance : (\S+);", text, re.S)]
    assert len(found) >= 16
    assert min(found) > lib.LOAD_FIRST


# ------------------------------------------------------------------------------
# Table runs
# ------------------------------------------------------------------------------

DRIVES = {name: lib.Drive((0.004, 0.008, 0.016, 0.032, 0.064, 0.128, 0.256), 8.0) for name in lib.CELLS}


def test_every_case_load_and_slew_gets_its_own_run(tmp_path):
    jobs = lib.table_jobs(tmp_path, TT, tmp_path / "tt", DRIVES)
    timed = [job for job, _ in jobs if job.kind == "timing"]
    cases = sum(len(cell.cases) for cell in lib.library())
    assert len(timed) == cases * 7 * len(lib.SLEWS)
    assert all(len(job.slews) == 1 for job in timed)
    assert len({folder for _, folder in jobs}) == len(jobs)
    states = sum(len(lib.leakage_states(cell)) for cell in lib.library() if cell.outputs)
    counted = {"inv_x1": 2, "nand2_x1": 4, "c2_x1": 10, "c2h_x1": 24, "rbit_x1": 50, "tap": 0}
    assert sum(job.kind == "leakage" for job, _ in jobs) == states == sum(counted[cell.name] for cell in lib.library())


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_runs_of_one_load_gather_by_slew_in_either_order(order):
    jobs = [(lib.Job(f"inv_x1_A_c2_s{i}", "timing", "inv_x1", "tt", "", "A", (lib.SLEWS[i],), 0.016), "")
            for i in order]
    outputs = [{(0, 0, "Y"): {"delay": i + 0.1}, (0, 1, "Y"): {"delay": i + 0.2}} for i in order]
    timing, leakage = lib.gather(jobs, outputs, DRIVES)
    assert timing["inv_x1"][("A", 2)] == {(0, 0, "Y"): {"delay": 0.1}, (0, 1, "Y"): {"delay": 0.2},
                                          (1, 0, "Y"): {"delay": 1.1}, (1, 1, "Y"): {"delay": 1.2}}
    assert leakage == {}


def test_slew_measured_twice_fails():
    job = lib.Job("inv_x1_A_c2_s0", "timing", "inv_x1", "tt", "", "A", (lib.SLEWS[0],), 0.016)
    with pytest.raises(ValueError, match="slew 0, step 0, Y is measured twice"):
        lib.gather([(job, ""), (job, "")], [{(0, 0, "Y"): {}}, {(0, 0, "Y"): {}}], DRIVES)


@pytest.mark.parametrize("when, split", [
    ("A&B&RN0&!RN1&Y", True), ("A&B&!RN0&RN1", True), ("A&B&RN0&RN1", False), ("!A&!B&!RN0&!RN1", False),
    ("A&!B&RN", False), ("A&RN0", False),
])
def test_split_reset_states_are_named(when, split):
    assert lib.split_reset(when) is split


def test_cell_leakage_leaves_split_states_out_of_the_mean():
    states = [("A&B&RN0&RN1", 2.0), ("A&B&RN0&!RN1&Y", 1.4e9), ("A&B&!RN0&!RN1", 4.0)]
    assert lib.mean_leakage(states) == 3.0
    assert lib.mean_leakage(states[::-1]) == 3.0


def test_leakage_of_split_states_only_fails():
    with pytest.raises(ValueError, match="reset pins together"):
        lib.mean_leakage([("A&RN0&!RN1", 1.0)])
