# ==============================================================================
# test_verilog_lib.py  Specify delays written from Liberty
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from vorsa import verilog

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
    assert sorted(specify(text, "c2_x1")) == [
        "if (B & RN) (A => Y) = (3.22:3.22:6.22, 3.22:3.22:6.22)",
        "if (~B & RN) (A => Y) = (4.22:4.22:8.22, 4.22:4.22:8.22)",
    ]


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
def test_committed_specify_reads_back_from_liberty():
    root = VERILOG.parent
    libraries = {path: verilog.parse(path.read_text()) for path in sorted((root / "lib").glob("vorsa_*.lib"))}
    delays = verilog.triplets(libraries)
    text = (VERILOG / "vorsa.v").read_text()
    checked = 0
    for (cell, pin, related, when), entry in delays.items():
        lines = specify(text, cell)
        prefix = verilog.condition(when) + f"({related} => {pin}) = ("
        line = next(line for line in lines if line.startswith(prefix))
        rise, fall = line[len(prefix):-1].split(", ")
        for written, edge in ((rise, "rise"), (fall, "fall")):
            values = [float(value) for value in written.split(":")]
            table = entry.get(edge) or entry.get("fall" if edge == "rise" else "rise")
            assert values == pytest.approx(table, rel=1e-3)
        checked += 1
    assert checked >= 10
