# ==============================================================================
# test_strike_state.py  Strikes on storing cells with several outputs
# ==============================================================================

import os
from dataclasses import replace

import numpy as np
import pytest

from vorsa import facts, strike
from vorsa.cstate import CORNERS

TT = CORNERS["tt"]
RBIT = strike.target(facts.load("rbit_x1"))
C2H = strike.target(facts.load("c2h_x1"))
VDD = 3.3


def state_named(cell, name):
    return next(state for state in cell.states if state.name == name)


def setup_for(cell, netlist, corner=TT):
    ports = tuple(strike.read_netlist(netlist, cell.name).ports)
    header = strike.kit_header(corner, os.environ["PDK_ROOT"])
    return strike.Setup(cell, corner.name, corner.vdd, header, str(netlist), ports)


# ------------------------------------------------------------------------------
# Target
# ------------------------------------------------------------------------------

def test_register_bit_ties_both_reset_pins_and_drives_the_rest():
    assert RBIT.inputs == ("E", "R", "S")
    assert RBIT.tied == (("RN0", 1), ("RN1", 1))
    assert RBIT.outputs == ("Q", "QB", "I")
    assert RBIT.storage == ("qb0", "q1", "qb2", "q3", "rb0", "r1", "rb2", "r3")


def test_register_bit_outputs_come_from_the_facts():
    held = {state.name: state.outputs for state in RBIT.states}
    assert held == {"one E": (1, 0, 1), "one S": (1, 0, 1), "zero E": (0, 1, 1), "zero R": (0, 1, 1),
                    "spacer E": (0, 0, 0), "spacer S": (0, 0, 0), "spacer R": (0, 0, 0)}
    cell = facts.load("rbit_x1")
    for state in RBIT.states:
        holding = next(entry for entry in cell.holding if entry.name == state.name)
        assert state.outputs == tuple(holding.outputs[pin] for pin in cell.outputs)


def test_one_output_cell_keeps_its_form():
    assert C2H.outputs == ("Y",)
    assert C2H.tied == (("RN0", 1), ("RN1", 1))
    assert [state.output for state in C2H.states] == [0, 0, 1, 1]


def test_single_output_of_a_register_bit_state_is_refused():
    with pytest.raises(strike.StrikeError, match="has 3 outputs, not one"):
        RBIT.states[0].output


def test_register_bit_observes_every_storage_node_and_output(schematic):
    netlist = strike.read_netlist(schematic("rbit_x1"), "rbit_x1")
    nodes = strike.struck_nodes(RBIT, netlist)
    assert nodes[:11] == ["qb0", "q1", "qb2", "q3", "rb0", "r1", "rb2", "r3", "Q", "QB", "I"]
    assert not {"E", "R", "S", "RN0", "RN1", "VDD", "VSS"} & set(nodes)
    assert strike.observed(RBIT) == tuple(nodes[:11])
    assert [strike.probe(RBIT, node) for node in ("qb0", "Q", "QB", "I")] == [
        "v(xdut.qb0)", "v(q)", "v(qb)", "v(i)"]


def test_deck_loads_every_output_and_ties_both_resets(schematic):
    setup = setup_for(RBIT, schematic("rbit_x1"))
    text = strike.deck(setup, state_named(RBIT, "one E"), "one E", [("q0.txt", 1e-13)], ["v(q)"], setup.stop,
                       ("qb0", "p"))
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("CLOAD")] == [
        "CLOADQ q 0 1e-14", "CLOADQB qb 0 1e-14", "CLOADI i 0 1e-14"]
    assert "VRN0 rn0 0 3.3" in lines and "VRN1 rn1 0 3.3" in lines
    assert "XDUT e r s rn0 rn1 q qb i vdd 0 rbit_x1" in lines


def test_one_output_deck_keeps_its_load_line(schematic):
    setup = setup_for(C2H, schematic("c2h_x1"))
    text = strike.deck(setup, C2H.states[0], "01 Y0", [("q0.txt", 1e-13)], ["v(y)"], setup.stop, ("yb0", "n"))
    assert [line for line in text.splitlines() if line.startswith("CLOAD")] == ["CLOAD y 0 1e-14"]


