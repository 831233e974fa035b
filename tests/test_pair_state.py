# ==============================================================================
# test_pair_state.py  Pair marks by holding state, followers and their spacing
# ==============================================================================

import math
import os
from pathlib import Path

import pytest

from test_spacing import PAIR, write_pair
from vorsa import facts, pair, rules, spacing, strike
from vorsa.build import RULES
from vorsa.cstate import CORNERS
from vorsa.layout import Template
from vorsa.spacing import SpacingError

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
RBIT  = strike.target(facts.load("rbit_x1"))
TT    = CORNERS["tt"]


def load(name):
    return rules.load(CASES / "rules" / f"{name}.toml")


def reference(name, **levels):
    return strike.Reference(strike.State(name, (), (), (0,)), levels, {})


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

def test_marks_by_state_and_both_load():
    table = load("pair_per_state")
    marks = table.node_pairs["rbit_x1"].value
    assert [rules.relations(mark[2]) for mark in marks] == [
        ("same",), ("same", "opposite"), ("same", "opposite")]
    assert [rules.relation_text(mark[2]) for mark in marks] == ["same", "both", "both"]
    assert table.node_followers["rbit_x1"].value == [["qb0", "p", "b0"], ["rb0", "n", "h0"]]


def test_table_of_one_relation_reads_as_that_relation():
    assert rules.relations({"one E": "opposite", "zero E": "opposite"}) == ("opposite",)
    assert rules.relation_text({"one E": "opposite"}) == "opposite"


def test_project_table_has_no_followers_of_c2h():
    # review case P9 leaves c2h_x1 without them, so its bench stays as documented
    assert "c2h_x1" not in rules.load(RULES).node_followers


@pytest.mark.parametrize("name, message", [
    ("pair_state_empty", "marked by a table of no holding state"),
    ("pair_state_relation", "relation spacer E = 'alike' is not same or opposite"),
    ("pair_mark_number", "relation 2 is not same or opposite, both, or a table"),
    ("followers_kind", r"\['qb0', 'x', 'b0'\] is not a storage node, n or p, and another net"),
    ("followers_short", r"\['qb0', 'p'\] is not a storage node, n or p, and another net"),
    ("followers_self", r"\['qb0', 'p', 'qb0'\] is not a storage node, n or p, and another net"),
    ("followers_twice", "lists a follower twice"),
    ("followers_empty", "is not a list of"),
    ("followers_no_reason", "no written reason"),
])
def test_broken_marks_and_followers_fail(name, message):
    with pytest.raises(rules.RuleError, match=message):
        load(name)


# ------------------------------------------------------------------------------
# Marks held to the node levels
# ------------------------------------------------------------------------------

# qb0 and rb0 are opposite while a code word is held and the same while the spacer is
STATES = [reference("one E", qb0=0.0, rb0=3.3), reference("spacer E", qb0=3.3, rb0=3.2)]
BY_STATE = {"one E": "opposite", "spacer E": "same"}


@pytest.mark.parametrize("order", [1, -1])
def test_marks_by_state_hold_in_both_orders(order):
    mark = dict(list(BY_STATE.items())[::order])
    pair.check_marks(STATES[::order], [["qb0", "rb0", mark]], 3.3, "rbit_x1")
    pair.check_marks(STATES[::-order], [["rb0", "qb0", mark]], 3.3, "rbit_x1")


@pytest.mark.parametrize("order", [1, -1])
def test_both_holds_where_each_relation_is_found(order):
    pair.check_marks(STATES[::order], [["qb0", "rb0", "both"]], 3.3, "rbit_x1")


@pytest.mark.parametrize("mark, message", [
    ({"one E": "opposite", "spacer E": "opposite"}, "marks qb0, rb0 as opposite in spacer E, but they hold same "
                                                    "values in spacer E"),
    ({"one E": "same", "spacer E": "same"}, "marks qb0, rb0 as same in one E, but they hold opposite values in one E"),
    ("same", "marks qb0, rb0 as same, but they hold opposite values in one E"),
    ("opposite", "marks qb0, rb0 as opposite, but they hold same values in spacer E"),
])
def test_mark_that_disagrees_with_one_holding_state_fails(mark, message):
    with pytest.raises(strike.StrikeError, match=message):
        pair.check_marks(STATES, [["qb0", "rb0", mark]], 3.3, "rbit_x1")


