# ==============================================================================
# test_verilog_lib.py  Specify delays written from Liberty
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from vorsa import facts, verilog

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "verilog_lib"
BAD = CASES / "verilog_lib_bad"
VERILOG = Path(__file__).parent.parent / "verilog"


def specify(text, cell):
    module = re.search(rf"^module {cell} .*?^endmodule", text, re.M | re.S).group(0)
    return re.findall(r"^\s+(.*=>.*);$", module, re.M)


def test_table_point_read_back_by_hand():
    # index_1[2], index_2[2] holds base + 0.2 + 0.02; ss doubles the base; min is tt until ff exists
    text = verilog.write(sorted(GOOD.glob("*.lib")), ["inv_x1", "c2_x1"], VERILOG)
    assert specify(text, "inv_x1") == ["(A => Y) = (1.22:1.22:2.22, 2.22:2.22:4.22)"]
    # the C-element's rise arc (when B & RN) and fall arc (when !B & RN) make one path
    assert specify(text, "c2_x1") == ["(A => Y) = (3.22:3.22:6.22, 4.22:4.22:8.22)"]


def test_file_order_does_not_matter():
    paths = sorted(GOOD.glob("*.lib"))
    assert verilog.write(paths, ["inv_x1"], VERILOG) == verilog.write(paths[::-1], ["inv_x1"], VERILOG)


def test_missing_slow_corner_fails():
    with pytest.raises(verilog.LibertyError, match="need tt and ss"):
        verilog.write([GOOD / "vorsa_tt_case.lib"], ["inv_x1"], VERILOG)


def test_arc_at_one_corner_only_fails(tmp_path):
    shutil.copy(GOOD / "vorsa_tt_case.lib", tmp_path)
    slow = (GOOD / "vorsa_ss_case.lib").read_text().replace('related_pin : "A";\n        when : "!B & RN";',
                                                            'related_pin : "A";\n        when : "!B";')
    (tmp_path / "vorsa_ss_case.lib").write_text(slow)
    with pytest.raises(verilog.LibertyError, match="missing at a corner"):
        verilog.write(sorted(tmp_path.glob("*.lib")), ["c2_x1"], VERILOG)


def test_ragged_table_fails():
    with pytest.raises(verilog.LibertyError, match="table is not 3 by 3"):
        verilog.arcs(verilog.parse((BAD / "vorsa_tt_ragged.lib").read_text()))


def test_garbled_liberty_fails():
    with pytest.raises(verilog.LibertyError):
        verilog.parse((BAD / "vorsa_tt_garbled.lib").read_text())


def test_unnamed_corner_fails():
    with pytest.raises(verilog.LibertyError, match="names no corner"):
        verilog.corner_of("nokit_typical.lib")


# the committed library Verilog against the committed Liberty
PATHS = {"inv_x1": 1, "nand2_x1": 2, "c2_x1": 3, "c2h_x1": 4, "rbit_x1": 15}


def test_committed_specify_reads_back_from_liberty():
    root = VERILOG.parent
    libraries = {path: verilog.parse(path.read_text()) for path in sorted((root / "lib").glob("vorsa_*.lib"))}
    delays = verilog.triplets(libraries)
    text = (VERILOG / "vorsa.v").read_text()
    drawn = facts.drawn()
    for cell, count in PATHS.items():
        if cell not in drawn:
            assert not re.search(rf"^module {cell} ", text, re.M)
            continue
        lines = specify(text, cell)
        found = verilog.paths(delays, cell)
        assert len(lines) == len(found) == count
        for (related, pin), slot in found.items():
            prefix = f"({related} => {pin}) = "
            line = next(line for line in lines if line.startswith(prefix))
            values = line[len(prefix):].strip("()").split(", ")
            edges = [edge for edge in ("rise", "fall") if edge in slot]
            assert len(values) == len(edges)
            for value, edge in zip(values, edges):
                assert [float(v) for v in value.split(":")] == pytest.approx(slot[edge], rel=1e-3)


# picks and broken inputs
def entry(typical):
    return (typical, typical, typical * 2)


def test_slowest_arc_kept_in_both_orders():
    first = {("c", "Y", "A", "B"): {"rise": entry(0.3)}, ("c", "Y", "A", "!B"): {"fall": entry(0.2)},
             ("c", "Y", "A", "C"): {"rise": entry(0.5)}}
    second = dict(reversed(list(first.items())))
    for delays in (first, second):
        assert verilog.paths(delays, "c")[("A", "Y")] == {"rise": entry(0.5), "fall": entry(0.2)}


def test_path_with_one_edge_gets_one_delay():
    # R of rbit_x1 only ever takes Q low
    delays = {("c", "Q", "R", "E", "combinational_fall"): {"fall": entry(0.3)},
              ("c", "Q", "R", "!E", "combinational_fall"): {"fall": entry(0.4)}}
    assert verilog.specify_lines(delays, "c") == ["        (R => Q) = (0.4:0.4:0.8);"]


def test_two_arcs_of_one_kind_and_condition_fail(tmp_path):
    text = (GOOD / "vorsa_tt_case.lib").read_text()
    start = text.index("      timing () {")
    end = text.index("\n      }\n", start) + len("\n      }\n")
    doubled = text[:end] + text[start:end] + text[end:]
    with pytest.raises(verilog.LibertyError, match="two arcs A to Y of inv_x1"):
        verilog.triplets({GOOD / "vorsa_tt_case.lib": verilog.parse(doubled),
                          GOOD / "vorsa_ss_case.lib": verilog.parse((GOOD / "vorsa_ss_case.lib").read_text())})


