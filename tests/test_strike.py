# ==============================================================================
# test_strike.py  Strike study: charge, rules, bisection and inputs
# ==============================================================================

import csv
import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from vorsa import cli, facts, spice, strike
from vorsa.cstate import CORNERS

CASES = Path(__file__).parent / "cases" / "strike"
TT = CORNERS["tt"]
SS = CORNERS["ss"]
C2 = strike.target(facts.load("c2_x1"))
C2H = strike.target(facts.load("c2h_x1"))


def state_named(cell, name):
    return next(state for state in cell.states if state.name == name)


def setup_for(cell, corner, netlist, **pulse):
    ports = tuple(strike.read_netlist(netlist, cell.name).ports)
    header = strike.kit_header(corner, os.environ["PDK_ROOT"])
    return strike.Setup(cell, corner.name, corner.vdd, header, str(netlist), ports, **pulse)


# ------------------------------------------------------------------------------
# Injected charge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, k, step", [("p", 1.0, 0.5), ("n", 1.0, -0.5), ("p", 0.5, 0.25)])
def test_bare_capacitor_moves_by_charge_over_capacitance(tmp_path, kind, k, step):
    # 50 fC into 100 fF
    cell = strike.StrikeTarget("capnode", ("A",), states=(strike.State("0", (0,), (0,), (0,)),))
    setup = strike.Setup(cell, "tt", 3.3, (), str(CASES / "capacitor.spice"), ("A", "Y", "VDD", "VSS"), k=k)
    probes = ["v(xdut.n)"]
    text = strike.deck(setup, cell.states[0], "capacitor", [("q0.txt", 50e-15)], probes, setup.stop, ("n", kind))
    spice.run(tmp_path, text)
    time, traces = strike.read_traces(tmp_path / "q0.txt", probes, setup.stop)
    assert strike.level_at(time, traces["v(xdut.n)"], strike.STRIKE_AT) == pytest.approx(0.0, abs=1e-3)
    assert traces["v(xdut.n)"][-1] == pytest.approx(step, rel=0.01)


CAPNODE = strike.StrikeTarget("capnode", ("A",), states=(strike.State("0", (0,), (0,), (0,)),))


@pytest.mark.parametrize("kind, charge, extreme", [("p", 50e-15, 0.5), ("n", 50e-15, -0.5), ("p", 1e-12, 10.0)])
def test_struck_node_record_reaches_charge_over_capacitance(tmp_path, kind, charge, extreme):
    # a bare 100 fF node has no junction, so nothing stops it at 1 pC either
    setup = strike.Setup(CAPNODE, "tt", 3.3, (), str(CASES / "capacitor.spice"), ("A", "Y", "VDD", "VSS"))
    reference = strike.Reference(CAPNODE.states[0], {"n": 0.0}, {"Y": 0})
    [point] = strike.strike_job((setup, reference, "n", kind, (charge,), tmp_path / "n"))
    assert point.survived
    assert point.extreme == pytest.approx(extreme, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_furthest_level_follows_the_junction(order):
    time = np.array([4e-9, 5e-9, 5.5e-9, 6e-9, 7e-9])
    trace = np.array([9.0, 1.0, -0.8, 2.9, 1.0])
    if order < 0:
        trace = np.array([9.0, 1.0, 2.9, -0.8, 1.0])
    assert strike.furthest(time, trace, "n", 5e-9) == pytest.approx(-0.8)
    assert strike.furthest(time, trace, "p", 5e-9) == pytest.approx(2.9)


def test_furthest_level_counts_the_strike_time_and_nothing_before():
    time = np.array([4e-9, 5e-9, 6e-9])
    trace = np.array([-5.0, -1.0, 0.0])
    assert strike.furthest(time, trace, "n", 5e-9) == -1.0
    assert strike.furthest(time, trace, "n", 5e-9 + 1e-15) == 0.0
    with pytest.raises(strike.SimulationError, match="no time point"):
        strike.furthest(time, trace, "n", 6e-9 + 1e-15)


def test_exp_source_carries_peak_of_the_pulse():
    setup = strike.Setup(C2, "tt", 3.3, (), "unused", ())
    words = strike.exp_source(150e-15, setup).split()
    assert float(words[1]) == pytest.approx(1e-3)
    assert [float(word) for word in words[2:]] == [strike.STRIKE_AT, 50e-12, strike.STRIKE_AT, 200e-12]


# ------------------------------------------------------------------------------
# Sensitive polarity
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, level, kind", [
    (TT, 3.3, "n"), (TT, 0.0, "p"), (TT, 2.40, "n"), (TT, 1.20, "p"),
    (SS, 3.0, "n"), (SS, 0.0, "p"), (SS, 1.55, "n"), (SS, 1.45, "p"),
])
def test_junction_follows_half_supply(corner, level, kind):
    assert strike.junction(level, corner.vdd, {"n", "p"}) == kind