# just past VDD/2 on either side of rb0 in the spacer
@pytest.mark.parametrize("level, passes", [(1.651, True), (1.650, False)])
def test_mark_by_state_at_half_supply(level, passes):
    found = [STATES[0], reference("spacer E", qb0=3.3, rb0=level)]
    if passes:
        pair.check_marks(found, [["qb0", "rb0", BY_STATE]], 3.3, "rbit_x1")
    else:
        with pytest.raises(strike.StrikeError, match="as same in spacer E, but they hold opposite"):
            pair.check_marks(found, [["qb0", "rb0", BY_STATE]], 3.3, "rbit_x1")


@pytest.mark.parametrize("levels, relation", [((0.0, 3.3, 3.3, 0.0), "opposite"), ((3.3, 3.3, 0.0, 0.1), "same")])
def test_both_where_one_relation_is_held_everywhere_fails(levels, relation):
    found = [reference("one E", qb0=levels[0], rb0=levels[1]), reference("zero E", qb0=levels[2], rb0=levels[3])]
    with pytest.raises(strike.StrikeError, match=f"as both, but they hold {relation} values in every holding state"):
        pair.check_marks(found, [["qb0", "rb0", "both"]], 3.3, "rbit_x1")


@pytest.mark.parametrize("mark, message", [
    ({"one E": "opposite"}, r"unknown: none; not marked: spacer E"),
    ({"one E": "opposite", "spacer E": "same", "spacer Z": "same"}, r"unknown: spacer Z; not marked: none"),
])
def test_table_that_does_not_name_every_state_fails(mark, message):
    with pytest.raises(strike.StrikeError, match=message):
        pair.check_marks(STATES, [["qb0", "rb0", mark]], 3.3, "rbit_x1")


def test_mark_of_a_net_that_is_not_stored_fails():
    with pytest.raises(strike.StrikeError, match="node_pairs names k0, which is not a storage node"):
        pair.check_marks(STATES, [["qb0", "k0", "same"]], 3.3, "rbit_x1", storage=("qb0", "rb0"))


def test_marks_without_a_holding_state_fail():
    with pytest.raises(strike.StrikeError, match="no holding state to hold the node_pairs marks to"):
        pair.check_marks([], [["qb0", "rb0", "both"]], 3.3, "rbit_x1")
    pair.check_marks([], [], 3.3, "rbit_x1")


# ------------------------------------------------------------------------------
# Nets that follow a storage node
# ------------------------------------------------------------------------------

# s is held low and reaches a through a PMOS whose gate is low, a reaches b through an NMOS
# whose gate is high, and c lies behind an NMOS that is off while g0 is low
DEVICES = [("s", "g0", "a", "p"), ("a", "g1", "b", "n"), ("s", "g0", "c", "n"), ("b", "g1", "VSS", "n"),
           ("a", "g1", "t", "n")]
JUNCTIONS = {"s": {"n", "p"}, "a": {"p", "n"}, "b": {"n"}, "c": {"n"}, "t": {"n"}}
LEVELS = {"s": 0.1, "a": 0.2, "b": 0.0, "c": 0.1, "t": 0.0, "g0": 0.0, "g1": 3.3, "VSS": 0.0, "VDD": 3.3}


def small_netlist():
    nets = ["g0", "g1", "VDD", "VSS", "s", "a", "b", "c", "t"]
    return strike.Netlist("small.spice", "small", ["g0", "g1", "VDD", "VSS"], JUNCTIONS, nets, DEVICES)


def test_followers_pass_conducting_devices_on_the_node_side():
    assert pair.followers(small_netlist(), LEVELS, "s", 3.3, {"VSS", "VDD", "t"}) == ["a", "b"]


@pytest.mark.parametrize("changed, found", [
    ({"a": 1.649}, ["a", "b"]),
    ({"a": 1.651}, []),
    ({"g0": 1.651}, ["c"]),
    ({"g1": 1.650}, ["a"]),
])
def test_followers_at_and_past_half_supply(changed, found):
    assert pair.followers(small_netlist(), {**LEVELS, **changed}, "s", 3.3, {"VSS", "VDD", "t"}) == found


