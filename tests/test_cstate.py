# ==============================================================================
# test_cstate.py  C-element bench: judge, deck, output and one run
# ==============================================================================

import os
import stat
from pathlib import Path

import pytest

from vorsa import cstate

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cstate"
TT = cstate.CORNERS["tt"]
SS = cstate.CORNERS["ss"]
NAMES = [f"y_{k}" for k in range(9)]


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
    run = cstate.vector_run("table", cstate.TABLE, TT.vdd)
    finish = cstate.parse((CASES / "stopped.out").read_text(), ["steps", "tend"])
    with pytest.raises(cstate.SimulationError, match="after 200 steps"):
        cstate.check_finished(finish, run)


# deck
def test_deck_makes_kit_devices_instances():
    run = cstate.vector_run("table", cstate.TABLE, SS.vdd)
    text = cstate.deck("c2h_x1", SS, run, ROOT / "cells" / "c2h_x1" / "c2h_x1.cdl", "/kit")
    lines = text.splitlines()
    assert lines[0] == "* c2h_x1 ss table"
    assert '.lib "/kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib" mos_ss' in lines
    assert ".temp 125" in lines
    assert sum(line.startswith(("XMN", "XMP")) for line in lines) == 32
    assert not any(line.startswith(("MN", "MP")) for line in lines)
    assert "XDUT a b rn y vdd 0 c2h_x1" in lines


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
    run = cstate.power_up_run("powerup_10_fine", 1, 0, 1, 100e-9, 10, "powerup_10_fast", 3.3, ("yb",))
    values = {"y_end": 3.3}
    [step] = cstate.steps("c2_x1", TT, run, values, {"powerup_10_fast": 0})
    assert step.expected == 0 and not step.passed
    [step] = cstate.steps("c2_x1", TT, run, values, {"powerup_10_fast": None})
    assert not step.passed


# ngspice itself
def fake_ngspice(folder, script):
    fake = folder / "ngspice"
    fake.write_text(script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    return folder


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    run = cstate.vector_run("table", cstate.TABLE, TT.vdd)
    with pytest.raises(cstate.SimulationError, match="not on PATH"):
        cstate.simulate("c2_x1", TT, run, tmp_path / "out")


def test_ngspice_exit_code_fails(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path, "#!/bin/sh\necho 'y_0 = 0.0'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    run = cstate.vector_run("table", cstate.TABLE, TT.vdd)
    with pytest.raises(cstate.SimulationError, match="exited with 1"):
        cstate.simulate("c2_x1", TT, run, tmp_path / "out")


def test_one_short_run_of_c2_x1(tmp_path):
    vectors = (("00", 0, 0, 1, 0), ("11", 1, 1, 1, 1))
    run = cstate.vector_run("short", vectors, TT.vdd)
    values = cstate.simulate("c2_x1", TT, run, tmp_path)
    judged = cstate.steps("c2_x1", TT, run, values, {})
    assert [step.passed for step in judged] == [True, True]
    assert (tmp_path / "c2_x1_tt_short" / ".spiceinit").read_text().endswith("set num_threads=1\n")
