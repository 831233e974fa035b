# ==============================================================================
# test_cstate.py  C-element bench: judge, deck, output and one run
# ==============================================================================

import os
import stat
from pathlib import Path

import pytest

from vorsa import cstate, facts

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cstate"
TT = cstate.CORNERS["tt"]
SS = cstate.CORNERS["ss"]
NAMES = [f"y_{k}" for k in range(9)]
C2 = facts.load("c2_x1")
C2H = facts.load("c2h_x1")
RBIT = facts.load("rbit_x1")


def table_run(cell, corner):
    return cstate.vector_run(cell, "table_1", cstate.table_vectors(cell, cstate.chunks(cell, cstate.tour(cell))[0]),
                             corner.vdd)


# band of 10 % around each rail
@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
def test_levels_just_inside_band_pass(corner):
    band = cstate.BAND * corner.vdd
    assert cstate.judge(band - 1e-4, 0, corner.vdd)
    assert cstate.judge(-band + 1e-4, 0, corner.vdd)
    assert cstate.judge(corner.vdd - band + 1e-4, 1, corner.vdd)
    assert cstate.judge(corner.vdd + band - 1e-4, 1, corner.vdd)


@pytest.mark.parametrize("corner", [TT, SS], ids=["tt", "ss"])
def test_levels_just_past_band_fail(corner):
    band = cstate.BAND * corner.vdd
    assert not cstate.judge(band + 1e-4, 0, corner.vdd)
    assert not cstate.judge(-band - 1e-4, 0, corner.vdd)
    assert not cstate.judge(corner.vdd - band - 1e-4, 1, corner.vdd)
    assert not cstate.judge(corner.vdd + band + 1e-4, 1, corner.vdd)


def test_either_rail_rejects_mid_level():
    assert cstate.judge(0.0, None, 3.3)
    assert cstate.judge(3.3, None, 3.3)
    assert not cstate.judge(1.65, None, 3.3)


def test_wrong_rail_fails():
    assert not cstate.judge(3.3, 0, 3.3)
    assert not cstate.judge(0.0, 1, 3.3)


# ngspice output
def test_complete_output_parses():
    values = cstate.parse((CASES / "complete.out").read_text(), NAMES + ["steps", "tend"])
    assert values["y_4"] == pytest.approx(3.299995)
    assert values["steps"] == 1874


def test_garbled_value_fails():
    with pytest.raises(cstate.SimulationError, match="y_5: value '3.2999-99e\\+00' is not a number"):
        cstate.parse((CASES / "garbled.out").read_text(), NAMES)


def test_missing_value_fails():
    with pytest.raises(cstate.SimulationError, match="no value for y_5"):
        cstate.parse((CASES / "missing.out").read_text(), NAMES)


def test_run_stopped_at_step_limit_fails():
    run = table_run(C2, TT)
    finish = cstate.parse((CASES / "stopped.out").read_text(), ["steps", "tend"])
    with pytest.raises(cstate.SimulationError, match="after 200 steps"):
        cstate.check_finished(finish, run)


# deck
def test_deck_makes_kit_devices_instances():
    run = table_run(C2H, SS)
    text = cstate.deck(C2H, SS, run, ROOT / "cells" / "c2h_x1" / "c2h_x1.cdl", "/kit")
    lines = text.splitlines()
    assert lines[0] == "* c2h_x1 ss table_1"
    assert '.lib "/kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib" mos_ss' in lines
    assert ".temp 125" in lines
    assert sum(line.startswith(("XMN", "XMP")) for line in lines) == 32
    assert not any(line.startswith(("MN", "MP")) for line in lines)
    assert "XDUT a b rn0 rn1 y vdd 0 c2h_x1" in lines


def test_deck_loads_and_reads_every_output():
    run = cstate.vector_run(RBIT, "r3", cstate.sequence_vectors(RBIT, cstate.SEQUENCES["rbit_x1"]["r3"]), TT.vdd)
    text = cstate.deck(RBIT, TT, run, RBIT.cdl, "/kit")
    assert "XDUT e r s rn0 rn1 q qb i vdd 0 rbit_x1" in text
    for pin in ("q", "qb", "i"):
        assert f"CLOAD{pin.upper()} {pin} 0 1e-14" in text
        assert f"meas tran {pin}_2 find v({pin}) at=2.95e-07" in text


def test_subcircuit_without_ends_fails():
    with pytest.raises(cstate.SimulationError, match="has no .ENDS"):
        cstate.subcircuit(CASES / "no_ends.cdl", "c2_x1")


