# ==============================================================================
# test_spacing.py  Node pair spacing on drawn cases and on c2h_x1
# ==============================================================================

import math
from pathlib import Path

import klayout.db as db
import pytest

from vorsa import facts, rules, spacing
from vorsa.build import RULES
from vorsa.layout import Template
from vorsa.spacing import Pair, SpacingError

from layouts import write_gds

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "spacing"
PAIR  = CASES / "pair.cdl"
STRIKE = Path(__file__).parent / "cases" / "strike"


# ------------------------------------------------------------------------------
# Case drawing, in um
# ------------------------------------------------------------------------------

def inverter(shapes, texts, x, y, width, drain_right, gate_net, drain_net):
    """NMOS at y and PMOS 4 um above it on one gate stripe, 2 um of Activ each."""
    gate = x + 0.7
    drain = (x + 1.3, x + 2.0) if drain_right else (x, x + 0.7)
    source = (x, x + 0.7) if drain_right else (x + 1.3, x + 2.0)
    ptop = y + 4.0 + width

    def contact(cx, cy, net=None):
        shapes["Cont"].append((cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
        shapes["Metal1"].append((cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15))
        if net:
            texts.append((net, cx, cy))

    # rows
    shapes["Activ"] += [(x, y, x + 2.0, y + width), (x, y + 4.0, x + 2.0, ptop)]
    shapes["pSD"].append((x - 0.1, y + 3.9, x + 2.1, ptop + 0.1))
    shapes["GatPoly"].append((gate, y - 0.3, gate + 0.6, ptop + 0.3))
    contact(gate + 0.3, y + 2.5, gate_net)

    # drains joined on Metal1
    middle = sum(drain) / 2
    contact(middle, y + 0.5)
    contact(middle, y + 4.5, drain_net)
    shapes["Metal1"].append((middle - 0.15, y + 0.35, middle + 0.15, y + 4.65))

    # sources down to VSS and up to VDD
    middle = sum(source) / 2
    contact(middle, y + 0.5)
    contact(middle, y + 4.5)
    shapes["Metal1"] += [(middle - 0.15, -1.5, middle + 0.15, y + 0.65),
                         (middle - 0.15, y + 4.35, middle + 0.15, 9.4)]


def write_pair(path, gap=0.6, rise=0.0, name="pair", labels=True, drop=(), width_b=1.2):
    """Inverter a at x = 0 and inverter b mirrored at x = 2 + gap, raised by rise.

    The NMOS drains of a and b face each other across gap, so the same-value spacing is
    hypot(gap, rise - 1.0) when rise exceeds the 1.0 um width of a, and gap when rise is 0.
    """
    shapes = {layer: [] for layer in ("Activ", "pSD", "GatPoly", "Cont", "Metal1", "NWell", "ThickGateOx")}
    texts = []
    right = 4.0 + gap
    inverter(shapes, texts, 0.0, 0.0, 1.0, True, "ia", "a")
    inverter(shapes, texts, 2.0 + gap, rise, width_b, False, "ib", "b")

    # ties and rails
    shapes["Activ"] += [(-0.5, -1.5, right + 0.5, -1.1), (-0.5, 9.0, right + 0.5, 9.4)]
    shapes["pSD"].append((-0.6, -1.6, right + 0.6, -1.0))
    shapes["Metal1"] += [(-0.5, -1.5, right + 0.5, -1.1), (-0.5, 9.0, right + 0.5, 9.4)]
    for x in (-0.2, right + 0.2):
        shapes["Cont"] += [(x - 0.08, -1.38, x + 0.08, -1.22), (x - 0.08, 9.12, x + 0.08, 9.28)]
    texts += [("VSS", 0.0, -1.3), ("VDD", 0.0, 9.2)]
    shapes["NWell"].append((-1.0, 3.5, right + 1.0, 10.0))
    shapes["ThickGateOx"].append((-2.0, -2.0, right + 2.0, 11.0))

    kept = [(layer, boxes) for layer, boxes in shapes.items() if layer not in drop]
    return write_gds(path / f"{name}.gds", name, kept, texts if labels else ())


def measure(tmp_path, cdl=PAIR, **options):
    return spacing.measure(write_pair(tmp_path, **options), cdl, "pair")


def box(x1, y1, x2, y2):
    return db.Polygon(db.Box(x1, y1, x2, y2))


@pytest.fixture(scope="module")
def table():
    return rules.load(RULES)


# ------------------------------------------------------------------------------
# Distance between polygons, in dbu
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, expected", [
    (box(0, 0, 10, 10), box(13, 0, 20, 10), 3.0),           # side by side
    (box(0, 0, 10, 10), box(0, 14, 10, 20), 4.0),           # one above the other
    (box(0, 0, 10, 10), box(13, 14, 20, 20), 5.0),          # corner to corner
    (box(0, 0, 10, 10), box(10, 0, 20, 10), 0.0),           # sharing an edge
    (box(0, 0, 10, 10), box(10, 10, 20, 20), 0.0),          # sharing a corner
    (box(0, 0, 10, 10), box(5, 5, 20, 20), 0.0),            # overlapping
    (box(0, 0, 30, 30), box(10, 10, 20, 20), 0.0),          # one inside the other
])
def test_distance_of_boxes_in_both_orders(first, second, expected):
    assert spacing.distance(first, second) == expected
    assert spacing.distance(second, first) == expected