def test_node_without_collecting_junction_is_not_struck():
    assert strike.junction(3.3, 3.3, {"p"}) is None
    assert strike.junction(0.0, 3.3, {"n"}) is None
    assert strike.junction(2.4, 3.3, {"n"}) == "n"


def test_high_node_is_pulled_to_vss_and_low_node_from_vdd():
    setup = strike.Setup(C2, "tt", 3.3, (), "unused", ())
    assert strike.strike_line(setup, "yb", "n").startswith("ISTRIKE xdut.yb 0 EXP(")
    assert strike.strike_line(setup, "yb", "p").startswith("ISTRIKE vdd xdut.yb EXP(")
    assert strike.strike_line(setup, "Y", "n").startswith("ISTRIKE y 0 EXP(")


def test_mid_level_nodes_are_struck_by_their_side_of_half_supply(schematic):
    netlist = strike.read_netlist(schematic("c2h_x1"), "c2h_x1")
    setup = strike.Setup(C2H, "tt", 3.3, (), "unused", ())
    levels = {"yb0": 3.3, "y1": 0.0, "n0": 2.40, "p0": 1.20, "k0": 0.0, "m0": 3.3}
    reference = strike.Reference(state_named(C2H, "10 Y0"), levels, {})
    found = {node: kind for _, node, kind in strike.targets(setup, [reference], list(levels), netlist)}
    assert found == {"yb0": "n", "y1": "p", "n0": "n", "p0": "p"}


# ------------------------------------------------------------------------------
# Settle rule
# ------------------------------------------------------------------------------

def case_traces(name):
    return strike.read_traces(CASES / name, ["v(y)", "v(xdut.yb)"], 26.5e-9)


def judge_case(name):
    time, traces = case_traces(name)
    watched = {"yb": traces["v(xdut.yb)"], "Y": traces["v(y)"]}
    return strike.judge(time, watched, {"yb": 1, "Y": 0}, "Y", SS.vdd, strike.STRIKE_AT, 50e-12)


def test_slow_recovery_is_read_only_after_it_settles():
    # ss with the shortest documented tau_f, read times 6.5 ns, 8.5 ns, 10.5 ns and on
    time, traces = case_traces("slow.txt")
    early = strike.level_at(time, traces["v(xdut.yb)"], strike.STRIKE_AT + 3 * 50e-12)
    assert strike.rail(early, SS.vdd) is None
    outcome = judge_case("slow.txt")
    assert outcome.settled and outcome.survived
    assert outcome.read_at == pytest.approx(10.5e-9)


def test_run_that_never_settles_is_an_unsettled_miss():
    outcome = judge_case("unsettled.txt")
    assert not outcome.settled and not outcome.survived
    point = strike.Point("c2_x1", "ss", "01 Y0", "yb", "n", 1e-13, outcome.survived, outcome.settled,
                         outcome.read_at, outcome.pulse)
    assert point.result == "unsettled"


