# ==============================================================================
# test_verilog.py  Functional Verilog models of the cells
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vorsa import cstate, facts, views

ROOT = Path(__file__).parent.parent
VERILOG = ROOT / "verilog"
CASES = Path(__file__).parent / "cases" / "verilog"

CELLS      = tuple(facts.folders())
STORING    = tuple(name for name in CELLS if facts.load(name).sequential)
PRIMITIVES = {"c2_x1": "vorsa_c2", "c2h_x1": "vorsa_c2h", "rbit_x1": "vorsa_rbit"}
KINDS      = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


class CompileError(Exception):
    pass


def compile_verilog(sources, image, cwd=ROOT, include="verilog", defines=()):
    command = ["iverilog", "-Wall", "-o", str(image)]
    if include:
        command += ["-I", str(include)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise CompileError(result.stderr.strip() or f"iverilog exit code {result.returncode}")
    return result.stderr


def simulate(testbench, cells, tmp_path, defines=()):
    image = tmp_path / "sim.vvp"
    sources = [CASES / testbench, *(VERILOG / f"{cell}.v" for cell in cells)]
    assert compile_verilog(sources, image, defines=defines) == ""
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    summary = re.search(r"^(\d+) checks, (\d+) errors$", result.stdout, re.M)
    assert summary, result.stdout
    return int(summary.group(1)), int(summary.group(2)), result.stdout


def module_ports(path):
    text = path.read_text()
    header = re.search(r"^module\s+(\w+)\s*\(([^)]*)\)\s*;", text, re.M)
    ports = [port.strip() for port in header.group(2).split(",")]
    directions = {}
    for kind, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", text, re.M):
        for name in names.split(","):
            directions[name.strip()] = KINDS[kind]
    return header.group(1), ports, directions


# tools
def test_iverilog_is_installed():
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    assert shutil.which("vvp"), "vvp is not on PATH"


# each cell file on its own
@pytest.mark.parametrize("cell", CELLS)
def test_cell_compiles_from_root(cell, tmp_path):
    assert compile_verilog([f"verilog/{cell}.v"], tmp_path / "cell.vvp") == ""


@pytest.mark.parametrize("cell", CELLS)
def test_cell_compiles_inside_verilog(cell, tmp_path):
    assert compile_verilog([f"{cell}.v"], tmp_path / "cell.vvp", cwd=VERILOG, include=None) == ""


def test_udp_included_once_with_every_storage_cell(tmp_path):
    sources = [VERILOG / "vorsa_udp.v", *(VERILOG / f"{cell}.v" for cell in STORING)]
    assert compile_verilog(sources, tmp_path / "all.vvp") == ""


def test_storage_cells_take_their_primitives_from_one_file():
    assert set(STORING) == set(PRIMITIVES)
    for cell in STORING:
        text = (VERILOG / f"{cell}.v").read_text()
        assert '`include "vorsa_udp.v"' in text
        assert "primitive" not in text
        uses = re.findall(r"^\s*(vorsa_\w+)\s*\(", text, re.M)
        assert set(uses) == {PRIMITIVES[cell]}
    # both rails of the register bit come from one primitive, R and S swapped
    text = (VERILOG / "rbit_x1.v").read_text()
    assert "vorsa_rbit (state, RN0, RN1, E, R, S);" in text
    assert "vorsa_rbit (state_b, RN0, RN1, E, S, R);" in text


# ports against the schematics
@pytest.mark.parametrize("cell", CELLS)
def test_ports_follow_cdl(cell):
    name, ports, directions = module_ports(VERILOG / f"{cell}.v")
    cdl_ports, cdl_directions = views.read_ports(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    assert name == cell
    assert ports == cdl_ports
    assert directions == cdl_directions


# behaviour
def test_c_element_testbench(tmp_path):
    checks, errors, output = simulate("c_element_tb.v", ["c2_x1"], tmp_path, defines=["CELL=c2_x1"])
    assert checks > 60
    assert errors == 0, output


def test_split_reset_testbench(tmp_path):
    checks, errors, output = simulate("c2h_tb.v", ["c2h_x1"], tmp_path)
    assert checks > 40
    assert errors == 0, output


def test_register_bit_testbench(tmp_path):
    checks, errors, output = simulate("rbit_tb.v", ["rbit_x1"], tmp_path)
    assert checks > 40
    assert errors == 0, output
    assert "R3 Q=1 QB=0 I=1" in output


def tour_bench(cell):
    """A testbench that drives a cell through the tour of cstate and checks every output after each vector."""
    found = facts.load(cell)
    items = cstate.tour(found)
    inputs, outputs = found.inputs, found.outputs
    lines = ["`timescale 1ns/1ps", "module tour_tb;", f"    reg {', '.join(pin.lower() for pin in inputs)};",
             f"    wire {', '.join(pin.lower() for pin in outputs)};", "    supply1 vdd;", "    supply0 vss;",
             "    integer checks = 0;", "    integer errors = 0;",
             f"    {cell} dut ({', '.join(f'.{pin}({pin.lower()})' for pin in inputs + outputs)}, .VDD(vdd), .VSS(vss));",
             "    task check(input integer number, input [7:0] found, input [7:0] expected);", "    begin",
             "        checks = checks + 1;", "        if (found !== expected) begin", "            errors = errors + 1;",
             "            $display(\"FAIL vector %0d outputs %b expected %b\", number, found, expected);",
             "        end", "    end", "    endtask", "    initial begin"]
    previous = None
    for n, (levels, _, expected) in enumerate(items):
        for pin in inputs:
            if previous is None or previous[pin] != levels[pin]:
                lines.append(f"        {pin.lower()} = 1'b{levels[pin]};")
        previous = levels
        word = "".join(str(expected[pin]) for pin in outputs)
        lines.append(f"        #1 check({n}, {{{', '.join(pin.lower() for pin in outputs)}}}, {len(outputs)}'b{word});")
    lines += ["        $display(\"%0d checks, %0d errors\", checks, errors);", "        $finish;", "    end",
              "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("cell", STORING)
def test_every_legal_change_from_every_reachable_state(cell, tmp_path):
    bench = tmp_path / "tour_tb.v"
    bench.write_text(tour_bench(cell))
    image = tmp_path / "tour.vvp"
    assert compile_verilog([bench, VERILOG / f"{cell}.v"], image) == ""
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    summary = re.search(r"^(\d+) checks, (\d+) errors$", result.stdout, re.M)
    assert summary and int(summary.group(1)) == len(cstate.tour(facts.load(cell)))
    assert summary.group(2) == "0", result.stdout[:2000]


def test_gates_testbench(tmp_path):
    checks, errors, output = simulate("gates_tb.v", ["inv_x1", "nand2_x1", "tap"], tmp_path)
    assert checks == 7
    assert errors == 0, output


# broken model
def test_garbled_model_fails(tmp_path):
    with pytest.raises(CompileError, match="syntax error"):
        compile_verilog([CASES / "garbled.v"], tmp_path / "garbled.vvp")
