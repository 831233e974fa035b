# ==============================================================================
# test_between.py  Liberty against ngspice between grid points
# ==============================================================================

import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from vorsa import between, lib, verilog
from vorsa.spice import SimulationError
from vorsa.verilog import LibertyError

CASES = Path(__file__).parent / "cases" / "between"
NETLIST = CASES / "inv_x1.spice"
INVERTER = lib.CELLS["inv_x1"]
ARC = INVERTER.arcs[0]


def library(name="small.lib"):
    return verilog.parse((CASES / name).read_text())


def timing(name="small.lib"):
    return between.timing_group(library(name), "inv_x1", ARC)


def row(liberty, ngspice, table="cell_fall", slew=0.2, load=0.02):
    return between.Row("tt", "inv_x1", "A", "Y", "combinational", "", table, slew, load,
                       Decimal(liberty), Decimal(ngspice))


# ------------------------------------------------------------------------------
# Points and runs
# ------------------------------------------------------------------------------

def test_points_are_midpoints_at_the_stated_indices():
    slews = (0.1, 0.2, 0.4)
    loads = (0.001, 0.011, 0.031)
    found = between.points(slews, loads, slew_indices=(1,), load_indices=(2,), extra=((0.15, 0.006),))
    assert found == [between.Point(0.2, 0.006), between.Point(0.2, 0.021),
                     between.Point(0.15, 0.031), between.Point(0.3, 0.031), between.Point(0.15, 0.006)]


def test_extra_point_already_listed_is_taken_once():
    found = between.points((0.1, 0.2), (0.01, 0.03), slew_indices=(0,), load_indices=(0,),
                           extra=((0.1, 0.02),))
    assert found == [between.Point(0.1, 0.02), between.Point(0.15, 0.01)]


def test_default_points_of_a_seven_by_seven_table():
    loads = (0.004, 0.008, 0.016, 0.032, 0.064, 0.128, 0.256)
    found = between.points(lib.SLEWS, loads)
    assert len(found) == 6 + 6 + 1
    assert between.Point(lib.SLEWS[-1], 0.006) in found
    assert between.Point(0.075, 0.004) in found
    assert between.Point(between.compare.SLEW_NS, between.compare.LOAD_PF) in found


def test_every_case_and_point_gets_its_own_run(tmp_path):
    data = lib.CellData("c2_x1", 61.69, (0.004, 0.1), drive=lib.Drive((0.004, 0.1), 10.0))
    plan = {"c2_x1": [between.Point(0.2, 0.02), between.Point(0.1, 0.02)]}
    found = between.jobs(tmp_path, lib.CORNERS["ss"], tmp_path / "runs", [data], plan)
    cases = ("A_rise_11_0", "A_fall_01_1", "B_rise_11_0", "B_fall_01_1", "RN_rise_11_0", "RN_fall_01_1",
             "RN_fall_10_1", "RN_fall_11_1")
    assert [(job.case, job.slews, job.load) for job, _ in found] == [
        (case, (slew,), 0.02) for case in cases for slew in (0.2, 0.1)]
    assert len({folder for _, folder in found}) == len(found)
    assert found[0][0].settle == lib.Drive((0.004, 0.1), 10.0).settle(0.02)


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_bilinear_value_by_hand():
    # u = 0.25 along the slew, v = 0.75 along the load:
    # 0.75 * 0.25 * 10 + 0.25 * 0.25 * 30 + 0.75 * 0.75 * 20 + 0.25 * 0.75 * 80 = 30 ps
    value = between.table_value(timing(), "cell_rise", between.Point(0.15, 0.025), "inv_x1")
    assert value == pytest.approx(0.030)


def test_grid_point_reads_its_entry():
    value = between.table_value(timing(), "fall_transition", between.Point(0.3, 0.01), "inv_x1")
    assert value == pytest.approx(0.120)


def test_missing_table_fails():
    with pytest.raises(LibertyError, match="0 cell_fall tables, not one"):
        between.table_value(timing("no_fall.lib"), "cell_fall", between.Point(0.2, 0.02), "inv_x1")


@pytest.mark.parametrize("old, new, message", [
    ('"0.300, 0.400"', '"0.300, 0.4x0"', "not a list of numbers"),
    ('"0.300, 0.400"', '"0.300"', "table does not match its indices")])
def test_garbled_table_fails(old, new, message):
    text = (CASES / "small.lib").read_text()
    assert old in text
    found = between.timing_group(verilog.parse(text.replace(old, new)), "inv_x1", ARC)
    with pytest.raises(LibertyError, match=message):
        between.table_value(found, "cell_fall", between.Point(0.2, 0.02), "inv_x1")