def test_settle_at_ss_with_shortest_tau_on_c2h_x1(tmp_path, schematic):
    assert strike.FALL_RANGE[0] == 50e-12
    setup = setup_for(C2H, SS, schematic("c2h_x1"), tau_fall=50e-12, tau_rise=10e-12)
    cell = replace(C2H, states=(state_named(C2H, "01 Y0"),))
    setup = replace(setup, cell=cell)
    reference = strike.reference_job((setup, cell.states[0], list(strike.observed(cell)), tmp_path / "reference"))
    [point] = strike.strike_job((setup, reference, "yb0", "n", (200e-15,), tmp_path / "yb0"))
    assert point.settled and point.survived

    # every observed node within the band over the settle interval before the read
    probes = [strike.probe(cell, node) for node in strike.observed(cell)]
    time, traces = strike.read_traces(tmp_path / "yb0" / "q0.txt", probes, setup.stop)
    for node in strike.observed(cell):
        trace = traces[strike.probe(cell, node)]
        assert strike.held(time, trace, point.read_at - strike.SETTLE, point.read_at, SS.vdd) == reference.before[node]


def test_pulse_shorter_than_documented_fails():
    with pytest.raises(strike.StrikeError, match="tau_f"):
        strike.check_pulse(40e-12, 10e-12, 1.0)
    with pytest.raises(strike.StrikeError, match="tau_r"):
        strike.check_pulse(200e-12, 200e-12, 1.0)
    with pytest.raises(strike.StrikeError, match="tau_r"):
        strike.check_pulse(50e-12, 5e-12, 1.0)


# ------------------------------------------------------------------------------
# Grid, bisection and critical charge
# ------------------------------------------------------------------------------

def test_grid_is_eight_points_on_a_log_scale():
    points = strike.grid(5e-15, 200e-15)
    assert len(points) == 8
    assert points[0] == pytest.approx(5e-15) and points[-1] == pytest.approx(200e-15)
    assert np.allclose(np.diff(np.log(points)), np.log(40) / 7)


@pytest.mark.parametrize("threshold", [37.31e-15, 24.9e-15, 40.8e-15])
def test_bisection_brackets_first_upset_of_fine_sweep(threshold):
    points = strike.grid(5e-15, 200e-15)
    first = next(i for i, charge in enumerate(points) if charge >= threshold)
    low, high = strike.bisect(points[first - 1], points[first], lambda charge: charge >= threshold)
    assert high - low == pytest.approx((points[first] - points[first - 1]) / 16)
    sweep = np.linspace(points[first - 1], points[first], 100001)
    found = sweep[np.argmax(sweep >= threshold)]
    assert low < found <= high + 1e-21


