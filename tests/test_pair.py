# ==============================================================================
# test_pair.py  Double strikes: pairs, searches, distance and inputs
# ==============================================================================

import csv
import math
import os
from pathlib import Path

import pytest

from vorsa import cli, facts, pair, strike
from vorsa.cstate import CORNERS

CASES = Path(__file__).parent / "cases"
C2H = strike.target(facts.load("c2h_x1"))
CAPNODES = strike.StrikeTarget("capnodes", ("A",), storage=("n1", "n2"), states=(strike.State("0", (0,), (0,), (0,)),))


# ------------------------------------------------------------------------------
# Pairs and states
# ------------------------------------------------------------------------------

def test_every_pair_of_the_four_storage_nodes():
    assert pair.pairs_of(C2H) == [("yb0", "y1"), ("yb0", "yb2"), ("yb0", "y3"),
                                  ("y1", "yb2"), ("y1", "y3"), ("yb2", "y3")]


def test_named_pairs_in_either_order():
    assert pair.pairs_of(C2H, "y1,yb0;y3,yb2") == [("y1", "yb0"), ("y3", "yb2")]


@pytest.mark.parametrize("text, message", [
    ("yb0,Y", "not a pair of the storage nodes"),
    ("yb0,yb0", "not two storage nodes"),
    ("yb0", "not two storage nodes"),
    ("yb0,y1,y3", "not two storage nodes"),
])
def test_unknown_or_garbled_pair_fails(text, message):
    with pytest.raises(strike.StrikeError, match=message):
        pair.pairs_of(C2H, text)


def test_cell_with_one_storage_node_has_no_pair():
    c2 = strike.target(facts.load("c2_x1"))
    if len(c2.storage) > 1:
        pytest.fail("c2_x1 now has more than one storage node; choose another cell")
    with pytest.raises(strike.StrikeError, match="fewer than two storage nodes"):
        pair.pairs_of(c2)


def test_unknown_state_fails():
    assert [state.name for state in pair.states_of(C2H, "10 Y1")] == ["10 Y1"]
    with pytest.raises(strike.StrikeError, match="unknown holding states 11 Y1"):
        pair.states_of(C2H, "10 Y1,11 Y1")


# ------------------------------------------------------------------------------
# Share search and critical distance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [0.0011, 0.05, 0.12, 0.5, 0.99])
def test_share_bracket_holds_the_threshold(threshold):
    asked = []

    def upsets(share):
        asked.append(share)
        return share >= threshold

    low, high = pair.share_bracket(upsets)
    assert low < threshold <= high
    assert math.log(high / low) <= math.log(1 / pair.SHARE_LEAST) / 2 ** pair.SHARE_STEPS * (1 + 1e-9)
    assert len(asked) == pair.SHARE_STEPS + 1


def test_share_bracket_just_past_the_least_share():
    # a cell that upsets at the least share has no lower bound in the range
    assert pair.share_bracket(lambda share: share >= pair.SHARE_LEAST) == (0.0, pair.SHARE_LEAST)
    low, high = pair.share_bracket(lambda share: share >= pair.SHARE_LEAST * 1.01)
    assert low == pytest.approx(pair.SHARE_LEAST) and low < pair.SHARE_LEAST * 1.01 <= high


@pytest.mark.parametrize("share, scale, distance", [
    (math.exp(-2), 1.0, 2.0),
    (math.exp(-2), 0.5, 1.0),
    (1.0, 1.0, 0.0),
    (0.1, 1.0, math.log(10)),
])
def test_critical_distance_by_hand(share, scale, distance):
    assert pair.critical_distance(share, scale) == pytest.approx(distance)


def test_critical_distance_of_no_share_is_unbounded():
    assert pair.critical_distance(0.0) == math.inf


@pytest.mark.parametrize("share", [-0.01, 1.01])
def test_share_outside_zero_to_one_fails(share):
    with pytest.raises(ValueError, match="outside 0 to 1"):
        pair.critical_distance(share)


def test_distance_range_puts_the_higher_share_nearer():
    near, far = pair.distance_range((0.1, 0.2))
    assert near == pytest.approx(math.log(5)) and far == pytest.approx(math.log(10))


# ------------------------------------------------------------------------------
# Least over states and orders
# ------------------------------------------------------------------------------

