# ==============================================================================
# test_pair_cases.py  Review cases of the pair study and spacing bench
# ==============================================================================

import math
from pathlib import Path

import klayout.db as db
import pytest

from test_spacing import PAIR, write_pair
from vorsa import facts, pair, rules, spacing, strike
from vorsa.build import RULES
from vorsa.layout import Template

ROOT    = Path(__file__).parent.parent
CASES   = Path(__file__).parent / "cases" / "spacing"
C2H     = strike.target(facts.load("c2h_x1"))
C2H_CDL = ROOT / "cells" / "c2h_x1" / "c2h_x1.cdl"


def bench(gds, case, cdl=PAIR, cell="pair", netlist=CASES / "pair.spice"):
    return spacing.main([cell, "--bench", "--gds", str(gds), "--cdl", str(cdl), "--rules", str(case),
                         "--netlist", str(netlist)])


def printed_margin(out):
    last = out.splitlines()[-1]
    assert last.startswith("spacing_margin_um = "), last
    return float(last.split("=")[1])


# ------------------------------------------------------------------------------
# Pairs at the rule through the bench
# ------------------------------------------------------------------------------

# b is raised by rise, so the PMOS drain of a and the NMOS drain of b lie 1.5 um apart in x
# and 2.8 - rise in y: 2.500 um at rise = 0.8 and 2.496 um at rise = 0.805.
@pytest.mark.parametrize("rise, spacing_um, margin, flagged", [
    (0.800, 2.500, 0.000, False),
    (0.805, math.hypot(1.5, 1.995), -0.004, True),
])
def test_opposite_pair_across_the_rows_at_and_below_the_rule(tmp_path, capsys, rise, spacing_um, margin, flagged):
    gds = write_pair(tmp_path, gap=1.5, rise=rise)
    assert bench(gds, CASES / "rules_opposite_at_rule.toml") == 0
    out = capsys.readouterr().out
    assert printed_margin(out) == pytest.approx(margin, abs=1e-9)
    assert out.splitlines()[1].endswith("flagged") is flagged

    found = spacing.study(spacing.measure(gds, PAIR, "pair"), [["a", "b", "opposite"]], 2.5)
    assert found[0].spacing_um == pytest.approx(spacing_um, abs=1e-9)
    assert found[0].flagged is flagged


# NMOS drains 2.150 um apart in x and 1.275 um in y lie 2.49962 um apart, 0.38 nm below the rule.
def test_flagged_pair_prints_a_negative_margin(tmp_path, capsys):
    gds = write_pair(tmp_path, gap=2.150, rise=2.275)
    assert bench(gds, CASES / "rules_same_at_rule.toml") == 0
    out = capsys.readouterr().out
    assert out.splitlines()[1].endswith("flagged")
    assert printed_margin(out) == -0.001


def test_bench_without_the_signoff_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    gds = write_pair(tmp_path, gap=2.5)
    argv = ["pair", "--bench", "--gds", str(gds), "--cdl", str(PAIR), "--rules", str(CASES / "rules_forward.toml")]
    assert spacing.main(argv) == 1
    assert "absent.spice" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# c2h_x1 by hand from the drain shapes
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def c2h_gds(tmp_path_factory):
    cell = facts.draw("c2h_x1", Template(rules.load(RULES)))
    gds = tmp_path_factory.mktemp("c2h") / "c2h_x1.gds"
    cell.write(gds)
    return gds


def test_c2h_opposite_and_same_pairs_by_hand(c2h_gds):
    measured = spacing.measure(c2h_gds, C2H_CDL, "c2h_x1")

    # yb0 low and y1 high (Y = 1): the PMOS drain of yb0 and the NMOS drain of y1
    [yb0_p] = [polygon.bbox() for polygon in measured.junctions("yb0").p if polygon.bbox().left > 1000]
    [y1_n] = [polygon.bbox() for polygon in measured.junctions("y1").n]
    assert (yb0_p, y1_n) == (db.Box(5015, 4500, 5495, 6900), db.Box(6595, 580, 6935, 1780))
    expected = math.hypot(6.595 - 5.495, 4.500 - 1.780)
    assert measured.spacing("yb0", "y1", "opposite") == pytest.approx(expected, abs=1e-9)
    assert measured.spacing("y1", "yb0", "opposite") == pytest.approx(expected, abs=1e-9)

    # y1 and y3 low (Y = 0): their PMOS drains, 3.820 um apart in one row
    [y1_p], [y3_p] = measured.junctions("y1").p, measured.junctions("y3").p
    assert (y1_p.bbox().right, y3_p.bbox().left) == (6985, 10805)
    assert measured.spacing("y1", "y3", "same") == pytest.approx(3.820, abs=1e-9)


@pytest.mark.xfail(strict=True, reason="the bench trusts the same or opposite mark of node_pairs, so a same "
                                       "pair marked opposite is measured across the rows; vorsa pair and "
                                       "test_pair.py hold the marks to the node levels, the bench does not")
def test_pair_marked_with_the_wrong_relation_is_not_measured_silently(tmp_path, c2h_gds, capsys):
    text = RULES.read_text()
    assert '["y1", "y3", "same"]' in text
    case = tmp_path / "mislabelled.toml"
    case.write_text(text.replace('["y1", "y3", "same"]', '["y1", "y3", "opposite"]'))
    status = bench(c2h_gds, case, C2H_CDL, "c2h_x1", ROOT / "tests" / "cases" / "strike" / "c2h_x1.spice")
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    y1_y3 = [row for row in rows if row[1:3] == ["y1", "y3"]]
    assert status == 1 or float(y1_y3[0][4]) == pytest.approx(3.820)


# ------------------------------------------------------------------------------
# Share search and command line
# ------------------------------------------------------------------------------

def test_single_strike_that_upsets_alone_is_told_apart():
    alone = pair.share_bracket(lambda share: True)
    small = pair.share_bracket(lambda share: share >= pair.SHARE_LEAST / 2)
    assert alone != small


@pytest.mark.parametrize("text", ["yb0,y1;yb0,y1", "yb0,y1;y1,yb0"])
def test_pair_named_twice_fails(text):
    with pytest.raises(strike.StrikeError):
        pair.pairs_of(C2H, text)