def test_distance_to_a_slanted_edge():
    # the corner (20, 20) of the box lies 20 / sqrt(2) from the long edge of the triangle, at (10, 10)
    triangle = db.Polygon([db.Point(0, 0), db.Point(20, 0), db.Point(0, 20)])
    corner = box(20, 20, 30, 30)
    expected = 20 / math.sqrt(2)
    assert spacing.distance(triangle, corner) == pytest.approx(expected, abs=1e-9)
    assert spacing.distance(corner, triangle) == pytest.approx(expected, abs=1e-9)


def test_distance_inside_a_hole_is_to_the_hole():
    ring = db.Polygon(db.Box(0, 0, 100, 100))
    ring.insert_hole(db.Box(20, 20, 80, 80))
    inner = box(40, 30, 60, 50)
    assert spacing.distance(ring, inner) == 10.0
    assert spacing.distance(inner, ring) == 10.0


# ------------------------------------------------------------------------------
# Measured spacing on drawn pairs
# ------------------------------------------------------------------------------

def test_spacing_by_construction(tmp_path):
    # NMOS drains 0.6 um apart in x and 0.8 um in y; the PMOS drain of a lies 1.0 um above
    # the NMOS drain of b and 0.6 um beside it
    measured = measure(tmp_path, gap=0.6, rise=1.8)
    assert measured.spacing("a", "b", "same") == pytest.approx(1.0, abs=1e-9)
    assert measured.spacing("b", "a", "same") == pytest.approx(1.0, abs=1e-9)
    assert measured.spacing("a", "b", "opposite") == pytest.approx(math.hypot(0.6, 1.0), abs=1e-9)
    assert measured.spacing("b", "a", "opposite") == pytest.approx(math.hypot(0.6, 1.0), abs=1e-9)


def test_junctions_are_the_drains_of_each_net(tmp_path):
    measured = measure(tmp_path, gap=0.6)
    a, b = measured.junctions("a"), measured.junctions("b")
    assert [polygon.bbox() for polygon in a.n] == [db.Box(1300, 0, 2000, 1000)]
    assert [polygon.bbox() for polygon in a.p] == [db.Box(1300, 4000, 2000, 5000)]
    assert [polygon.bbox() for polygon in b.n] == [db.Box(2600, 0, 3300, 1200)]
    assert [polygon.bbox() for polygon in b.p] == [db.Box(2600, 4000, 3300, 5200)]