def result_with(equal=None, shares=None):
    setup = strike.Setup(C2H, "tt", 3.3, (), "none", ())
    result = pair.PairResult(setup, strike.grid(*strike.Q_RANGE), [("yb0", "y1")])
    result.equal = equal or {}
    result.shares = shares or {}
    return result


@pytest.mark.parametrize("first, second", [((90e-15, 95e-15), (120e-15, 130e-15)),
                                           ((120e-15, 130e-15), (90e-15, 95e-15))])
def test_least_equal_charge_in_both_orders(first, second):
    result = result_with(equal={("01 Y0", ("yb0", "y1")): first, ("10 Y1", ("yb0", "y1")): second,
                                ("01 Y1", ("yb0", "y1")): None})
    (bracket, state) = pair.least_equal(result, ("yb0", "y1"))
    assert bracket == (90e-15, 95e-15)
    assert state == ("01 Y0" if first[0] < second[0] else "10 Y1")


def test_pair_that_holds_everywhere_is_above_range():
    result = result_with(equal={("01 Y0", ("yb0", "y1")): None, ("10 Y1", ("yb0", "y1")): None})
    assert pair.least_equal(result, ("yb0", "y1")) == "above"
    assert pair.least_share(result, ("yb0", "y1")) is None
    assert pair.least_equal(result, ("yb2", "y3")) is None


@pytest.mark.parametrize("order", [0, 1])
def test_least_share_in_both_orders(order):
    entries = [(("10 Y1", ("yb0", "y1")), (0.11, 0.13)), (("10 Y1", ("y1", "yb0")), (0.30, 0.33))]
    if order:
        entries.reverse()
    result = result_with(shares=dict(entries))
    bracket, state, struck_node = pair.least_share(result, ("y1", "yb0"))
    assert bracket == (0.11, 0.13) and struck_node == "yb0"


# ------------------------------------------------------------------------------
# Relation marks of the rule table
# ------------------------------------------------------------------------------

def reference(name, **levels):
    return strike.Reference(strike.State(name, (), (), (0,)), levels, {})


MARKS = [["yb0", "yb2", "same"], ["yb0", "y1", "opposite"]]


def test_marks_that_hold_in_every_state_pass():
    found = [reference("Y0", yb0=3.3, yb2=3.2, y1=0.1), reference("Y1", yb0=0.0, yb2=0.2, y1=3.3)]
    pair.check_marks(found, MARKS, 3.3, "c2h_x1")


@pytest.mark.parametrize("levels, message", [
    ({"yb0": 3.3, "yb2": 0.0, "y1": 0.0}, "marks yb0, yb2 as same, but they hold opposite values in Y1"),
    ({"yb0": 3.3, "yb2": 3.3, "y1": 3.3}, "marks yb0, y1 as opposite, but they hold same values in Y1"),
    # just past VDD/2 on either side
    ({"yb0": 1.651, "yb2": 1.649, "y1": 0.0}, "marks yb0, yb2 as same, but they hold opposite values in Y1"),
])
def test_wrong_mark_fails(levels, message):
    found = [reference("Y0", yb0=3.3, yb2=3.3, y1=0.0), reference("Y1", **levels)]
    with pytest.raises(strike.StrikeError, match=message):
        pair.check_marks(found, MARKS, 3.3, "c2h_x1")


def test_marks_of_the_rule_table_hold_in_every_state_of_c2h(tmp_path, schematic):
    table = pair.rules.load(pair.RULES)
    netlist = strike.read_netlist(schematic("c2h_x1"), "c2h_x1")
    for corner in (CORNERS["tt"], CORNERS["ss"]):
        setup = strike.Setup(C2H, corner.name, corner.vdd, strike.kit_header(corner, os.environ["PDK_ROOT"]),
                             netlist.path, tuple(netlist.ports))
        found = [strike.reference_job((setup, state, list(strike.observed(C2H)), tmp_path / f"{corner.name}_{state.key}"))
                 for state in C2H.states]
        pair.check_marks(found, table.node_pairs["c2h_x1"].value, corner.vdd, "c2h_x1")


def double_point(nodes, survived):
    return pair.DoublePoint("c2h_x1", "tt", "01 Y1", nodes, ("p", "n"), (1e-13, 1e-13), survived, True, 8e-9)


