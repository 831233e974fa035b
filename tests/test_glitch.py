# ==============================================================================
# test_glitch.py  Reset glitch bench: judging, calibration and inputs
# ==============================================================================

import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vorsa import facts, glitch, strike
from vorsa.cstate import CORNERS

CASES = Path(__file__).parent / "cases" / "glitch"
STRIKE_CASES = Path(__file__).parent / "cases" / "strike"
C2H = facts.load("c2h_x1")
RBIT = facts.load("rbit_x1")
VDD = 3.3
HALF = VDD / 2
NS = 1e-9


def bench_of(cell=C2H, **changes):
    return replace(glitch.Bench(cell, "tt", VDD, (), "unused", (), "unused", ()), **changes)


BENCH = bench_of()
STOP = BENCH.stop
TIME = np.linspace(0.0, STOP, int(round(STOP / 10e-12)) + 1)


def shape(*points):
    """A piecewise-linear trace through (time, level) points, flat before the first and after the last."""
    times, levels = zip(*points)
    return np.interp(TIME, times, levels)


def flat(level):
    return np.full_like(TIME, level)


def pulse(base, peak, start, end, edge=0.1 * NS):
    return shape((0.0, base), (start, base), (start + edge, peak), (end, peak), (end + edge, base), (STOP, base))


def held_y0(**traces):
    """Traces of c2h_x1 holding Y = 0, by probe, with some of them replaced."""
    levels = {"yb0": VDD, "y1": 0.0, "yb2": VDD, "y3": 0.0, "Y": 0.0, "RN0": VDD, "RN1": VDD}
    found = {glitch.probe(C2H, node): flat(level) for node, level in levels.items()}
    found.update({glitch.probe(C2H, node): trace for node, trace in traces.items()})
    return found


def set_traces(*edges):
    """c2h_x1 set from Y = 0, with Y crossing at the given times in turn."""
    storage = {"yb0": VDD, "y1": 0.0, "yb2": VDD, "y3": 0.0}
    late = 7.2 * NS
    traces = {node: shape((0.0, level), (late, level), (late + 0.1 * NS, VDD - level), (STOP, VDD - level))
              for node, level in storage.items()}
    points, level = [(0.0, 0.0)], 0.0
    for moment in edges:
        points += [(moment - 0.05 * NS, level), (moment + 0.05 * NS, VDD - level)]
        level = VDD - level
    traces["Y"] = shape(*points, (STOP, level))
    traces["RN0"] = traces["RN1"] = flat(VDD)
    return {glitch.probe(C2H, node): trace for node, trace in traces.items()}


def reference_of(traces, scenario_name="10 Y0"):
    scenario = next(item for item in glitch.scenarios(C2H) if item.name == scenario_name)
    watched = {node: traces[glitch.probe(C2H, node)] for node in glitch.observed(C2H)}
    before = glitch.levels_before(BENCH, TIME, traces)
    _, after = strike.settled(TIME, watched, VDD, BENCH.reads)
    return glitch.Reference(scenario, before, after, BENCH.reads[0], TIME, traces)


def point_of_traces(reference, traces, pin="RN0", glitch_kind=glitch.GLITCHES[-1]):
    settled, read_at, changed, pulsed, margin, lag = glitch.judge(BENCH, reference, TIME, traces)
    return glitch.Point("c2h_x1", "tt", reference.scenario.name, pin, glitch_kind.name, 0.0, settled, read_at,
                        changed, pulsed, margin, lag)


# ------------------------------------------------------------------------------
# Crossing VDD/2
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("base, peak, count", [
    (0.0, HALF + 0.01, 2), (0.0, HALF - 0.01, 0), (0.0, HALF, 0),
    (VDD, HALF - 0.01, 2), (VDD, HALF + 0.01, 0), (VDD, HALF, 0),
])
def test_crossing_counts_only_past_half_supply(base, peak, count):
    trace = pulse(base, peak, 7 * NS, 7.5 * NS)
    assert len(glitch.crossings(TIME, trace, VDD, glitch.WINDOW, STOP)) == count