def test_netlist_without_an_output_fails(tmp_path, schematic):
    text = schematic("rbit_x1").read_text().replace(" I VDD VSS", " VDD VSS", 1).replace(" I ", " ix ")
    path = tmp_path / "rbit_x1.spice"
    path.write_text(text)
    with pytest.raises(strike.StrikeError, match="netlist has no net I"):
        strike.struck_nodes(RBIT, strike.read_netlist(path, "rbit_x1"))


# ------------------------------------------------------------------------------
# Judging every storage node and output
# ------------------------------------------------------------------------------

TIME = np.linspace(0.0, 30e-9, 3001)


def flat(level):
    return np.full(TIME.shape, level * VDD)


def pulse(level, start, stop, to=None):
    """A trace at level that lies at the other rail (or at to) from start to stop."""
    trace = flat(level)
    trace[(TIME >= start) & (TIME < stop)] = (1 - level) * VDD if to is None else to
    return trace


def traces(**changed):
    found = {"qb0": flat(0), "q1": flat(1), "Q": flat(1), "QB": flat(0), "I": flat(1)}
    found.update(changed)
    return found


BEFORE = {"qb0": 0, "q1": 1, "Q": 1, "QB": 0, "I": 1}
OUTPUTS = ("Q", "QB", "I")


def judge(found):
    return strike.judge(TIME, found, BEFORE, OUTPUTS, VDD, strike.STRIKE_AT, strike.TAU_FALL)


def test_point_where_everything_returns_survives():
    outcome = judge(traces(qb0=pulse(0, 5e-9, 5.5e-9)))
    assert outcome.survived and outcome.settled and outcome.changed == ()
    assert outcome.read_at == pytest.approx(8e-9)


@pytest.mark.parametrize("node", ["Q", "QB", "I"])
def test_output_that_does_not_return_fails_the_point(node):
    outcome = judge(traces(**{node: pulse(BEFORE[node], 5.2e-9, 31e-9)}))
    assert outcome.settled and not outcome.survived
    assert outcome.changed == (node,)


@pytest.mark.parametrize("node", ["qb0", "q1"])
def test_storage_node_that_does_not_return_fails_the_point(node):
    outcome = judge(traces(**{node: pulse(BEFORE[node], 5.2e-9, 31e-9)}))
    assert outcome.settled and not outcome.survived
    assert outcome.changed == (node,)


def test_outputs_and_storage_that_flip_together_are_all_named():
    outcome = judge(traces(qb0=pulse(0, 5.2e-9, 31e-9), Q=pulse(1, 5.4e-9, 31e-9), I=pulse(1, 5.4e-9, 31e-9)))
    assert outcome.changed == ("qb0", "Q", "I")


# 10 % of VDD from a rail is held, a millivolt further is not
@pytest.mark.parametrize("offset, settled", [(0.33, True), (0.331, False)])
def test_output_at_and_past_the_band_after_the_strike(offset, settled):
    outcome = judge(traces(QB=pulse(0, 5.2e-9, 31e-9, to=offset)))
    assert outcome.settled is settled
    assert outcome.survived is settled