def test_nested_subcircuit_fails():
    nested = Path(__file__).parent / "cases" / "cdl" / "nested.cdl"
    with pytest.raises(cstate.SimulationError, match="starts inside"):
        cstate.subcircuit(nested, "nand2_x1")


def test_input_changes_only_between_vectors():
    points = cstate.vector_pwl([0, 0, 1, 1, 0], 3.0)
    assert points == [(0.0, 0.0), (2 * cstate.PERIOD, 0.0), (2 * cstate.PERIOD + cstate.EDGE, 3.0),
                      (4 * cstate.PERIOD, 3.0), (4 * cstate.PERIOD + cstate.EDGE, 0.0)]


def test_landing_of_other_run_sets_expectation():
    levels = {"A": 1, "B": 0, "RN": 1}
    run = cstate.power_up_run(C2, "powerup_held_fine", levels, "powerup_held_fast", 100e-9, 10, 3.3)
    values = {"y_end": 3.3, "y_reset": 0.0, "y_released": 0.0}
    first, reset, released = cstate.steps(C2, TT, run, values, {("powerup_held_fast", "Y"): 0})
    assert first.expected == 0 and not first.passed
    assert reset.passed and released.passed
    first, _, _ = cstate.steps(C2, TT, run, values, {("powerup_held_fast", "Y"): None})
    assert not first.passed


def test_power_up_pulses_every_reset_pin_after_the_ramp():
    levels = {"E": 1, "R": 0, "S": 0, "RN0": 1, "RN1": 1}
    run = cstate.power_up_run(RBIT, "powerup_held_fast", levels, None, 100e-9, 1, 3.3)
    pulse = 100e-9 + cstate.SETTLE
    for pin in ("RN0", "RN1"):
        assert run.inputs[pin] == [(0.0, 0.0), (100e-9, 3.3), (pulse, 3.3), (pulse + cstate.EDGE, 0.0),
                                   (pulse + cstate.PERIOD, 0.0), (pulse + cstate.PERIOD + cstate.EDGE, 3.3)]
    assert run.inputs["R"] == [(0.0, 0.0)]
    judged = {probe.name: probe.expected for probe in run.probes if probe.judged}
    assert judged == {"q_end": None, "qb_end": None, "i_end": None, "q_reset": 0, "qb_reset": 0, "i_reset": 0,
                      "q_released": 0, "qb_released": 0, "i_released": 0}


def test_power_up_runs_come_from_the_facts():
    runs = {stem: (levels, expected) for stem, levels, expected in cstate.power_up_vectors(C2H)}
    assert runs["powerup_reset"] == ({"A": 0, "B": 0, "RN0": 0, "RN1": 0}, {"Y": 0})
    assert runs["powerup_forced"] == ({"A": 0, "B": 0, "RN0": 1, "RN1": 1}, {"Y": 0})
    assert runs["powerup_held"] == ({"A": 0, "B": 1, "RN0": 1, "RN1": 1}, None)


def test_reset_vector_that_does_not_force_the_state_fails():
    cell = facts.load("c2_x1")
    with pytest.raises(ValueError, match="no reset pin"):
        cstate.reset_vector(facts.load("inv_x1"), {"A": 0})
    assert cstate.reset_vector(cell, {"A": 1, "B": 0, "RN": 1}) == {"A": 1, "B": 0, "RN": 0}


# tables from the facts
@pytest.mark.parametrize("cell", [C2, C2H, RBIT], ids=["c2_x1", "c2h_x1", "rbit_x1"])
def test_tour_makes_every_legal_change_from_every_reachable_state(cell):
    items = cstate.tour(cell)
    made = set()
    for (before, _, _), (after, state, outputs) in zip(items, items[1:]):
        changed = [pin for pin in cell.inputs if before[pin] != after[pin]]
        assert len(changed) == 1 and facts.is_legal(cell, after)
        assert outputs == facts.output_levels(cell, after, facts.step(cell, after, state))
        made.add((tuple(before.values()), tuple(state.values()), changed[0]))
    expected = set()
    for levels in facts.vectors(cell.inputs):
        for state in facts.reachable(cell):
            if facts.is_legal(cell, levels) and facts.step(cell, levels, state) == state:
                for pin in cell.inputs:
                    if facts.is_legal(cell, dict(levels, **{pin: 1 - levels[pin]})):
                        expected.add((tuple(levels.values()), tuple(state.values()), pin))
    assert made == expected