def test_crossing_times_are_interpolated():
    trace = shape((0.0, 0.0), (7 * NS, 0.0), (8 * NS, VDD), (STOP, VDD))
    [moment] = glitch.crossings(TIME, trace, VDD, glitch.WINDOW, STOP)
    assert moment == pytest.approx(7.5 * NS)


def test_crossing_outside_the_window_is_not_counted():
    trace = pulse(0.0, VDD, 2 * NS, 2.5 * NS)
    assert glitch.crossings(TIME, trace, VDD, glitch.WINDOW, STOP) == []
    assert len(glitch.crossings(TIME, trace, VDD, 1 * NS, STOP)) == 2


def test_closest_approach_to_half_supply():
    trace = pulse(0.0, HALF - 0.2, 7 * NS, 7.5 * NS)
    assert glitch.closest(TIME, trace, VDD, glitch.WINDOW, STOP) == pytest.approx(0.2)


# ------------------------------------------------------------------------------
# Judging a point against the run without a glitch
# ------------------------------------------------------------------------------

def test_held_output_just_under_half_supply_holds():
    reference = reference_of(held_y0())
    point = point_of_traces(reference, held_y0(Y=pulse(0.0, HALF - 0.01, 7 * NS, 7.5 * NS)))
    assert point.result == "holds" and not point.failed
    assert point.margin == pytest.approx(0.01)


def test_held_output_just_past_half_supply_is_a_pulse():
    reference = reference_of(held_y0())
    point = point_of_traces(reference, held_y0(Y=pulse(0.0, HALF + 0.01, 7 * NS, 7.5 * NS)))
    assert point.result == "pulse" and point.failed
    assert point.pulsed == ("Y",)


def test_output_that_moves_in_the_reference_is_not_a_failure():
    reference = reference_of(set_traces(7.3 * NS), "set")
    point = point_of_traces(reference, set_traces(8.1 * NS))
    assert point.result == "holds"
    assert point.margin is None
    assert point.lag == pytest.approx(0.8 * NS)


def test_extra_pulse_on_an_output_that_moves_is_a_failure():
    reference = reference_of(set_traces(7.3 * NS), "set")
    point = point_of_traces(reference, set_traces(7.3 * NS, 7.8 * NS, 8.4 * NS))
    assert point.result == "pulse"
    assert point.pulsed == ("Y",)


def test_storage_node_on_the_other_rail_is_an_upset():
    reference = reference_of(held_y0())
    point = point_of_traces(reference, held_y0(y1=shape((0.0, 0.0), (7 * NS, 0.0), (7.2 * NS, VDD), (STOP, VDD))))
    assert point.result == "upset"
    assert point.changed == ("y1",)


def test_run_that_never_settles_fails():
    reference = reference_of(held_y0())
    point = point_of_traces(reference, held_y0(yb2=shape((0.0, VDD), (7 * NS, VDD), (7.2 * NS, HALF), (STOP, HALF))))
    assert point.result == "unsettled" and point.failed
    assert point.read_at == pytest.approx(STOP)


def test_slow_return_is_read_at_a_later_read_time():
    reference = reference_of(held_y0())
    slow = shape((0.0, VDD), (7 * NS, VDD), (7.2 * NS, HALF + 0.1), (11.5 * NS, HALF + 0.1), (11.6 * NS, VDD),
                 (STOP, VDD))
    point = point_of_traces(reference, held_y0(yb2=slow))
    assert point.result == "holds"
    assert point.read_at == pytest.approx(BENCH.reads[1])


# ------------------------------------------------------------------------------
# Worst points, in both orders
# ------------------------------------------------------------------------------