def test_bisection_matches_sweep_on_c2_x1(tmp_path):
    cell = replace(C2, states=(state_named(C2, "10 Y0"),))
    setup = replace(setup_for(C2, SS, CASES / "c2_x1.spice"), cell=cell)
    netlist = strike.read_netlist(CASES / "c2_x1.spice", "c2_x1")
    charges = strike.grid(5e-15, 200e-15)
    result = strike.study(setup, netlist, ["yb"], charges, tmp_path / "study", 1)
    low, high = result.brackets[("10 Y0", "yb")]
    first = next(i for i, point in enumerate(result.points) if not point.survived)
    assert charges[first - 1] <= low < high <= charges[first]
    assert high - low == pytest.approx((charges[first] - charges[first - 1]) / 16)

    # linear sweep on the bisection's own steps over the failing interval
    sweep = tuple(np.linspace(charges[first - 1], charges[first], 17))
    points = strike.strike_job((setup, result.references[0], "yb", "n", sweep, tmp_path / "sweep"))
    upset = next(point.charge for point in points if not point.survived)
    assert upset == pytest.approx(high, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_study_brackets_come_from_bisect(monkeypatch, tmp_path, order):
    # threshold model of ngspice: a point upsets from its node's threshold on
    charges = strike.grid(5e-15, 200e-15)
    thresholds = {"yb": 37.31e-15, "Y": 3e-15, "n1": 300e-15, "p1": charges[3]}
    netlist = strike.read_netlist(CASES / "c2_x1.spice", "c2_x1")
    cell = replace(C2, states=(state_named(C2, "10 Y0"),))
    setup = strike.Setup(cell, "tt", 3.3, (), "unused", ())
    levels = {"yb": 3.3, "Y": 0.0, "n1": 2.4, "p1": 1.2}
    nodes = list(levels)[::order]

    def reference_job(arguments):
        return strike.Reference(arguments[1], levels, {"yb": 1, "Y": 0})

    def strike_job(arguments):
        _, reference, node, kind, asked, _ = arguments
        return [strike.Point("c2_x1", "tt", reference.state.name, node, kind, charge,
                             charge < thresholds[node], True, 8e-9, 0.0) for charge in asked]

    calls = []

    def bisect(low, high, upsets, steps=strike.BISECTIONS):
        calls.append((low, high))
        return real_bisect(low, high, upsets, steps)

    real_bisect = strike.bisect
    monkeypatch.setattr(strike, "reference_job", reference_job)
    monkeypatch.setattr(strike, "strike_job", strike_job)
    monkeypatch.setattr(strike, "bisect", bisect)
    result = strike.study(setup, netlist, nodes, charges, tmp_path, 1)

    assert sorted(calls) == [(charges[2], charges[3]), (charges[3], charges[4])]
    assert result.brackets[("10 Y0", "Y")] == (0.0, charges[0])
    assert result.brackets[("10 Y0", "n1")] is None
    low, high = result.brackets[("10 Y0", "yb")]
    assert low < thresholds["yb"] <= high
    assert high - low == pytest.approx((charges[4] - charges[3]) / 16)
    assert result.brackets[("10 Y0", "p1")] == pytest.approx(((charges[3] * 15 + charges[2]) / 16, charges[3]))
    assert result.runs == 1 + 4 * len(charges) + 2 * strike.BISECTIONS


def test_least_critical_charge_in_both_orders():
    entries = [(80e-15, "01 Y1"), (60e-15, "10 Y0")]
    assert strike.least(entries) == (60e-15, "10 Y0")
    assert strike.least(entries[::-1]) == (60e-15, "10 Y0")
    assert strike.least([(None, "01 Y0"), (90e-15, "10 Y1")]) == (90e-15, "10 Y1")
    assert strike.least([(90e-15, "10 Y1"), (None, "01 Y0")]) == (90e-15, "10 Y1")
    assert strike.least([(None, "01 Y0"), (None, "10 Y1")]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_node_critical_charge_is_least_over_states(order):
    result = strike.Result(strike.Setup(C2, "tt", 3.3, (), "unused", ()), (), [])
    brackets = [(("01 Y0", "yb"), (117e-15, 123e-15)), (("10 Y1", "yb"), (84e-15, 90e-15)),
                (("01 Y1", "yb"), None), (("01 Y0", "Y"), None)]
    result.brackets = dict(brackets[::order])
    assert strike.critical(result, "yb") == ((84e-15, 90e-15), "10 Y1")
    assert strike.critical(result, "Y") == "above"
    assert strike.critical(result, "n1") is None


# ------------------------------------------------------------------------------
# Survival share and output pulse
# ------------------------------------------------------------------------------

def test_survival_share_counts_each_record(tmp_path):
    outcomes = [(True, True), (False, True), (True, True), (False, False), (True, True)]
    result = strike.Result(strike.Setup(C2, "tt", 3.3, (), "unused", ()), (), [])
    result.points = [strike.Point("c2_x1", "tt", "01 Y0", "yb", "n", 1e-14 * (i + 1), survived, settled, 8e-9, 0.0)
                     for i, (survived, settled) in enumerate(outcomes)]
    strike.write_points(result, tmp_path / "points.csv")
    with open(tmp_path / "points.csv") as handle:
        rows = list(csv.DictReader(handle))
    held = sum(row["result"] == "holds" for row in rows)
    assert [row["result"] for row in rows] == ["holds", "upset", "holds", "unsettled", "holds"]
    assert result.survival == pytest.approx(100.0 * held / len(rows)) == pytest.approx(60.0)
    assert len(result.misses) == 2


def test_output_pulse_is_time_past_half_supply():
    # Y holds 0, rises through 1.65 V at 5.5 ns and falls back through it at 6.5 ns
    time = np.array([0, 5e-9, 6e-9, 7e-9, 10e-9])
    trace = np.array([0.0, 0.0, 3.3, 0.0, 0.0])
    assert strike.time_away(time, trace, 0, 3.3, 5e-9, 10e-9) == pytest.approx(1e-9)
    assert strike.time_away(time, 3.3 - trace, 1, 3.3, 5e-9, 10e-9) == pytest.approx(1e-9)
    assert strike.time_away(time, trace, 0, 3.3, 5e-9, 6e-9) == pytest.approx(0.5e-9)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, charges", [
    ("500f,1p", (500e-15, 1e-12)),
    ("1p", (1e-12,)),
    ("500fC", (500e-15,)),
    ("500f,500.001f", (500e-15, 500.001e-15)),
])
def test_explicit_charges_are_read(text, charges):
    assert strike.charge_list(text) == pytest.approx(charges)