@pytest.mark.parametrize("cell", [C2, C2H, RBIT], ids=["c2_x1", "c2h_x1", "rbit_x1"])
def test_table_runs_start_where_the_state_is_forced(cell):
    runs = cstate.chunks(cell, cstate.tour(cell))
    assert sum(len(run) for run in runs) == len(cstate.tour(cell)) + len(runs) - 1
    for run in runs:
        assert cstate.forces(cell, run[0][0])
        assert len(run) <= cstate.CHUNK + 40
        assert len(run) * cstate.PERIOD / cstate.MAX_STEP < cstate.STEP_LIMIT / 2


def test_tour_of_c2h_holds_with_one_pin_and_clears_on_00():
    steps = [(label, outputs["Y"]) for label, _, outputs in cstate.table_vectors(C2H, cstate.tour(C2H))]
    # inputs A B RN0 RN1 from the stored Y
    assert ("1101 from 1", 1) in steps and ("1110 from 1", 1) in steps
    assert ("0001 from 1", 0) in steps and ("0010 from 1", 0) in steps
    assert ("1100 from 1", 0) in steps
    assert ("1111 from 0", 1) in steps and ("1101 from 0", 0) in steps


@pytest.mark.parametrize("cell, name", [("c2h_x1", "reset"), ("rbit_x1", "r3")])
def test_hand_sequences_agree_with_the_facts(cell, name):
    found = facts.load(cell)
    vectors = cstate.SEQUENCES[cell][name]
    state = facts.step(found, vectors[0][0], None)
    assert None not in state.values()
    for levels, outputs in vectors:
        state = facts.step(found, levels, state)
        assert facts.output_levels(found, levels, state) == outputs


def test_r3_ends_at_q_one():
    *_, (levels, outputs) = cstate.SEQUENCES["rbit_x1"]["r3"]
    assert (levels["E"], levels["R"], levels["S"]) == (1, 0, 1)
    assert outputs == {"Q": 1, "QB": 0, "I": 1}


# ngspice itself
def fake_ngspice(folder, script):
    fake = folder / "ngspice"
    fake.write_text(script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    return folder


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    run = table_run(C2, TT)
    with pytest.raises(cstate.SimulationError, match="not on PATH"):
        cstate.simulate("c2_x1", TT, run, tmp_path / "out")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path, "#!/bin/sh\necho 'y_0 = 0.0'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    run = table_run(C2, TT)
    with pytest.raises(cstate.SimulationError, match="exited with 1"):
        cstate.simulate("c2_x1", TT, run, tmp_path / "out")


def test_one_short_run_of_c2_x1(tmp_path):
    vectors = (({"A": 0, "B": 0, "RN": 1}, {"Y": 0}), ({"A": 1, "B": 0, "RN": 1}, {"Y": 0}),
               ({"A": 1, "B": 1, "RN": 1}, {"Y": 1}))
    run = cstate.vector_run(C2, "short", cstate.sequence_vectors(C2, vectors), TT.vdd)
    values = cstate.simulate("c2_x1", TT, run, tmp_path)
    judged = cstate.steps(C2, TT, run, values, {})
    assert [step.passed for step in judged] == [True, True, True]
    assert (tmp_path / "c2_x1_tt_short" / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_r3_sequence_on_the_register_bit_schematic(tmp_path):
    # the schematic netlist made from the CDL, as no extracted netlist is at hand in a unit test
    vectors = cstate.sequence_vectors(RBIT, cstate.SEQUENCES["rbit_x1"]["r3"])
    run = cstate.vector_run(RBIT, "r3", vectors, TT.vdd)
    values = cstate.simulate("rbit_x1", TT, run, tmp_path)
    judged = cstate.steps(RBIT, TT, run, values, {})
    assert len(judged) == 9 and all(step.passed for step in judged)
    assert values["q_2"] > 0.9 * TT.vdd and values["qb_2"] < 0.1 * TT.vdd


def test_wrong_rail_in_a_run_fails(tmp_path):
    vectors = (({"A": 0, "B": 0, "RN": 1}, {"Y": 1}),)
    run = cstate.vector_run(C2, "wrong", cstate.sequence_vectors(C2, vectors), TT.vdd)
    values = cstate.simulate("c2_x1", TT, run, tmp_path)
    [step] = cstate.steps(C2, TT, run, values, {})
    assert not step.passed