def test_followers_stop_at_stops():
    assert pair.followers(small_netlist(), LEVELS, "s", 3.3, {"VSS", "VDD", "t", "a"}) == []


def test_followers_that_collect_have_the_junction_of_the_level():
    cell = strike.StrikeTarget("small", ("g0", "g1"), storage=("s",), outputs=(),
                               states=(strike.State("held", (0, 1), (0, 1), ()),))
    setup = strike.Setup(cell, "tt", 3.3, (), "unused", ())
    found = strike.Reference(cell.states[0], {net: LEVELS[net] for net in ("s", "a", "b", "c", "t")}, {})
    netlist = small_netlist()
    netlist.ports = ["g0", "g1", "VDD", "VSS"]
    assert pair.collecting_followers(setup, netlist, found) == [("s", "p", "a")]


def test_level_missing_from_a_reference_fails():
    cell = strike.StrikeTarget("small", ("g0", "g1"), storage=("s",), outputs=(),
                               states=(strike.State("held", (0, 1), (0, 1), ()),))
    setup = strike.Setup(cell, "tt", 3.3, (), "unused", ())
    found = strike.Reference(cell.states[0], {"s": 0.1, "a": 0.2}, {})
    with pytest.raises(strike.StrikeError, match="held: no level of b, c, t"):
        pair.bench_levels(setup, found, small_netlist())


FOUND = {"one E": [("qb0", "p", "b0")], "one S": [], "zero E": [("qb0", "n", "k0"), ("qb0", "p", "b0")]}


def test_followers_by_state_keep_their_order():
    assert pair.follower_states(FOUND) == {("qb0", "p", "b0"): ["one E", "zero E"], ("qb0", "n", "k0"): ["zero E"]}


def test_every_follower_found_must_be_listed():
    pair.check_followers(FOUND, [["qb0", "n", "k0"], ["qb0", "p", "b0"], ["rb0", "n", "h0"]], "rbit_x1")
    with pytest.raises(strike.StrikeError, match=r"node_followers lacks qb0 n k0 \(zero E\)$"):
        pair.check_followers(FOUND, [["qb0", "p", "b0"]], "rbit_x1")
    with pytest.raises(strike.StrikeError, match=r"lacks qb0 p b0 \(one E, zero E\); qb0 n k0 \(zero E\)"):
        pair.check_followers(FOUND, [], "rbit_x1")


def test_follower_lends_its_junction_to_a_node_without_one():
    netlist = small_netlist()
    netlist.junctions = {**JUNCTIONS, "s": {"n"}}
    setup = strike.Setup(RBIT, "tt", 3.3, (), "unused", ())
    found = reference("held", s=0.1, b=0.0)
    assert pair.strikes_of(found, ("s", "b"), setup, netlist) == (None, "s")
    assert pair.strikes_of(found, ("s", "b"), setup, netlist, [("s", "p", "a")]) == (None, "b")
    assert pair.strikes_of(found, ("s", "b"), setup, netlist, [("s", "p", "a"), ("b", "p", "x")]) == (
        (("s", "p"), ("b", "p")), None)


def test_summary_names_followers_and_whether_they_are_listed():
    setup = strike.Setup(RBIT, "tt", 3.3, (), "none", ())
    result = pair.PairResult(setup, strike.grid(*strike.Q_RANGE), [], followers=FOUND,
                             declared=[["qb0", "p", "b0"]])
    lines = pair.summary_lines(result)
    assert lines[2:4] == ["follower b0 of qb0 (PMOS) in one E, zero E",
                          "follower k0 of qb0 (NMOS) in zero E, not in node_followers, so not spaced"]


# ------------------------------------------------------------------------------
# The register bit on its schematic
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rbit_references(tmp_path_factory, schematic):
    path = schematic("rbit_x1")
    netlist = strike.read_netlist(path, "rbit_x1")
    setup = strike.Setup(RBIT, "tt", TT.vdd, strike.kit_header(TT, os.environ["PDK_ROOT"]), str(path),
                         tuple(netlist.ports))
    folder = tmp_path_factory.mktemp("rbit_references")
    probed = strike.struck_nodes(RBIT, netlist)
    jobs = [(setup, state, probed, str(folder / state.key)) for state in RBIT.states]
    return setup, netlist, strike.run_stage("pair", "reference", strike.reference_job, jobs, 2, [1] * len(jobs))


