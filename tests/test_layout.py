# ==============================================================================
# test_layout.py  Template stack, cells and their views
# ==============================================================================

import copy
import os
import re
import shutil
import stat
import time
from pathlib import Path

import klayout.db as db
import pytest

from vorsa import build, cli, facts, rules, views
from vorsa.layout import Template
from vorsa.rules import RuleError
from vorsa.ties import TieError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cdl"


@pytest.fixture(scope="module")
def table():
    return rules.load(ROOT / "rules" / "sg13g2_hv.toml")


# template stack
def test_nwell_edge_by_hand(table):
    # strip half 0.15 + pSD.c1 0.03 + pSD.j1 0.40 + NMOS 1.20 + Cnt.e 0.14 + Cnt.a 0.16
    # + Cnt.d 0.07 + Gat.d 0.07 + ring 0.30 + NW.f1 0.62 = 3.14 um
    assert Template(table).nwell_edge == 3140


def test_pmos_top_by_hand(table):
    # NWell edge 3.14 + NW.e1 0.62 + ring 0.30 + Gat.d 0.07 + Cnt.d 0.07 + Cnt.a 0.16
    # + Cnt.e 0.14 + PMOS 2.40 = 6.90 um
    assert Template(table).pmos_top == 6900


def test_join_floor_by_hand(table):
    # NMOS contact columns end at 1.74; a landing starts at 1.74 + M1.b 0.18 = 1.92 and
    # its Via1 centre at 1.92 + V1.c1 0.05 + V1.a / 2 0.095 = 2.065 goes up to the track at 2.10;
    # exit wire top 2.10 + 0.095 + end cap 0.05 = 2.245; lowest join 2.245 + Mn.b 0.21 + Mn.a / 2 0.10 = 2.555 um
    template = Template(table)
    assert template.n_column[1] == 1740
    assert template.landing_y == 2100
    assert template.join_floor == 2555


def test_join_past_the_contact_columns_fails(table):
    template = Template(table)
    # slot 1 at 1.355 um keeps its Via1 (top 1.50) inside columns that end at 1.74; slot 2 does not
    assert template.over_nmos(1) == 1355
    with pytest.raises(ValueError, match="leaves the contact columns"):
        template.over_nmos(2)


def test_height_one_track_short_fails(table):
    short = copy.deepcopy(table)
    short.template["height_um"].value = 7.14
    with pytest.raises(ValueError, match="no room for the PMOS pSD"):
        Template(short)


def test_missing_template_entry_fails(table):
    partial = copy.deepcopy(table)
    del partial.template["pmos_width_um"]
    with pytest.raises(KeyError):
        Template(partial)


# cells against their schematics
@pytest.mark.parametrize("name", facts.drawn())
def test_layout_ports_equal_cdl(table, name):
    cell = facts.draw(name, Template(table))
    ports, _ = views.read_ports(ROOT / "cells" / name / f"{name}.cdl", name)
    assert cell.ports == ports
    assert cell.width % Template(table).site == 0


def test_unknown_cell_fails(table):
    with pytest.raises(facts.FactsError):
        facts.draw("nokit_inv", Template(table))


# CDL reading
@pytest.mark.parametrize("case, message", [
    ("pininfo_mismatch", "PININFO names"),
    ("bad_direction", "not I, O or B"),
    ("no_pininfo", "no \\*.PININFO"),
])
def test_broken_cdl_fails(case, message):
    with pytest.raises(ValueError, match=message):
        views.read_ports(CASES / f"{case}.cdl", "inv_x1")


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no .SUBCKT nand2_x1"):
        views.read_ports(ROOT / "cells" / "inv_x1" / "inv_x1.cdl", "nand2_x1")