def made_point(**values):
    base = dict(cell="c2h_x1", corner="tt", scenario="10 Y0", pin="RN0", glitch="1 ns", offset=0.0, settled=True,
                read_at=11.1 * NS, pin_low=VDD)
    return glitch.Point(**{**base, **values})


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    points = [made_point(margin=1.6), made_point(margin=None), made_point(margin=1.2, pin="RN1")][::order]
    assert glitch.least_margin(points).pin == "RN1"
    assert glitch.least_margin([made_point(margin=None)]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_widest_pin_pulse_in_both_orders(order):
    points = [made_point(pin_width=1.00 * NS), made_point(pin_width=1.04 * NS, pin="RN1")][::order]
    assert glitch.widest(points).pin == "RN1"


@pytest.mark.parametrize("order", [1, -1])
def test_longest_lag_in_both_orders(order):
    points = [made_point(lag=0.2 * NS), made_point(lag=0.9 * NS, pin="RN1"), made_point(lag=0.0)][::order]
    assert glitch.longest_lag(points).pin == "RN1"


def test_failures_count_every_result_but_holds():
    points = [made_point(), made_point(changed=("y1",)), made_point(pulsed=("Y",)), made_point(settled=False)]
    result = glitch.Result(BENCH, [], [], points)
    assert [point.result for point in result.failures] == ["upset", "pulse", "unsettled"]
    assert len(result.unsettled) == 1


# ------------------------------------------------------------------------------
# Pulse width at the pin
# ------------------------------------------------------------------------------

def test_calibration_finds_the_input_width_past_a_delay():
    asked = []

    def measure(width):
        asked.append(width)
        return max(width - 0.9 * NS, 0.0)

    width = glitch.calibrate(measure, 1 * NS)
    assert width - 0.9 * NS == pytest.approx(1 * NS, rel=glitch.CALIBRATED)
    assert len(asked) <= 3


def test_calibration_finds_a_pulse_that_only_starts_past_a_threshold():
    def measure(width):
        return 0.0 if width < 1.8 * NS else 0.8 * np.sqrt((width - 1.8 * NS) * NS)

    width = glitch.calibrate(measure, 0.3 * NS)
    assert measure(width) == pytest.approx(0.3 * NS, rel=glitch.CALIBRATED)


def test_calibration_that_never_reaches_the_width_fails():
    with pytest.raises(glitch.GlitchError, match="pin pulse of 0.0 ps after 16 steps, asked 300 ps"):
        glitch.calibrate(lambda width: 0.0, 0.3 * NS)


def test_calibration_tolerance_at_and_past_its_limit():
    # 2**-7 is exact in binary, so the limit itself is reached exactly
    assert glitch.calibrate(lambda width: width * (1 + 2 ** -7), 1.0, steps=1, tolerance=2 ** -7) == 1.0
    with pytest.raises(glitch.GlitchError):
        glitch.calibrate(lambda width: width * (1 + 2 ** -7) + 1e-12, 1.0, steps=1, tolerance=2 ** -7)
    assert glitch.calibrate(lambda width: width * 1.0099, 1 * NS, steps=1) == 1 * NS
    with pytest.raises(glitch.GlitchError):
        glitch.calibrate(lambda width: width * 1.0101, 1 * NS, steps=1)


def test_pin_width_spread_at_and_past_its_limit():
    assert glitch.width_in_spread(8.5, 8.0, 2 ** -4)
    assert glitch.width_in_spread(7.5, 8.0, 2 ** -4)
    assert not glitch.width_in_spread(8.5 + 1e-9, 8.0, 2 ** -4)
    assert glitch.width_in_spread(0.3149 * NS, 0.3 * NS)
    assert not glitch.width_in_spread(0.3151 * NS, 0.3 * NS)
    assert not glitch.width_in_spread(0.2849 * NS, 0.3 * NS)


def test_pin_pulse_of_one_dip():
    trace = pulse(VDD, 0.0, 7 * NS, 8 * NS)
    width, centre = glitch.pin_pulse(TIME, trace, VDD, glitch.WINDOW)
    assert width == pytest.approx(1 * NS)
    assert centre == pytest.approx(7.55 * NS)
    assert glitch.pin_pulse(TIME, flat(VDD), VDD, glitch.WINDOW) == (0.0, None)


# ------------------------------------------------------------------------------
# Scenarios from the facts
# ------------------------------------------------------------------------------

def test_c2h_scenarios_are_its_holding_states_a_set_and_a_clear():
    found = {scenario.name: scenario for scenario in glitch.scenarios(C2H)}
    assert list(found) == ["01 Y0", "10 Y0", "01 Y1", "10 Y1", "set", "clear"]
    assert (found["set"].before, found["set"].after) == ({"Y": 0}, {"Y": 1})
    assert (found["clear"].before, found["clear"].after) == ({"Y": 1}, {"Y": 0})
    assert found["10 Y1"].offsets == (0.0,)
    assert found["set"].offsets == glitch.OFFSETS


def test_rbit_scenarios_write_both_codes_and_return_to_spacer():
    found = {scenario.name: scenario for scenario in glitch.scenarios(RBIT)}
    assert len(found) == 10
    assert found["write one"].after == {"Q": 1, "QB": 0, "I": 1}
    assert found["write zero"].after == {"Q": 0, "QB": 1, "I": 1}
    assert (found["spacer"].before, found["spacer"].after) == ({"Q": 1, "QB": 0, "I": 1}, {"Q": 0, "QB": 0, "I": 0})


@pytest.mark.parametrize("move, message", [
    (glitch.Move("no move", {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 0, "B": 1}), "does not move the stored code"),
    (glitch.Move("short", {"A": 0}, {"A": 0}, {"A": 1}), "must give every input"),
    (glitch.Move("unknown", {"A": 0, "B": 1}, {"A": 0, "B": 1}, {"A": 1, "B": 0}), "not known"),
])
def test_move_that_does_not_set_or_clear_fails(move, message):
    with pytest.raises(glitch.GlitchError, match=message):
        glitch.scenarios(C2H, (move,))


def test_illegal_move_fails():
    move = glitch.Move("both", {"E": 0, "R": 0, "S": 0}, {"E": 1, "R": 0, "S": 0}, {"E": 1, "R": 1, "S": 1})
    with pytest.raises(glitch.GlitchError, match="illegal input"):
        glitch.scenarios(RBIT, (move,))


def test_cell_without_moves_or_split_reset_fails():
    with pytest.raises(glitch.GlitchError, match="no set or clear"):
        glitch.scenarios(C2H, ())
    with pytest.raises(glitch.GlitchError, match="no reset pin RN0, RN1"):
        glitch.scenarios(facts.load("c2_x1"))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

PORTS = ("A", "B", "RN0", "RN1", "Y", "VDD", "VSS")
DRIVER_PORTS = ("A", "Y", "VDD", "VSS")


def test_pulse_reaches_only_the_driver_of_its_pin():
    bench = bench_of(ports=PORTS, driver_ports=DRIVER_PORTS, netlist="dut.spice", driver="inv.spice")
    scenario = glitch.scenarios(C2H)[0]
    runs = [("offset0.txt", (5e-9, 1.2e-9)), ("offset1.txt", (5.3e-9, 1.2e-9))]
    text = glitch.deck(bench, scenario, "title", runs, bench.stop, "RN1", glitch.GLITCHES[1]).splitlines()
    assert "XDUT a b rn0 rn1 y vdd 0 c2h_x1" in text
    assert "XDRIVERN0 drive_rn0 rn0 vdd 0 inv_x1" in text
    assert "VDRIVERN0 drive_rn0 0 0" in text
    assert "VDRIVERN1 drive_rn1 0 PWL(0 0 5e-09 0 5.1e-09 3.3 6.2e-09 3.3 6.3e-09 0)" in text
    assert "CNETRN0 rn0 0 4e-13" in text and "CNETRN1 rn1 0 4e-13" in text
    assert "CLOADY y 0 1e-14" in text
    assert "alter @vdrivern1[pwl] = [ 0 0 5.3e-09 0 5.4e-09 3.3 6.5e-09 3.3 6.6e-09 0 ]" in text
    assert not any(line.startswith("ISTRIKE") for line in text)
    assert text.count('.include "inv.spice"') == 1


def test_strike_lands_on_the_driver_output():
    bench = bench_of(ports=PORTS, driver_ports=DRIVER_PORTS)
    scenario = glitch.scenarios(C2H)[0]
    text = glitch.deck(bench, scenario, "title", [("offset0.txt", 7e-9)], bench.stop, "RN0",
                       glitch.GLITCHES[-1]).splitlines()
    assert any(line.startswith("ISTRIKE rn0 0 EXP(0 0 7e-09") for line in text)
    assert f"alter @istrike[exp] = [ {strike.exp_source(200e-15, bench, 7e-9)} ]" in text
    assert "VDRIVERN0 drive_rn0 0 0" in text and "VDRIVERN1 drive_rn1 0 0" in text


def test_inputs_move_at_the_event_only_in_a_set_or_clear():
    scenario = next(item for item in glitch.scenarios(C2H) if item.name == "set")
    levels = glitch.input_levels(scenario, "A")
    assert [level for _, level in levels] == [0, 0, 0, 0, 1]
    assert levels[-1][0] - strike.EDGE / 2 == pytest.approx(glitch.EVENT_AT)


# ------------------------------------------------------------------------------
# Netlists and traces
# ------------------------------------------------------------------------------

def test_schematic_netlists_have_the_pins_of_the_facts(tmp_path):
    path = glitch.schematic_netlist("c2h_x1", tmp_path)
    glitch.check_ports(C2H, glitch.read(path, "c2h_x1"))
    glitch.check_driver(glitch.read(glitch.schematic_netlist("inv_x1", tmp_path), "inv_x1"))


def test_netlist_with_a_single_reset_fails():
    with pytest.raises(glitch.GlitchError, match="are not the pins of c2h_x1"):
        glitch.check_ports(C2H, glitch.read(STRIKE_CASES / "c2h_x1.spice", "c2h_x1"))


def test_driver_with_other_ports_fails(tmp_path):
    with pytest.raises(glitch.GlitchError, match="not A Y VDD VSS"):
        glitch.check_driver(glitch.read(glitch.schematic_netlist("c2h_x1", tmp_path), "c2h_x1"))


@pytest.mark.parametrize("name", ["missing.spice", "garbled.spice", "no_ends.spice"])
def test_missing_or_garbled_netlist_fails(name):
    with pytest.raises(glitch.GlitchError):
        glitch.read(STRIKE_CASES / name, "c2h_x1")


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "no usable data"),
    ("torn.txt", "number of columns"),
    ("truncated.txt", "stopped at 7e-09 s"),
    ("columns.txt", "are not time and"),
    ("missing.txt", "ngspice wrote no data"),
])
def test_garbled_or_truncated_trace_fails(name, message):
    reference = reference_of(held_y0())
    with pytest.raises(strike.SimulationError, match=message):
        glitch.point_of(BENCH, reference, "RN0", glitch.GLITCHES[0], 0.0, CASES / name)