def test_missing_timing_group_fails():
    arc = lib.Arc("B", "negative_unate", output="Y")
    with pytest.raises(LibertyError, match="0 timing groups for B to Y combinational"):
        between.timing_group(library(), "inv_x1", arc)


def test_arc_of_a_missing_output_fails():
    arc = lib.Arc("A", "negative_unate", output="Q")
    with pytest.raises(LibertyError, match="inv_x1 has no pin Q"):
        between.timing_group(library(), "inv_x1", arc)


def test_point_outside_the_table_fails():
    with pytest.raises(LibertyError, match="outside the table index"):
        between.table_value(timing(), "cell_rise", between.Point(0.35, 0.02), "inv_x1")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("liberty, within", [
    ("105.000", True), ("105.001", False), ("95.000", True), ("94.999", False)])
def test_five_percent_above_two_ps(liberty, within):
    assert row(liberty, "100.000").within is within


@pytest.mark.parametrize("liberty, within", [
    ("22.000", True), ("22.001", False), ("18.000", True), ("17.999", False)])
def test_two_ps_above_five_percent(liberty, within):
    assert row(liberty, "20.000").within is within


def test_share_at_the_limit_is_one():
    assert row("105.000", "100.000").share == 1
    assert between.share_text(row("105.000", "100.000").share) == "1.000000"


def test_share_just_past_the_limit_never_prints_as_one():
    share = row("105.00001", "100").share
    assert share > 1
    assert between.share_text(share) == "1.000002"


def test_inv_x1_finding_is_a_miss():
    # the Liberty at 832032b against ngspice on the extracted netlist, at the point of doc/compare.md
    value = between.table_value(timing("inv_x1_832032b.lib"), "cell_fall", between.Point(0.0966, 0.010), "inv_x1")
    found = row(str(between.picoseconds(value)), "81.5", slew=0.0966, load=0.010)
    assert found.liberty == Decimal("75.297")
    assert not found.within
    assert float(found.share) == pytest.approx(6.203 / 4.075)


# ------------------------------------------------------------------------------
# Worst and slowest picks
# ------------------------------------------------------------------------------

def test_worst_picks_greatest_share_in_either_order():
    small, large = row("101", "100"), row("97", "100", table="cell_rise")
    assert between.worst([small, large]) is large
    assert between.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(between.ReportError, match="no point to judge"):
        between.worst([])


CLEAR = ("RN_fall_11_1", "RN_fall_01_1", "RN_fall_10_1")


def clear_values(point, delays, output="Y"):
    cell = lib.CELLS["c2_x1"]
    values = {}
    for name, delay in delays.items():
        step = lib.measured_step(cell, lib.case_named(cell, name), "RN", "fall", "Y")
        values[("c2_x1", name, point.slew, point.load)] = {(step, output): {"delay": delay, "slew": delay / 2}}
    return values


@pytest.mark.parametrize("order", [CLEAR, CLEAR[::-1]])
def test_clear_arc_takes_slowest_case_in_either_order(order):
    cell = lib.CELLS["c2_x1"]
    arc = next(arc for arc in cell.arcs if arc.kind == "clear")
    arc = lib.Arc(arc.pin, arc.sense, arc.kind, arc.when, fall=order, output="Y")
    point = between.Point(0.2, 0.02)
    values = clear_values(point, dict(zip(CLEAR, (0.1, 0.3, 0.2))))
    assert between.ngspice_value(cell, arc, "fall", "delay", point, values) == 0.3
    assert between.ngspice_value(cell, arc, "fall", "slew", point, values) == 0.15


def test_missing_run_fails():
    cell = lib.CELLS["c2_x1"]
    arc = next(arc for arc in cell.arcs if arc.kind == "clear")
    point = between.Point(0.2, 0.02)
    values = clear_values(point, dict(zip(CLEAR[:2], (0.1, 0.3))))
    with pytest.raises(SimulationError, match="case RN_fall_10_1: no Y delay"):
        between.ngspice_value(cell, arc, "fall", "delay", point, values)


def test_run_of_another_output_is_not_taken():
    cell = lib.CELLS["c2_x1"]
    arc = next(arc for arc in cell.arcs if arc.kind == "clear")
    point = between.Point(0.2, 0.02)
    values = clear_values(point, dict(zip(CLEAR, (0.1, 0.3, 0.2))), output="Q")
    with pytest.raises(SimulationError, match=r"case RN_fall_\d\d_1: no Y delay"):
        between.ngspice_value(cell, arc, "fall", "delay", point, values)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