def test_register_bit_marks_by_stored_code(rbit_references):
    setup, _, found = rbit_references
    code = {"one": "opposite", "zero": "opposite", "spacer": "same"}
    by_state = {state.name: code[state.name.split()[0]] for state in RBIT.states}
    marks = [["qb0", "rb0", by_state], ["q1", "r1", "both"], ["qb0", "qb2", "same"], ["qb0", "q1", "opposite"]]
    pair.check_marks(found, marks, setup.vdd, "rbit_x1", RBIT.storage)
    with pytest.raises(strike.StrikeError, match="marks qb0, rb0 as opposite, but they hold same values in spacer E"):
        pair.check_marks(found, [["qb0", "rb0", "opposite"]], setup.vdd, "rbit_x1", RBIT.storage)


def test_register_bit_followers_move_with_the_inputs(rbit_references):
    setup, netlist, found = rbit_references
    by_state = {entry.state.name: pair.collecting_followers(setup, netlist, entry) for entry in found}

    # S low opens the PMOS from qb0 to b0, whose other paths E and rb0 hold shut while one is held
    assert ("qb0", "p", "b0") in by_state["one E"]
    assert ("qb0", "p", "b0") not in by_state["one S"]
    for entries in by_state.values():
        assert all(node in RBIT.storage and kind in netlist.junctions[net] for node, kind, net in entries)


def test_study_holds_marks_to_states_that_were_not_asked(monkeypatch, tmp_path, rbit_references):
    setup, netlist, found = rbit_references
    by_name = {entry.state.name: entry for entry in found}
    monkeypatch.setattr(strike, "reference_job", lambda job: by_name[job[1].name])
    monkeypatch.setattr(pair, "double_job", lambda job: [])
    asked = [state for state in RBIT.states if state.name == "spacer E"]
    with pytest.raises(strike.StrikeError, match="as same, but they hold opposite values in one E"):
        pair.study(setup, netlist, [("qb0", "rb0")], asked, (1e-13,), tmp_path, 1, searches=False,
                   marks=[["qb0", "rb0", "same"]])
    result = pair.study(setup, netlist, [("qb0", "rb0")], asked, (1e-13,), tmp_path, 1, searches=False,
                        marks=[["qb0", "rb0", "both"]])
    assert set(result.followers) == {state.name for state in RBIT.states}
    assert result.runs == len(RBIT.states) + 1


def test_study_fails_on_a_follower_that_is_not_listed(monkeypatch, tmp_path, rbit_references):
    setup, netlist, found = rbit_references
    by_name = {entry.state.name: entry for entry in found}
    monkeypatch.setattr(strike, "reference_job", lambda job: by_name[job[1].name])
    with pytest.raises(strike.StrikeError, match="node_followers lacks qb0 p b0"):
        pair.study(setup, netlist, [("qb0", "rb0")], RBIT.states[:1], (1e-13,), tmp_path, 1, searches=False,
                   declared=[])


# ------------------------------------------------------------------------------
# Spacing over the junctions that collect in any holding state
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mark, kinds", [
    ("same", {("n", "n"), ("p", "p")}),
    ("opposite", {("n", "p"), ("p", "n")}),
    ("both", {("n", "n"), ("p", "p"), ("n", "p"), ("p", "n")}),
    ({"one E": "opposite", "spacer E": "same"}, {("n", "n"), ("p", "p"), ("n", "p"), ("p", "n")}),
    ({"spacer E": "same", "one E": "opposite"}, {("n", "n"), ("p", "p"), ("n", "p"), ("p", "n")}),
    ({"one E": "opposite", "zero E": "opposite"}, {("n", "p"), ("p", "n")}),
])
def test_junction_kinds_of_each_mark(mark, kinds):
    assert set(spacing.kinds_of(mark)) == kinds