@pytest.mark.parametrize("below, flagged", [(0.0, False), (0.005, True)])
def test_pair_at_the_rule_is_not_flagged(tmp_path, table, below, flagged):
    rule = table["node_spacing_um"]
    gap = round(rule - below, 3)
    found = spacing.study(measure(tmp_path, gap=gap), [["a", "b", "same"]], rule)
    assert found[0].spacing_um == pytest.approx(gap, abs=1e-9)
    assert found[0].flagged is flagged
    assert found[0].margin_um == pytest.approx(gap - rule, abs=1e-9)


def test_pair_at_a_rule_that_floats_badly_is_not_flagged(tmp_path):
    # 4015 * 0.001 * 1000 is below 4015 in floating point; the spacing is scaled by 1.0 instead
    found = spacing.study(measure(tmp_path, gap=4.015), [["a", "b", "same"]], 4.015)
    assert found[0].spacing_nm == 4015
    assert not found[0].flagged


@pytest.mark.parametrize("pairs", [
    [["a", "b", "same"], ["a", "b", "opposite"]],
    [["a", "b", "opposite"], ["a", "b", "same"]],
])
def test_least_margin_in_both_orders(tmp_path, pairs):
    found = spacing.study(measure(tmp_path, gap=2.5), pairs, 2.0)
    worst = spacing.least(found)
    assert worst.relation == "same"
    assert worst.margin_um == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("margins, expected", [((0.3, 0.7), 0.3), ((0.7, 0.3), 0.3)])
def test_least_picks_the_smaller_margin(margins, expected):
    found = [Pair("a", "b", "same", 2000 + margin * 1000, 2.0) for margin in margins]
    assert spacing.least(found).margin_um == pytest.approx(expected)


def test_least_of_no_pairs_fails():
    with pytest.raises(SpacingError):
        spacing.least([])


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_net_missing_from_the_comparison_fails(tmp_path):
    measured = measure(tmp_path)
    with pytest.raises(SpacingError, match="schematic net c has no matched layout net"):
        measured.spacing("a", "c", "same")


def test_unknown_relation_fails(tmp_path):
    with pytest.raises(SpacingError, match="not same or opposite"):
        measure(tmp_path).spacing("a", "b", "across")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SpacingError, match="no such file"):
        spacing.measure(tmp_path / "pair.gds", PAIR, "pair")


def test_garbled_gds_fails(tmp_path):
    target = tmp_path / "pair.gds"
    target.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(SpacingError, match="not readable"):
        spacing.measure(target, PAIR, "pair")


def test_layout_without_metal1_fails(tmp_path):
    with pytest.raises(SpacingError, match="no Metal1 shapes"):
        measure(tmp_path, drop=("Metal1",))


def test_other_top_cell_fails(tmp_path):
    with pytest.raises(SpacingError, match="top cell other"):
        spacing.measure(write_pair(tmp_path, name="other"), PAIR, "pair")


@pytest.mark.parametrize("case, named", [
    ("pair_crossed.cdl", "at schematic net"),
    ("pair_wide.cdl", "at schematic net"),
])
def test_cdl_that_does_not_match_fails(tmp_path, case, named):
    with pytest.raises(SpacingError, match=named):
        measure(tmp_path, cdl=CASES / case)


def test_layout_without_thick_oxide_has_no_devices(tmp_path):
    with pytest.raises(SpacingError, match="no layout circuit"):
        measure(tmp_path, drop=("ThickGateOx",))


@pytest.mark.parametrize("case, message", [
    ("garbled.cdl", "not readable as a netlist"),
    ("absent.cdl", "no such CDL file"),
])
def test_missing_or_garbled_cdl_fails(tmp_path, case, message):
    with pytest.raises(SpacingError, match=message):
        measure(tmp_path, cdl=CASES / case)


def test_swapped_label_fails(tmp_path):
    # the a and b inverters of the CDL swap widths, so the comparison pairs schematic b
    # with the layout net labelled a
    with pytest.raises(SpacingError, match="layout net labelled a matches schematic net b"):
        measure(tmp_path, cdl=CASES / "pair_swapped.cdl")