def write_traces(path, traces):
    names = glitch.probes(C2H)
    data = np.column_stack([TIME] + [traces[name] for name in names])
    np.savetxt(path, data, header=" ".join(["time"] + names), comments="")


def test_point_read_from_a_file(tmp_path):
    reference = reference_of(held_y0())
    write_traces(tmp_path / "offset0.txt", held_y0(RN0=pulse(VDD, 0.0, 7 * NS, 8 * NS)))
    point = glitch.point_of(BENCH, reference, "RN0", glitch.GLITCHES[1], 0.0, tmp_path / "offset0.txt")
    assert point.result == "holds"
    assert point.pin_width == pytest.approx(1 * NS)
    assert point.pin_low == pytest.approx(0.0)


def test_pin_pulse_out_of_spread_fails(tmp_path):
    reference = reference_of(held_y0())
    write_traces(tmp_path / "offset0.txt", held_y0(RN0=pulse(VDD, 0.0, 7 * NS, 7.9 * NS)))
    with pytest.raises(strike.SimulationError, match="pin pulse of 900.0 ps, asked 1000 ps"):
        glitch.point_of(BENCH, reference, "RN0", glitch.GLITCHES[1], 0.0, tmp_path / "offset0.txt")


def test_run_unlike_its_reference_before_the_window_fails(tmp_path):
    reference = reference_of(held_y0())
    write_traces(tmp_path / "offset0.txt", held_y0(Y=flat(VDD)))
    with pytest.raises(strike.SimulationError, match="before the window"):
        glitch.point_of(BENCH, reference, "RN0", glitch.GLITCHES[-1], 0.0, tmp_path / "offset0.txt")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    netlist = glitch.schematic_netlist("c2h_x1", tmp_path / "cells")
    values = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(tmp_path / "run"),
              "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_bench_without_signoff_fails(monkeypatch, one_line):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert glitch.main(["c2h_x1", "--bench"]) == 1
    assert "--bench needs SIGNOFF_NETLIST" in one_line("vorsa glitch: ")