POINTS = [between.Point(0.2, 0.02), between.Point(0.15, 0.025)]
# ngspice delays and slews (ns) of inv_x1 case A by (step, output): step 0 is Y falling, step 1 Y rising
RUNS = {
    ("inv_x1", "A", 0.2, 0.02): {(0, "Y"): {"delay": 0.2500, "slew": 0.1000}, (1, "Y"): {"delay": 0.0450, "slew": 0.0600}},
    ("inv_x1", "A", 0.15, 0.025): {(0, "Y"): {"delay": 0.1900, "slew": 0.0800}, (1, "Y"): {"delay": 0.0300, "slew": 0.0460}},
}


def project(tmp_path, liberty="small.lib", runs=RUNS):
    """A project folder with a Liberty and the report built from it."""
    (tmp_path / "lib").mkdir()
    shutil.copy(CASES / liberty, tmp_path / "lib" / "small.lib")
    table = between.rows("tt", library(liberty), {"inv_x1": POINTS}, runs)
    digests = {"inv_x1": between.netlist_digest(NETLIST.read_text(), "inv_x1")}
    path = tmp_path / between.report_path("tt")
    path.parent.mkdir(parents=True)
    path.write_text(between.report("tt", Path("lib/small.lib"), table, digests))
    return path


def test_rows_follow_liberty_and_ngspice():
    table = between.rows("tt", library(), {"inv_x1": POINTS}, RUNS)
    assert [(item.table, item.slew, str(item.liberty), str(item.ngspice)) for item in table] == [
        ("cell_rise", 0.2, "35.000", "45.000"), ("cell_rise", 0.15, "30.000", "30.000"),
        ("rise_transition", 0.2, "55.000", "60.000"), ("rise_transition", 0.15, "48.750", "46.000"),
        ("cell_fall", 0.2, "250.000", "250.000"), ("cell_fall", 0.15, "225.000", "190.000"),
        ("fall_transition", 0.2, "110.000", "100.000"), ("fall_transition", 0.15, "97.500", "80.000")]
    assert [item.within for item in table] == [False, True, False, False, True, False, False, False]


def test_report_reads_back(tmp_path):
    path = project(tmp_path)
    name, found, digests = between.read_report(path, "tt")
    assert name == "lib/small.lib"
    assert found == between.rows("tt", library(), {"inv_x1": POINTS}, RUNS)
    assert digests == {"inv_x1": between.netlist_digest(NETLIST.read_text(), "inv_x1")}


def test_bench_prints_worst_share_and_misses(tmp_path, capsys):
    project(tmp_path)
    between.bench(["tt"], NETLIST, root=tmp_path)
    printed = capsys.readouterr().out.splitlines()
    # cell_rise at (0.2, 0.02): 10 ps over an allowance of 2.25 ps
    assert "worst_share = 4.444445" in printed
    assert "misses = 6" in printed
    assert "points = 8" in printed


def test_bench_passes_when_every_point_is_within(tmp_path, capsys):
    # 4 % above the Liberty values of test_rows_follow_liberty_and_ngspice
    runs = {
        ("inv_x1", "A", 0.2, 0.02): {(0, "Y"): {"delay": 0.260, "slew": 0.1144}, (1, "Y"): {"delay": 0.0364, "slew": 0.0572}},
        ("inv_x1", "A", 0.15, 0.025): {(0, "Y"): {"delay": 0.234, "slew": 0.1014}, (1, "Y"): {"delay": 0.0312, "slew": 0.0507}},
    }
    project(tmp_path, runs=runs)
    between.bench(["tt"], NETLIST, root=tmp_path)
    printed = capsys.readouterr().out.splitlines()
    assert "misses = 0" in printed
    assert "worst_share = 0.769231" in printed


def test_missing_report_fails(tmp_path):
    with pytest.raises(between.ReportError, match="No such file"):
        between.bench(["tt"], NETLIST, root=tmp_path)


def test_missing_corner_report_fails_beside_a_good_one(tmp_path):
    project(tmp_path)
    with pytest.raises(between.ReportError, match="between_ss.md: No such file"):
        between.bench(["tt", "ss"], NETLIST, root=tmp_path)