def test_unlabelled_nets_follow_the_comparison(tmp_path):
    measured = measure(tmp_path, cdl=CASES / "pair_swapped.cdl", labels=False)
    assert [polygon.bbox() for polygon in measured.junctions("a").n] == [db.Box(2600, 0, 3300, 1200)]


def test_ambiguous_match_fails(tmp_path):
    # two equal inverters without labels: either layout drain may be a
    measured = measure(tmp_path, cdl=CASES / "pair_even.cdl", labels=False, width_b=1.0)
    with pytest.raises(SpacingError, match="schematic net a matches a layout net only ambiguously"):
        measured.spacing("a", "b", "same")


def test_labels_settle_an_even_pair(tmp_path):
    measured = measure(tmp_path, cdl=CASES / "pair_even.cdl", width_b=1.0)
    assert [polygon.bbox() for polygon in measured.junctions("a").n] == [db.Box(1300, 0, 2000, 1000)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(tmp_path, case="rules_forward.toml", cdl=PAIR, bench=True, netlist=CASES / "pair.spice", **options):
    gds = write_pair(tmp_path, **options)
    argv = ["pair", "--gds", str(gds), "--cdl", str(cdl), "--rules", str(CASES / case)]
    if netlist:
        argv += ["--netlist", str(netlist)]
    return spacing.main(argv + (["--bench"] if bench else []))


@pytest.mark.parametrize("case", ["rules_forward.toml", "rules_reversed.toml"])
def test_bench_prints_the_least_margin_in_both_orders(tmp_path, capsys, case):
    assert run(tmp_path, case, gap=2.5) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[0].startswith("junction areas of 2 nets equal those of ")
    assert lines[-1] == "spacing_margin_um = 0.500"


def test_bench_margin_below_the_rule_is_negative(tmp_path, capsys):
    assert run(tmp_path, gap=1.995) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "spacing_margin_um = -0.005"
    assert out[1].endswith("flagged")


def test_table_without_bench(tmp_path, capsys):
    assert run(tmp_path, bench=False, gap=2.5) == 0
    out = capsys.readouterr().out
    assert "spacing_margin_um" not in out
    assert "Least margin 0.500 um, pair a, b; 0 of 2 pairs below the rule" in out


@pytest.mark.parametrize("options, prefix", [
    ({"case": "rules_missing.toml"}, "vorsa spacing: pair: schematic net c has no matched layout net"),
    ({"cdl": CASES / "pair_crossed.cdl"}, "vorsa spacing: pair: layout does not match"),
    ({"case": "absent.toml"}, "vorsa spacing: rule table"),
])
def test_bench_that_cannot_run_fails(tmp_path, one_line, options, prefix):
    assert run(tmp_path, **options) == 1
    one_line(prefix)


def test_bench_without_gds_fails(tmp_path, one_line):
    argv = ["pair", "--gds", str(tmp_path / "pair.gds"), "--cdl", str(PAIR), "--rules", str(CASES / "rules_forward.toml"),
            "--netlist", str(CASES / "pair.spice")]
    assert spacing.main(argv + ["--bench"]) == 1
    one_line("vorsa spacing: ")


def test_bench_of_a_cell_without_pairs_fails(tmp_path, one_line):
    argv = ["pair", "--gds", str(write_pair(tmp_path)), "--cdl", str(PAIR), "--rules", str(RULES),
            "--netlist", str(CASES / "pair.spice")]
    assert spacing.main(argv + ["--bench"]) == 1
    assert "no node_pairs for pair" in one_line("vorsa spacing: ")


def test_bench_from_the_project_root_without_a_build_fails(tmp_path, monkeypatch, one_line):
    monkeypatch.chdir(tmp_path)
    assert spacing.main(["c2h_x1", "--bench", "--rules", str(RULES), "--netlist", str(CASES / "pair.spice")]) == 1
    assert "build/gds/c2h_x1.gds: no such file" in one_line("vorsa spacing: ")


# ------------------------------------------------------------------------------
# Junction areas against the extracted netlist
# ------------------------------------------------------------------------------

def test_bench_without_extracted_netlist_fails(tmp_path, one_line, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert run(tmp_path, netlist=None, gap=2.5) == 1
    assert "--bench needs the extracted netlist" in one_line("vorsa spacing: ")


def test_bench_reads_the_netlist_that_signoff_hands_it(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "pair.spice"))
    assert run(tmp_path, netlist=None, gap=2.5) == 0
    assert f"equal those of {CASES / 'pair.spice'}" in capsys.readouterr().out


@pytest.mark.parametrize("netlist, message", [
    ("pair_small_drain.spice", "b has 0.840 um2 of NMOS S/D here and 0.823 um2 in "),
    ("pair_no_area.spice", "device without ad"),
    ("absent.spice", "No such file"),
])
def test_junction_areas_that_differ_or_cannot_be_read_fail(tmp_path, one_line, netlist, message):
    assert run(tmp_path, netlist=CASES / netlist, gap=2.5) == 1
    assert message in one_line("vorsa spacing: ")


def test_junction_area_just_inside_the_tolerance(tmp_path):
    measured = measure(tmp_path, gap=2.5)
    areas = spacing.netlist_areas(CASES / "pair.spice", "pair")
    near = {**areas, ("b", "n"): 0.84 * 1.0098}
    spacing.check_areas(measured, near, ["a", "b"], "near")
    far = {**areas, ("b", "n"): 0.84 * 1.0102}
    with pytest.raises(SpacingError, match="b has 0.840 um2 of NMOS S/D"):
        spacing.check_areas(measured, far, ["a", "b"], "far")


@pytest.mark.parametrize("text, area", [("0.816p", 0.816), ("8.16e-13", 0.816), ("816f", 0.816), ("0.000816n", 0.816)])
def test_junction_area_units(text, area):
    assert spacing.area_um2(text) == pytest.approx(area)


@pytest.mark.parametrize("text", ["0.8x", "p", "", "1.2.3p"])
def test_garbled_junction_area_fails(text):
    with pytest.raises(SpacingError, match="is not a number"):
        spacing.area_um2(text)


def test_netlist_without_the_cell_fails():
    with pytest.raises(SpacingError, match="no .subckt c2h_x1"):
        spacing.netlist_areas(CASES / "pair.spice", "c2h_x1")


# ------------------------------------------------------------------------------
# c2h_x1 as drawn by its layout script
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def c2h(table, tmp_path_factory):
    cell = facts.draw("c2h_x1", Template(table))
    gds = tmp_path_factory.mktemp("c2h") / "c2h_x1.gds"
    cell.write(gds)
    return cell, gds


def test_c2h_measured_spacing_equals_the_script(table, c2h):
    cell, gds = c2h
    measured = spacing.measure(gds, ROOT / "cells" / "c2h_x1" / "c2h_x1.cdl", "c2h_x1")
    pairs = table.node_pairs["c2h_x1"].value
    assert len(pairs) == 6
    for first, second, relation in pairs:
        script = cell.strips[0].spacing(first, second, relation) / 1000
        assert measured.spacing(first, second, relation) == pytest.approx(script, abs=0.001), (first, second)


def test_c2h_bench(table, c2h, capsys):
    cell, gds = c2h
    script = min(cell.strips[0].spacing(*pair) for pair in table.node_pairs["c2h_x1"].value) / 1000
    argv = ["c2h_x1", "--bench", "--gds", str(gds), "--rules", str(RULES),
            "--cdl", str(ROOT / "cells" / "c2h_x1" / "c2h_x1.cdl"), "--netlist", str(STRIKE / "c2h_x1.spice")]
    assert spacing.main(argv) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 8
    assert lines[-1] == f"spacing_margin_um = {script - table['node_spacing_um']:.3f}"