def test_bench_with_its_own_load_fails(signoff_environment, one_line):
    assert glitch.main(["c2h_x1", "--bench", "--load", "20f"]) == 1
    assert "takes no --netlist" in one_line("vorsa glitch: ")


def test_bench_with_a_missing_netlist_fails(signoff_environment, monkeypatch, one_line, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert glitch.main(["c2h_x1", "--bench"]) == 1
    one_line("vorsa glitch: ")


def test_bench_counts_failures(signoff_environment, monkeypatch, capsys):
    def study(bench, folder, processes):
        return glitch.Result(bench, [], [], [made_point(), made_point(pulsed=("Y",))])

    monkeypatch.setattr(glitch, "study", study)
    assert glitch.main(["c2h_x1", "--bench"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["glitch_failures = 1", "glitch_points = 2"]
    assert any(line.startswith("fail  c2h_x1 tt  10 Y0 RN0 1 ns: pulse (Y pulse)") for line in out)


def test_bench_with_an_unsettled_run_fails(signoff_environment, monkeypatch, capsys):
    def study(bench, folder, processes):
        return glitch.Result(bench, [], [], [made_point(), made_point(settled=False)])

    monkeypatch.setattr(glitch, "study", study)
    assert glitch.main(["c2h_x1", "--bench"]) == 1
    captured = capsys.readouterr()
    assert "glitch_failures" not in captured.out
    assert "1 runs have not settled" in captured.err


def test_bench_without_points_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.setattr(glitch, "study", lambda bench, folder, processes: glitch.Result(bench, [], [], []))
    assert glitch.main(["c2h_x1", "--bench"]) == 1
    assert "glitch_points" not in capsys.readouterr().out


@pytest.mark.parametrize("argv, message", [
    (["c2_x1"], "invalid choice"),
    (["c2h_x1", "--schematic", "--driver", "x.spice"], "--schematic takes no --driver"),
    (["c2h_x1", "--load", "0f"], "must be above 0"),
    (["c2h_x1", "--load", "400"], "needs a unit, f or p"),
    (["c2h_x1", "--load", "x1f"], "is not a number"),
    (["c2h_x1", "--jobs", "0"], "must be at least 1"),
])
def test_wrong_arguments_end_in_one_line(argv, message, capsys):
    with pytest.raises(SystemExit) as exit_info:
        glitch.main(argv)
    assert exit_info.value.code == 2
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1 and message in err


# ------------------------------------------------------------------------------
# ngspice on the schematics
# ------------------------------------------------------------------------------

def schematic_bench(tmp_path, corner=CORNERS["tt"]):
    path = glitch.schematic_netlist("c2h_x1", tmp_path)
    driver = glitch.schematic_netlist("inv_x1", tmp_path)
    header = strike.kit_header(corner, os.environ["PDK_ROOT"])
    return glitch.Bench(C2H, corner.name, corner.vdd, header, str(path), PORTS, str(driver), DRIVER_PORTS)


def test_calibrated_pulse_has_its_width_at_the_pin(tmp_path):
    bench = schematic_bench(tmp_path)
    scenario = glitch.scenarios(C2H)[0]
    found = glitch.calibration_job((bench, scenario, "RN0", 0.3 * NS, str(tmp_path / "calibration")))
    assert found.achieved == pytest.approx(0.3 * NS, rel=glitch.CALIBRATED)
    assert found.input_width > 0.3 * NS
    assert found.centre > found.input_width / 2


def test_one_nanosecond_glitch_in_a_held_one(tmp_path):
    bench = schematic_bench(tmp_path)
    scenario = next(item for item in glitch.scenarios(C2H) if item.name == "10 Y1")
    reference = glitch.reference_job((bench, scenario, str(tmp_path / "reference")))
    assert reference.after == {"yb0": 0, "y1": 1, "yb2": 0, "y3": 1, "Y": 1}
    calibration = glitch.calibration_job((bench, scenario, "RN0", 1 * NS, str(tmp_path / "calibration")))
    [point] = glitch.glitch_job((bench, reference, "RN0", glitch.GLITCHES[1], calibration, str(tmp_path / "glitch")))
    assert point.result == "holds"
    assert glitch.width_in_spread(point.pin_width, 1 * NS)
    assert point.margin > 1.0


def test_study_runs_every_glitch_on_every_pin_in_every_scenario(monkeypatch, tmp_path):
    def calibration_job(arguments):
        bench, scenario, pin, width, folder = arguments
        return glitch.Calibration(pin, width, width + 1 * NS, 1.5 * NS, width)

    def reference_job(arguments):
        bench, scenario, folder = arguments
        return glitch.Reference(scenario, {}, {}, 11.1 * NS, TIME, {})

    def glitch_job(arguments):
        bench, reference, pin, kind, calibration, folder = arguments
        assert (calibration is None) == (kind.width == 0.0)
        assert calibration is None or (calibration.pin, calibration.width) == (pin, kind.width)
        return [made_point(scenario=reference.scenario.name, pin=pin, glitch=kind.name, offset=offset)
                for offset in reference.scenario.offsets]

    for name, function in [("calibration_job", calibration_job), ("reference_job", reference_job),
                           ("glitch_job", glitch_job)]:
        monkeypatch.setattr(glitch, name, function)
    result = glitch.study(BENCH, tmp_path, 1)
    assert len(result.calibrations) == 4 and len(result.references) == 6
    assert len(result.points) == 4 * 2 * 3 + 2 * 5 * 2 * 3
    assert {(point.pin, point.glitch) for point in result.points} == {
        (pin, kind.name) for pin in glitch.RESETS for kind in glitch.GLITCHES}


# c2h_x1 as it was before the split reset, with both halves on RN0
SHARED = CASES / "c2h_shared.spice"


def shared_reset_point(tmp_path, corner, load):
    header = strike.kit_header(corner, os.environ["PDK_ROOT"])
    driver = glitch.schematic_netlist("inv_x1", tmp_path)
    bench = glitch.Bench(C2H, corner.name, corner.vdd, header, str(SHARED), PORTS, str(driver), DRIVER_PORTS, load)
    scenario = next(item for item in glitch.scenarios(C2H) if item.name == "10 Y1")
    reference = glitch.reference_job((bench, scenario, str(tmp_path / "reference")))
    calibration = glitch.calibration_job((bench, scenario, "RN0", 1 * NS, str(tmp_path / "calibration")))
    [point] = glitch.glitch_job((bench, reference, "RN0", glitch.GLITCHES[1], calibration, str(tmp_path / "glitch")))
    return point


def test_shared_reset_is_caught_with_a_light_load(tmp_path):
    point = shared_reset_point(tmp_path, CORNERS["tt"], 20e-15)
    assert point.result == "upset"
    assert set(point.changed) == {"yb0", "y1", "yb2", "y3", "Y"}


@pytest.mark.xfail(strict=True, reason="inv_x1 pulls the 400 fF net only to about 1.2 V in a 1 ns glitch at ss, "
                                       "which does not reset even the cell with a shared reset")
def test_shared_reset_is_caught_with_the_block_load_at_ss(tmp_path):
    point = shared_reset_point(tmp_path, CORNERS["ss"], glitch.NET_LOAD)
    assert point.result == "upset"


def test_netlist_given_with_the_schematic_driver(tmp_path):
    path, netlist = glitch.netlist_of("c2h_x1", SHARED, True, tmp_path)
    assert path == tmp_path / "c2h_x1.spice" and "XMN11 foot2 RN0" in path.read_text()
    path, driver = glitch.netlist_of("inv_x1", None, True, tmp_path)
    assert path == tmp_path / "inv_x1.spice" and driver.ports == ["A", "Y", "VDD", "VSS"]