@pytest.mark.parametrize("text, message", [
    ("1p,500f", "rising"),
    ("500f,500f", "rising"),
    ("0f,1p", "rising"),
    ("0", "needs a unit"),
    ("5,6", "needs a unit"),
    ("1a", "the unit must be f or p"),
    ("1u", "the unit must be f or p"),
    ("500f,,1p", "not a number"),
    ("", "not a number"),
])
def test_garbled_explicit_charges_fail(text, message):
    with pytest.raises(strike.argparse.ArgumentTypeError, match=message):
        strike.charge_list(text)


def test_explicit_charges_replace_the_grid(tmp_path, capsys, schematic):
    status = strike.main(["c2h_x1", "--node", "yb0", "--corner", "tt", "--charges", "20f,30f", "--jobs", "2",
                          "--netlist", str(schematic("c2h_x1")), "--out", str(tmp_path)])
    assert status == 0
    assert "Q 20.0 to 30.0 fC in 2 points" in capsys.readouterr().out
    with open(tmp_path / "c2h_x1_tt.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["state"], row["charge_fC"]) for row in rows] == [
        ("01 Y0", "20.0"), ("01 Y0", "30.0"), ("10 Y0", "20.0"), ("10 Y0", "30.0"),
        ("01 Y1", "20.0"), ("01 Y1", "30.0"), ("10 Y1", "20.0"), ("10 Y1", "30.0")]
    for row in rows:
        level = float(row["extreme_V"])
        assert row["junction"] == ("n" if row["state"].endswith("Y0") else "p")
        assert (level < 3.2) if row["junction"] == "n" else (level > 0.1)


def test_bench_with_explicit_charges_fails(capsys):
    assert strike.main(["c2h_x1", "--bench", "--charges", "1p"]) == 1
    assert "takes no --charges" in capsys.readouterr().err


def test_missing_node_name_fails(schematic):
    netlist = strike.read_netlist(schematic("c2h_x1"), "c2h_x1")
    with pytest.raises(strike.StrikeError, match="no node yb4"):
        strike.struck_nodes(C2H, netlist, "yb0,yb4")
    with pytest.raises(strike.StrikeError, match="RN1 is a supply or a driven input"):
        strike.struck_nodes(C2H, netlist, "RN1")