# every subcircuit of a CDL must close before the next one
@pytest.mark.parametrize("case, message", [
    ("no_ends", ".SUBCKT inv_x1 has no .ENDS"),
    ("nested", "nested.cdl:10: .SUBCKT nand2_x1 starts inside inv_x1, which has no .ENDS"),
    ("ends_other", "ends_other.cdl:9: .ENDS nand2_x1 closes inv_x1"),
    ("stray_ends", "stray_ends.cdl:10: .ENDS outside a subcircuit"),
])
@pytest.mark.parametrize("read", [views.read_ports, views.read_nets])
def test_unclosed_subcircuit_fails(read, case, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        read(CASES / f"{case}.cdl", "inv_x1")


def test_nested_cell_is_not_read_as_its_own():
    with pytest.raises(ValueError, match="starts inside inv_x1"):
        views.read_ports(CASES / "nested.cdl", "nand2_x1")


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(ValueError, match="no such CDL file"):
        views.read_ports(tmp_path / "inv_x1.cdl", "inv_x1")


def test_library_cdl_with_unclosed_cell_fails(tmp_path):
    shutil.copy(CASES / "no_ends.cdl", tmp_path / "inv_x1.cdl")
    with pytest.raises(ValueError, match="has no .ENDS"):
        views.library_cdl([tmp_path / "inv_x1.cdl", ROOT / "cells" / "nand2_x1.cdl"])


def test_build_with_cdl_without_ends_ends_in_one_line(tmp_path, monkeypatch, one_line):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    shutil.copy(CASES / "no_ends.cdl", tmp_path / "cells" / "inv_x1" / "inv_x1.cdl")
    monkeypatch.setattr(build, "ROOT", tmp_path)
    monkeypatch.setattr(facts, "FOLDER", tmp_path / "cells")
    # a build of one cell still checks the schematic of every cell that goes into vorsa.cdl
    assert cli.main(["build", "nand2_x1"]) == 1
    assert one_line("vorsa build: ").endswith("inv_x1.cdl: .SUBCKT inv_x1 has no .ENDS")


# known errors of vorsa build end in one line
@pytest.mark.parametrize("error", [
    RuleError("kit 'ihp-sg13g2' is not installed under PDK_ROOT (/nokit)"),
    ValueError("c2_x1: layout ports differ from the CDL ports"),
    FileNotFoundError(2, "No such file or directory", "build/gds/inv_x1.gds"),
    TieError("build/gds/tap.gds: no tie contact"),
])
def test_build_error_ends_in_one_line(monkeypatch, one_line, error):
    def fail(*args, **kwargs):
        raise error
    monkeypatch.setattr(cli, "build", fail)
    assert cli.main(["build", "--all"]) == 1
    assert one_line("vorsa build: ") == f"vorsa build: {error}"


def test_unknown_cell_ends_in_one_line(one_line):
    with pytest.raises(SystemExit) as stop:
        cli.main(["build", "nokit_inv"])
    assert stop.value.code == 2
    assert "unknown cells: nokit_inv" in one_line("vorsa build: ")


# two builds of the same source give the same bytes
def test_two_builds_are_byte_identical(tmp_path):
    build.build(["inv_x1"], out=tmp_path / "first")
    # GDS timestamps have a resolution of one second
    time.sleep(1.1)
    build.build(["inv_x1"], out=tmp_path / "second")
    written = sorted(path.relative_to(tmp_path / "first") for path in (tmp_path / "first").rglob("*") if path.is_file())
    assert [path for path in written if path.suffix == ".gds"]
    for path in written:
        assert (tmp_path / "first" / path).read_bytes() == (tmp_path / "second" / path).read_bytes(), path


# LEF
def test_lef_has_every_port_and_tap_class(table):
    template = Template(table)
    for name in facts.drawn():
        cell = facts.draw(name, template)
        _, directions = views.read_ports(ROOT / "cells" / name / f"{name}.cdl", name)
        text = views.cell_lef(cell, directions)
        assert all(f"  PIN {port}\n" in text for port in cell.ports)
    assert "CLASS CORE WELLTAP" in views.cell_lef(facts.draw("tap", template), {"VDD": "INOUT", "VSS": "INOUT"})



# c2h_x1 resets its two halves from separate pins
def test_c2h_reset_pins_stay_apart(table):
    cell = facts.draw("c2h_x1", Template(table))
    strip = cell.strips[0]
    gates = {net: [x for key, x in strip.gates.items() if strip.gate_nets[key] == net] for net in ("RN0", "RN1")}
    assert len(gates["RN0"]) == 2 and len(gates["RN1"]) == 2
    assert max(gates["RN0"]) < cell.width // 2 < min(gates["RN1"])

    # each pin is a Metal1 piece of its own, with no Via1 up to a Metal2 join
    metal1 = db.Region(cell.top.begin_shapes_rec(cell.layers["Metal1"])).merged()
    vias = db.Region(cell.top.begin_shapes_rec(cell.layers["Via1"]))
    pieces = []
    for net in ("RN0", "RN1"):
        found = [polygon for polygon in metal1.each() if polygon.inside(cell.labels[net])]
        assert len(found) == 1, net
        assert vias.interacting(db.Region(found[0])).is_empty(), net
        pieces.append(found[0])
    assert pieces[0] != pieces[1]

# kit areas for the comparison
def test_kit_inverter_area_by_hand():
    # sg13g2_inv_1 is 1.44 by 3.78 um in the kit's LEF
    assert build.kit_area(os.environ["PDK_ROOT"], "sg13g2_inv_1") == pytest.approx(5.4432)


def test_kit_area_of_unknown_cell_fails():
    with pytest.raises(ValueError, match="no SIZE"):
        build.kit_area(os.environ["PDK_ROOT"], "sg13g2_nokit_1")


# vorsa check hands signoff's exit code back unchanged
def test_check_passes_exit_code_through(tmp_path, monkeypatch, capfd):
    fake = tmp_path / "signoff"
    fake.write_text("#!/bin/sh\necho \"called with $*\"\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert cli.main(["check", "drc", "lvs"]) == 3
    assert "called with run signoff/vorsa.toml --only drc,lvs" in capfd.readouterr().out


# redundant node pairs against the schematics
def test_project_pairs_name_schematic_nets(table):
    build.check_pairs(table)


def test_pair_with_unknown_net_fails(table):
    broken = copy.deepcopy(table)
    broken.node_pairs["c2h_x1"].value = [["yb0", "yb9", "same"]]
    with pytest.raises(ValueError, match="yb9 not in its schematic"):
        build.check_pairs(broken)


def test_pair_of_net_that_stores_nothing_fails(table):
    broken = copy.deepcopy(table)
    broken.node_pairs["c2h_x1"].value = [["yb0", "n0", "same"]]
    with pytest.raises(ValueError, match="n0 not among its storage nodes"):
        build.check_pairs(broken)


def test_pair_of_undrawn_cell_fails(table):
    broken = copy.deepcopy(table)
    broken.node_pairs["nokit_cell"] = broken.node_pairs["c2h_x1"]
    with pytest.raises(ValueError, match="has no cell folder"):
        build.check_pairs(broken)


def test_schematic_nets_by_hand():
    assert views.read_nets(ROOT / "cells" / "nand2_x1" / "nand2_x1.cdl", "nand2_x1") == {"A", "B", "Y", "VDD", "VSS", "n1"}


# tie figures against the hardening rules
def ties_of(ring_p, ring_n, tap_p, tap_n):
    from vorsa.ties import CellTies, WellTies
    return CellTies("case", WellTies(ring_p, tap_p), WellTies(ring_n, tap_n))


def test_ties_at_limits_pass(table):
    build.check_ties("case", ties_of(3.0, 3.0, 5.0, 5.0), table)


@pytest.mark.parametrize("figures, message", [
    ((3.01, 1.0, 1.0, 1.0), "p tie Activ lies 3.010 um"),
    ((1.0, 3.01, 1.0, 1.0), "n tie Activ lies 3.010 um"),
    ((1.0, 1.0, 5.01, 1.0), "p diffusion lies 5.010 um"),
    ((1.0, 1.0, 1.0, 5.01), "n diffusion lies 5.010 um"),
])
def test_ties_just_past_a_limit_fail(table, figures, message):
    with pytest.raises(ValueError, match=message):
        build.check_ties("case", ties_of(*figures), table)


def test_tap_cell_without_transistors_passes(table):
    build.check_ties("tap", ties_of(0.4, 0.35, None, None), table)


# pair spacing between collecting junctions
def test_pair_spacing_by_hand(table):
    template = Template(table)
    strip = facts.draw("c2h_x1", template).strips[0]
    rows = template.pmos_bottom - template.nmos_top
    # opposite values meet across the rows at no less than the NMOS-to-PMOS distance
    assert strip.spacing("yb0", "y1", "opposite") >= rows
    # same values: yb0 and yb2 drains sit in slots 10 and 22; the least gap is on the PMOS row,
    # whose gates are shorter by ln - lp, so each drain reaches half of that past its slot
    between = strip.edges[22] - strip.edges[11] - (template.ln - template.lp)
    assert strip.spacing("yb0", "yb2", "same") == between


def test_pair_spacing_picks_least_in_both_orders(table):
    strip = facts.draw("c2h_x1", Template(table)).strips[0]
    assert strip.spacing("y1", "y3", "same") == strip.spacing("y3", "y1", "same")
    assert strip.spacing("yb0", "y3", "opposite") == strip.spacing("y3", "yb0", "opposite")


def test_pair_spacing_unknown_relation_or_net_fails(table):
    strip = facts.draw("c2h_x1", Template(table)).strips[0]
    with pytest.raises(ValueError, match="not same or opposite"):
        strip.spacing("yb0", "yb2", "alike")
    with pytest.raises(KeyError, match="no drawn diffusion for yb9"):
        strip.spacing("yb0", "yb9", "same")