def edited(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def test_garbled_number_fails(tmp_path):
    path = project(tmp_path)
    edited(path, "| 250.000 | 250.000 |", "| 250.0x0 | 250.000 |")
    with pytest.raises(between.ReportError, match="'250.0x0' is not a number"):
        between.read_report(path, "tt")


def test_short_row_fails(tmp_path):
    path = project(tmp_path)
    edited(path, "| 250.000 | 250.000 |", "| 250.000 |")
    with pytest.raises(between.ReportError, match="not a row of 15 columns"):
        between.read_report(path, "tt")


def test_verdict_that_does_not_follow_fails(tmp_path):
    path = project(tmp_path)
    edited(path, "| 4.375000 | no |", "| 4.375000 | yes |")
    with pytest.raises(between.ReportError, match="do not follow from the values"):
        between.read_report(path, "tt")


def test_dropped_row_fails(tmp_path):
    path = project(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if "| 250.000 | 250.000 |" not in line) + "\n")
    with pytest.raises(between.ReportError, match="summary line does not match the 7 points"):
        between.read_report(path, "tt")


def test_report_without_points_fails(tmp_path):
    path = project(tmp_path)
    text = path.read_text()
    path.write_text(text[:text.index("| tt |")])
    with pytest.raises(between.ReportError, match="no points"):
        between.read_report(path, "tt")


def test_report_without_header_fails(tmp_path):
    path = project(tmp_path)
    edited(path, "<!-- Generated by", "<!-- Written by")
    with pytest.raises(between.ReportError, match="no generated header"):
        between.read_report(path, "tt")


def test_report_of_another_corner_fails(tmp_path):
    path = project(tmp_path)
    with pytest.raises(between.ReportError, match="corner tt, not ss"):
        between.read_report(path, "ss")


def test_stale_report_fails(tmp_path):
    project(tmp_path)
    edited(tmp_path / "lib" / "small.lib", '"0.100, 0.200", "0.300, 0.400"', '"0.100, 0.200", "0.300, 0.410"')
    with pytest.raises(between.ReportError, match="the report is stale"):
        between.bench(["tt"], NETLIST, root=tmp_path)


def test_liberty_without_the_table_fails(tmp_path):
    project(tmp_path)
    shutil.copy(CASES / "no_fall.lib", tmp_path / "lib" / "small.lib")
    with pytest.raises(LibertyError, match="0 cell_fall tables"):
        between.bench(["tt"], NETLIST, root=tmp_path)


def test_main_exits_non_zero_when_it_cannot_read(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(between, "ROOT", tmp_path)
    project(tmp_path)
    edited(tmp_path / between.report_path("tt"), "| 250.000 | 250.000 |", "| 250.000 |")
    assert between.main(["--corner", "tt", "--netlist", str(NETLIST)]) == 1
    assert "not a row of 15 columns" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(between, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    project(tmp_path)
    assert between.main(["--corner", "tt"]) == 0
    assert "worst_share = 4.444445" in capsys.readouterr().out


def test_main_without_a_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(between, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    project(tmp_path)
    assert between.main(["--corner", "tt"]) == 1
    assert "needs --netlist or $SIGNOFF_NETLIST" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_digest_ignores_comments_and_spacing():
    text = NETLIST.read_text()
    changed = "* another header line\n" + text.replace("X0 Y A", "X0   Y  A").replace(".ends", "\n.ends")
    assert between.netlist_digest(changed, "inv_x1") == between.netlist_digest(text, "inv_x1")


def test_digest_follows_a_device():
    text = NETLIST.read_text()
    assert between.netlist_digest(text.replace("w=2.4u", "w=2.5u"), "inv_x1") != between.netlist_digest(text, "inv_x1")


def test_netlist_of_another_circuit_fails(tmp_path):
    project(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text().replace("w=1.2u", "w=1.3u"))
    with pytest.raises(between.ReportError, match="inv_x1 was simulated on another netlist .* stale"):
        between.bench(["tt"], netlist, root=tmp_path)


def test_netlist_without_a_library_cell_fails(tmp_path):
    project(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text().replace("inv_x1", "nokit_inv"))
    with pytest.raises(between.ReportError, match="no subcircuit of a library cell"):
        between.bench(["tt"], netlist, root=tmp_path)


def test_netlist_of_a_cell_the_report_lacks_fails(tmp_path):
    project(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.read_text().replace("inv_x1", "nand2_x1"))
    with pytest.raises(between.ReportError, match="no points of nand2_x1"):
        between.bench(["tt"], netlist, root=tmp_path)


def test_subcircuit_without_ends_fails():
    with pytest.raises(between.ReportError, match="subcircuit inv_x1 has no .ends"):
        between.netlist_digest(NETLIST.read_text().replace(".ends inv_x1", ""), "inv_x1")


def test_garbled_digest_fails(tmp_path):
    path = project(tmp_path)
    digest = between.netlist_digest(NETLIST.read_text(), "inv_x1")
    edited(path, f"| {digest} |", f"| {digest[:-1]}g |")
    with pytest.raises(between.ReportError, match="is not 16 hex digits"):
        between.read_report(path, "tt")