@pytest.mark.parametrize("first, second", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_pulse_is_the_longest_over_the_outputs_in_both_orders(first, second):
    found = traces(Q=pulse(1, 5.5e-9, 5.5e-9 + first), I=pulse(1, 5.5e-9, 5.5e-9 + second))
    outcome = judge(found)
    assert outcome.survived
    assert outcome.pulse == pytest.approx(2e-9, abs=20e-12)


def test_output_missing_from_the_traces_fails():
    found = traces()
    del found["I"]
    with pytest.raises(strike.SimulationError, match="not all among the traces"):
        judge(found)


def test_single_output_given_by_name_is_judged_as_one():
    outcome = strike.judge(TIME, traces(Q=pulse(1, 5.5e-9, 6.5e-9)), BEFORE, "Q", VDD, strike.STRIKE_AT,
                           strike.TAU_FALL)
    assert outcome.survived and outcome.pulse == pytest.approx(1e-9, abs=20e-12)


# ------------------------------------------------------------------------------
# Reference runs of the register bit
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def one_reference(tmp_path_factory, schematic):
    setup = setup_for(RBIT, schematic("rbit_x1"))
    state = state_named(RBIT, "one E")
    folder = tmp_path_factory.mktemp("rbit") / "one_e_reference"
    return setup, strike.reference_job((setup, state, list(strike.observed(RBIT)), folder))


def test_reference_holds_every_output_of_the_facts(one_reference):
    _, reference = one_reference
    assert {pin: reference.before[pin] for pin in OUTPUTS} == {"Q": 1, "QB": 0, "I": 1}
    assert [reference.before[node] for node in RBIT.storage] == [0, 1, 0, 1, 1, 0, 1, 0]


@pytest.mark.parametrize("outputs, message", [
    ((1, 0, 0), "I holds 1, not 0"),
    ((0, 1, 1), "Q holds 1, not 0, QB holds 0, not 1"),
])
def test_reference_with_a_wrong_output_fails(tmp_path, schematic, outputs, message):
    setup = setup_for(RBIT, schematic("rbit_x1"))
    state = replace(state_named(RBIT, "one E"), outputs=outputs)
    with pytest.raises(strike.SimulationError, match=message):
        strike.reference_job((setup, state, list(strike.observed(RBIT)), tmp_path / "reference"))


def test_reference_with_too_few_output_levels_fails(tmp_path, schematic):
    setup = setup_for(RBIT, schematic("rbit_x1"))
    state = replace(state_named(RBIT, "one E"), outputs=(1, 0))
    with pytest.raises(strike.SimulationError, match="2 output levels for the 3 outputs Q QB I"):
        strike.reference_job((setup, state, list(strike.observed(RBIT)), tmp_path / "reference"))


def test_strike_on_a_register_bit_node_reads_every_output(tmp_path, one_reference):
    setup, reference = one_reference
    [point] = strike.strike_job((setup, reference, "qb0", "p", (50e-15,), tmp_path / "qb0"))
    assert point.settled and point.survived
    probes = [strike.probe(RBIT, node) for node in strike.observed(RBIT)]
    time, found = strike.read_traces(tmp_path / "qb0" / "q0.txt", probes, setup.stop)
    for pin in OUTPUTS:
        trace = found[strike.probe(RBIT, pin)]
        assert strike.held(time, trace, point.read_at - strike.SETTLE, point.read_at, TT.vdd) == reference.before[pin]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_prints_the_figures_of_a_register_bit(tmp_path, monkeypatch, capsys, schematic):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    environment = {"SIGNOFF_NETLIST": str(schematic("rbit_x1")), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)

    # two held points and one upset, with a 300 ps pulse on an output
    def study(setup, netlist, nodes, charges, folder, processes, bisection=True):
        result = strike.Result(setup, charges, [])
        result.points = [strike.Point("rbit_x1", "tt", "one E", "qb0", "p", charges[0], True, True, 8e-9, 3e-10),
                         strike.Point("rbit_x1", "tt", "one E", "qb0", "p", charges[1], True, True, 8e-9, 0.0),
                         strike.Point("rbit_x1", "tt", "one E", "q1", "n", charges[1], False, True, 8e-9, 0.0,
                                      ("q1", "Q"))]
        return result

    monkeypatch.setattr(strike, "study", study)
    assert strike.main(["rbit_x1", "--bench"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "strike rbit_x1 tt: 3.3 V, 25 C, 49 nodes, 7 holding states"
    assert lines[-5:] == ["survival_pct = 66.67", "upset_points = 1", "sensitive_points = 3", "unsettled_points = 0",
                          "longest_pulse_ps = 300.0"]
    assert "(q1 Q)" in lines[1]