@pytest.mark.parametrize("mark, message", [
    ({}, "must give each holding state same or opposite"),
    ({"one E": "alike"}, "must give each holding state same or opposite"),
    ("across", "is not same or opposite, both, or a table"),
    (2, "is not same or opposite, both, or a table"),
])
def test_garbled_mark_is_not_measured(tmp_path, mark, message):
    measured = spacing.measure(write_pair(tmp_path, gap=0.6, rise=1.8), PAIR, "pair")
    with pytest.raises(SpacingError, match=message):
        measured.spacing("a", "b", mark)


# same-value drains lie 1.0 um apart and opposite ones hypot(0.6, 1.0) um (test_spacing.py)
@pytest.mark.parametrize("mark, expected", [
    ({"held": "opposite", "cleared": "same"}, 1.0),
    ({"cleared": "same", "held": "opposite"}, 1.0),
    ({"held": "opposite"}, math.hypot(0.6, 1.0)),
    ({"held": "same"}, 1.0),
    ("both", 1.0),
])
def test_spacing_with_a_relation_that_differs_between_states(tmp_path, mark, expected):
    measured = spacing.measure(write_pair(tmp_path, gap=0.6, rise=1.8), PAIR, "pair")
    assert measured.spacing("a", "b", mark) == pytest.approx(expected, abs=1e-9)
    assert measured.spacing("b", "a", mark) == pytest.approx(expected, abs=1e-9)


def test_bench_prints_a_pair_marked_by_state(tmp_path, capsys):
    gds = write_pair(tmp_path, gap=2.5)
    argv = ["pair", "--bench", "--gds", str(gds), "--cdl", str(PAIR), "--rules",
            str(CASES / "spacing" / "rules_per_state.toml"), "--netlist", str(CASES / "spacing" / "pair.spice")]
    assert spacing.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[3] for line in lines[1:3]] == ["both", "opposite"]
    assert lines[-1] == "spacing_margin_um = 0.500"


# ------------------------------------------------------------------------------
# Followers in the spacing, on the drawn c2_x1
# ------------------------------------------------------------------------------

C2_CDL = ROOT / "cells" / "c2_x1" / "c2_x1.cdl"


@pytest.fixture(scope="module")
def c2_gds(tmp_path_factory):
    gds = tmp_path_factory.mktemp("c2") / "c2_x1.gds"
    facts.draw("c2_x1", Template(rules.load(RULES))).write(gds)
    return gds


# The NMOS drain of Y and the PMOS drain of yb lie 2.934 um apart. The PMOS drain of p1
# (5.555 to 5.905 um) lies 0.55 um left of and 2.72 um above the NMOS drain of yb (from 6.455 um).
@pytest.mark.parametrize("followers, expected", [
    ([], math.hypot(1.1, 2.72)),
    ([["Y", "p", "p1"]], math.hypot(0.55, 2.72)),
    ([["Y", "n", "p1"]], math.hypot(1.1, 2.72)),
    ([["yb", "p", "p1"]], math.hypot(1.1, 2.72)),
])
def test_follower_joins_the_junctions_of_its_node(c2_gds, followers, expected):
    measured = spacing.measure(c2_gds, C2_CDL, "c2_x1")
    assert measured.spacing("Y", "yb", "opposite", followers) == pytest.approx(expected, abs=1e-9)
    assert measured.spacing("yb", "Y", "opposite", followers) == pytest.approx(expected, abs=1e-9)


def test_follower_without_a_matched_net_fails(c2_gds):
    measured = spacing.measure(c2_gds, C2_CDL, "c2_x1")
    with pytest.raises(SpacingError, match="schematic net p9 has no matched layout net"):
        measured.spacing("Y", "yb", "opposite", [["Y", "p", "p9"]])


def test_bench_checks_the_areas_of_followers(c2_gds, capsys):
    argv = ["c2_x1", "--bench", "--gds", str(c2_gds), "--cdl", str(C2_CDL), "--rules",
            str(CASES / "spacing" / "rules_c2_followers.toml"), "--netlist", str(CASES / "strike" / "c2_x1.spice")]
    assert spacing.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("junction areas of 3 nets equal those of ")
    assert lines[-1] == "spacing_margin_um = 0.275"