def test_missing_node_name_fails_on_the_command_line(capsys, schematic):
    status = cli.main(["strike", "c2h_x1", "--node", "yb4", "--corner", "tt",
                       "--netlist", str(schematic("c2h_x1"))])
    assert status == 1
    assert "no node yb4" in capsys.readouterr().err


def test_every_node_but_supplies_and_driven_inputs(schematic):
    netlist = strike.read_netlist(schematic("c2h_x1"), "c2h_x1")
    nodes = strike.struck_nodes(C2H, netlist)
    assert nodes[:5] == ["yb0", "y1", "yb2", "y3", "Y"]
    assert sorted(nodes[5:]) == ["foot0", "foot2", "k0", "k2", "m0", "m2", "n0", "n2", "ny", "p0", "p2", "py"]


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "not a device of the kit"),
    ("no_ends.spice", "has no .ends"),
    ("missing.spice", "No such file"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(strike.StrikeError, match=message):
        strike.read_netlist(CASES / name, "inv_x1")


def test_netlist_without_the_cell_fails():
    with pytest.raises(strike.StrikeError, match="no .subckt c2h_x1"):
        strike.read_netlist(CASES / "c2_x1.spice", "c2h_x1")


def test_garbled_waveform_fails():
    with pytest.raises(strike.SimulationError):
        strike.read_traces(CASES / "garbled.txt", ["v(y)", "v(xdut.yb)"], 1e-9)


def test_run_that_stops_early_fails():
    with pytest.raises(strike.SimulationError, match="stopped at 6e-09 s"):
        strike.read_traces(CASES / "stopped.txt", ["v(y)", "v(xdut.yb)"], 26.5e-9)


def test_bench_without_signoff_fails(monkeypatch, one_line):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert strike.main(["c2h_x1", "--bench"]) == 1
    assert "--bench needs SIGNOFF_NETLIST" in one_line("vorsa strike: ")


def test_survival_without_points_fails():
    result = strike.Result(None, (), [])
    with pytest.raises(strike.StrikeError, match="no sensitive point"):
        result.survival


# the bench's temperature comes from signoff's header
@pytest.mark.parametrize("text, message", [
    ("* header\n", "expected one .temp line, found 0"),
    (".temp 27\n", ".temp 27 differs from SIGNOFF_TEMP 125"),
    (".temp 125\n.temp 27\n", "expected one .temp line, found 2"),
    (".temp hot\n", "is not a number"),
])
def test_header_without_the_bench_temperature_fails(tmp_path, text, message):
    header = tmp_path / "header.sp"
    header.write_text(text)
    with pytest.raises(strike.StrikeError, match=message):
        strike.header_temperature(header, 125.0)


def test_header_with_the_bench_temperature_passes(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* header\n.param vdd=3.0\n.temp 125\n")
    strike.header_temperature(header, 125.0)


# ------------------------------------------------------------------------------
# Charge range and pool size on the command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, low, high", [
    ("5f:200f", 5e-15, 200e-15),
    ("5fC:0.2pC", 5e-15, 200e-15),
    ("0.5p:1p", 0.5e-12, 1e-12),
])
def test_charge_range_with_units_parses(text, low, high):
    assert strike.charge_range(text) == pytest.approx((low, high))


@pytest.mark.parametrize("text, message", [
    ("5:200", "charge '5' needs a unit, f or p"),
    ("5f:200", "charge '200' needs a unit, f or p"),
    ("5e-15:2e-13", "charge '5e-15' needs a unit, f or p"),
    ("5n:200n", "the unit must be f or p"),
    ("5c:200c", "the unit must be f or p"),
    ("five:200f", "charge 'five' is not a number"),
    ("5f", "is not LOW:HIGH"),
    ("200f:5f", "need 0 < LOW < HIGH"),
    ("5f:5f", "need 0 < LOW < HIGH"),
])
def test_charge_range_without_unit_or_order_fails(text, message):
    with pytest.raises(strike.argparse.ArgumentTypeError, match=message):
        strike.charge_range(text)