def test_two_files_of_one_corner_fail(tmp_path):
    for name in ("vorsa_tt_case.lib", "vorsa_ss_case.lib"):
        shutil.copy(GOOD / name, tmp_path)
    shutil.copy(GOOD / "vorsa_tt_case.lib", tmp_path / "vorsa_tt_again.lib")
    with pytest.raises(verilog.LibertyError, match="two Liberty files of corner tt"):
        verilog.write(sorted(tmp_path.glob("*.lib")), ["inv_x1"], VERILOG)


def test_arc_at_slow_corner_only_fails(tmp_path):
    shutil.copy(GOOD / "vorsa_tt_case.lib", tmp_path)
    slow = (GOOD / "vorsa_ss_case.lib").read_text().replace('when : "!B & RN";', 'when : "!B & RN & A";')
    (tmp_path / "vorsa_ss_case.lib").write_text(slow)
    with pytest.raises(verilog.LibertyError, match="missing at a corner"):
        verilog.write(sorted(tmp_path.glob("*.lib")), ["c2_x1"], VERILOG)


# simulated path delays against the table point
BENCHES = {
    "c2_x1": ("specify_tb.v", {f"{pin}_{edge}": (pin.upper(), "Y", edge) for pin in ("a", "b", "rn")
                               for edge in ("rise", "fall")}),
    "c2h_x1": ("specify_c2h_tb.v", {f"{pin}_{edge}": (pin.upper(), "Y", edge) for pin in ("a", "b", "rn0", "rn1")
                                    for edge in ("rise", "fall")}),
    "rbit_x1": ("specify_rbit_tb.v", {"e_rise_q": ("E", "Q", "rise"), "e_fall_q": ("E", "Q", "fall"),
                                      "r_rise_q": ("R", "Q", "fall"), "s_rise_q": ("S", "Q", "rise"),
                                      "s_fall_i": ("S", "I", "fall")}),
}


UNDRAWN = pytest.mark.xfail(strict=True, reason="rbit_x1 has no layout yet, so no Liberty and no model in vorsa.v")


@pytest.mark.parametrize("cell", [pytest.param(name, marks=UNDRAWN) if name not in facts.drawn() else name
                                  for name in sorted(BENCHES)])
@pytest.mark.parametrize("corner, column", [("typ", 1), ("max", 2)])
def test_simulated_delays_equal_the_table_point(tmp_path, cell, corner, column):
    import subprocess
    root = VERILOG.parent
    libraries = {path: verilog.parse(path.read_text()) for path in sorted((root / "lib").glob("vorsa_*.lib"))}
    expected = verilog.paths(verilog.triplets(libraries), cell)
    bench, measures = BENCHES[cell]
    binary = tmp_path / "tb"
    subprocess.run(["iverilog", "-gspecify", "-T", corner, "-o", str(binary),
                    str(CASES / "verilog" / bench), str(VERILOG / "vorsa.v")], check=True,
                   capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    measured = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = ([\d.]+)$", output, re.M))
    assert set(measured) == set(measures)
    for name, (related, pin, edge) in measures.items():
        slot = expected[(related, pin)]
        value = slot[edge] if edge in slot else next(iter(slot.values()))
        assert measured[name] == pytest.approx(value[column], abs=1e-3)


# the writer on Liberty of the storage cells, before any run has written it
def stand_in_liberty(corner, scale):
    """Liberty of c2h_x1 and rbit_x1 as lib writes it, each arc's delays its own number times scale."""
    from vorsa import lib

    loads = (0.001, 0.01, 0.02, 0.04, 0.08, 0.16, 0.3)
    cells = []
    for name in ("c2h_x1", "rbit_x1"):
        cell = lib.CELLS[name]
        arcs = []
        for n, arc in enumerate(cell.arcs):
            grid = [[scale * (1 + n / 100)] * 7 for _ in range(7)]
            tables = {}
            for sense in ("rise", "fall"):
                if getattr(arc, sense):
                    tables.update({f"cell_{sense}": grid, f"{sense}_transition": grid, f"{sense}_power": grid})
            arcs.append((arc, tables))
        cells.append(lib.CellData(name, 10.0, loads, {pin: {"rise": 0.01, "fall": 0.01} for pin in cell.inputs},
                                  arcs, [(state.when, 1.0) for state in lib.leakage_states(cell)]))
    return lib.liberty(lib.CORNERS[corner], cells)


def test_writer_gives_every_output_its_paths(tmp_path):
    import subprocess

    for corner, scale in (("tt", 1.0), ("ss", 2.0)):
        (tmp_path / f"vorsa_{corner}_case.lib").write_text(stand_in_liberty(corner, scale))
    text = verilog.write(sorted(tmp_path.glob("*.lib")), ["c2h_x1", "rbit_x1"], VERILOG)
    assert len(specify(text, "c2h_x1")) == 4 and len(specify(text, "rbit_x1")) == 15
    assert re.search(r"^        \(R => Q\) = \([\d.:]+\);$", text, re.M)
    (tmp_path / "vorsa.v").write_text(text)

    binary = tmp_path / "tb"
    subprocess.run(["iverilog", "-gspecify", "-T", "max", "-o", str(binary),
                    str(CASES / "verilog" / "specify_rbit_tb.v"), str(tmp_path / "vorsa.v")], check=True,
                   capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    measured = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = ([\d.]+)$", output, re.M))
    libraries = {path: verilog.parse(path.read_text()) for path in sorted(tmp_path.glob("*.lib"))}
    expected = verilog.paths(verilog.triplets(libraries), "rbit_x1")
    for name, (related, pin, edge) in BENCHES["rbit_x1"][1].items():
        slot = expected[(related, pin)]
        assert measured[name] == pytest.approx((slot[edge] if edge in slot else next(iter(slot.values())))[2],
                                               abs=1e-3)