@pytest.mark.parametrize("nodes", [("yb0", "y3"), ("y3", "yb0")])
def test_pair_that_flips_but_is_not_marked_is_named(nodes):
    points = [double_point(("yb0", "y1"), False), double_point(nodes, False), double_point(("y1", "y3"), True)]
    assert pair.unmarked(points, MARKS) == {nodes}
    assert pair.unmarked(points[:1] + points[2:], MARKS) == set()


def test_points_file_keeps_every_search_step(tmp_path):
    result = result_with()
    step = pair.DoublePoint("c2h_x1", "tt", "01 Y1", ("yb0", "y1"), ("p", "n"), (2e-13, 1.862e-14), False, False,
                            2.8e-8, (), "share")
    result.points = [double_point(("yb0", "y1"), True)]
    result.steps = [step]
    pair.write_points(result, tmp_path / "points.csv")
    with open(tmp_path / "points.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["search"], row["result"], row["second_fC"]) for row in rows] == [
        ("grid", "holds", "100.000"), ("share", "unsettled", "18.620")]
    assert "1 of 2 points unsettled" in pair.summary_lines(result)[-1]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_two_strikes_move_two_nodes_by_charge_over_capacitance(tmp_path):
    # 50 fC into 100 fF up and 20 fC out of 50 fF down
    setup = strike.Setup(CAPNODES, "tt", 3.3, (), str(CASES / "pair" / "capacitors.spice"), ("A", "Y", "VDD", "VSS"))
    strikes = (("n1", "p"), ("n2", "n"))
    text = strike.deck(setup, CAPNODES.states[0], "capacitors", [("q0.txt", (50e-15, 20e-15))],
                       ["v(xdut.n1)", "v(xdut.n2)"], setup.stop, *strikes)
    strike.spice.run(tmp_path, text)
    time, traces = strike.read_traces(tmp_path / "q0.txt", ["v(xdut.n1)", "v(xdut.n2)"], setup.stop)
    assert traces["v(xdut.n1)"][-1] == pytest.approx(0.5, rel=0.01)
    assert traces["v(xdut.n2)"][-1] == pytest.approx(-0.4, rel=0.01)


def test_charges_must_match_the_strikes():
    setup = strike.Setup(CAPNODES, "tt", 3.3, (), "none", ("A", "Y", "VDD", "VSS"))
    with pytest.raises(strike.StrikeError, match="1 charges for 2 strikes"):
        strike.deck(setup, CAPNODES.states[0], "capacitors", [("q0.txt", 50e-15)], [], setup.stop,
                    ("n1", "p"), ("n2", "n"))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_equal_charges_on_one_pair(tmp_path, capsys, schematic):
    status = pair.main(["c2h_x1", "--pair", "yb0,y1", "--state", "10 Y1", "--corner", "tt", "--charges", "20f,200f",
                        "--jobs", "2", "--netlist", str(schematic("c2h_x1")), "--out", str(tmp_path)])
    assert status == 0
    with open(tmp_path / "c2h_x1_tt.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["first_fC"], row["second_fC"], row["junctions"]) for row in rows] == [
        ("20.000", "20.000", "pn"), ("200.000", "200.000", "pn")]
    assert [row["result"] for row in rows] == ["holds", "upset"]


@pytest.mark.parametrize("argument", ["0", "-1", "one"])
def test_lambda_not_above_zero_ends_in_one_line(argument, one_line):
    with pytest.raises(SystemExit) as stop:
        cli.main(["pair", "c2h_x1", "--lambda", argument])
    assert stop.value.code == 2
    assert one_line("vorsa pair: argument --lambda: ")


def test_cell_without_pairs_is_refused(one_line):
    with pytest.raises(SystemExit) as stop:
        cli.main(["pair", "inv_x1"])
    assert stop.value.code == 2
    assert one_line("vorsa pair: argument cell: ")


def test_missing_netlist_ends_in_one_line(tmp_path, capsys):
    status = cli.main(["pair", "c2h_x1", "--corner", "tt", "--netlist", str(tmp_path / "none.spice"),
                       "--out", str(tmp_path)])
    assert status == 1
    assert "none.spice" in capsys.readouterr().err