def test_bare_charge_ends_in_one_line(one_line):
    with pytest.raises(SystemExit) as stop:
        cli.main(["strike", "c2h_x1", "--q", "5:200"])
    assert stop.value.code == 2
    assert "charge '5' needs a unit, f or p (e.g. 5f:200f)" in one_line("vorsa strike: argument --q: ")


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_jobs_below_one_end_in_one_line(jobs, one_line):
    with pytest.raises(SystemExit) as stop:
        cli.main(["strike", "c2h_x1", "--jobs", jobs])
    assert stop.value.code == 2
    assert one_line("vorsa strike: argument --jobs: ")


@pytest.mark.parametrize("limit, asked, used", [
    ("", "1", 1),
    ("", "3", 3),
    ("2", "3", 2),
    ("3", "2", 2),
    ("2", None, 2),
])
def test_jobs_held_to_vorsa_jobs(monkeypatch, limit, asked, used):
    monkeypatch.setenv("VORSA_JOBS", limit)
    argv = ["c2h_x1"] + (["--jobs", asked] if asked else [])
    assert strike.arguments(argv).jobs == used


def test_garbled_vorsa_jobs_ends_in_one_line(monkeypatch, one_line):
    monkeypatch.setenv("VORSA_JOBS", "0")
    with pytest.raises(SystemExit) as stop:
        strike.arguments(["c2h_x1"])
    assert stop.value.code == 2
    assert "VORSA_JOBS=0: must be at least 1" in one_line("vorsa strike: ")


# ------------------------------------------------------------------------------
# Progress of a pool
# ------------------------------------------------------------------------------

def fake_strike(job):
    return [job[2]]


def pool_jobs(folder, count, charges=8, suffix=""):
    setup = strike.Setup(C2H, "tt", TT.vdd, (), "unused", ())
    return [(setup, None, f"n{i}", "n", (1e-15,) * charges, str(folder / f"hold_n{i}{suffix}")) for i in range(count)]


@pytest.mark.parametrize("processes", [1, 2])
def test_pool_keeps_job_order_and_shows_runs(tmp_path, capsys, processes):
    jobs = pool_jobs(tmp_path, 30)
    assert strike.run_pool(fake_strike, jobs, processes) == [[f"n{i}"] for i in range(30)]
    lines = capsys.readouterr().err.splitlines()
    assert 1 <= len(lines) <= 11
    assert all(line.startswith("strike c2h_x1 tt grid: ") for line in lines)
    assert lines[-1] == f"strike c2h_x1 tt grid: 240 of 240 runs in {tmp_path}"


def test_pool_names_bisection_and_counts_each_run(tmp_path, capsys, monkeypatch):
    # a bisection job runs one transient a step
    def fake_bisect(job):
        return (job[4], job[5])

    monkeypatch.setattr(strike, "bisect_job", fake_bisect)
    setup = strike.Setup(C2H, "tt", TT.vdd, (), "unused", ())
    jobs = [(setup, None, f"n{i}", "n", 5e-15, 10e-15, str(tmp_path / f"hold_n{i}")) for i in range(3)]
    assert strike.run_pool(strike.bisect_job, jobs, 1) == [(5e-15, 10e-15)] * 3
    lines = capsys.readouterr().err.splitlines()
    runs = 3 * strike.BISECTIONS
    assert lines == [f"strike c2h_x1 tt bisection: {n} of {runs} runs" for n in (4, 8)] + \
        [f"strike c2h_x1 tt bisection: {runs} of {runs} runs in {tmp_path}"]


def test_empty_pool_prints_nothing(capsys):
    assert strike.run_pool(fake_strike, [], 2) == []
    assert capsys.readouterr().err == ""
