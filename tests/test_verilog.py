# ==============================================================================
# test_verilog.py  Functional Verilog models of the central cells
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vorsa import facts, views

ROOT = Path(__file__).parent.parent
VERILOG = ROOT / "verilog"
CASES = Path(__file__).parent / "cases" / "verilog"

CELLS      = tuple(facts.folders())
C_ELEMENTS = tuple(name for name in CELLS if facts.load(name).c_element)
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


def test_udp_included_once_with_both_c_elements(tmp_path):
    sources = [VERILOG / "vorsa_udp.v", *(VERILOG / f"{cell}.v" for cell in C_ELEMENTS)]
    assert compile_verilog(sources, tmp_path / "both.vvp") == ""


def test_c_elements_share_one_udp():
    for cell in C_ELEMENTS:
        text = (VERILOG / f"{cell}.v").read_text()
        assert '`include "vorsa_udp.v"' in text
        assert "primitive" not in text
        assert re.search(r"^\s*vorsa_c2\s*\(", text, re.M)


# ports against the schematics
@pytest.mark.parametrize("cell", CELLS)
def test_ports_follow_cdl(cell):
    name, ports, directions = module_ports(VERILOG / f"{cell}.v")
    cdl_ports, cdl_directions = views.read_ports(ROOT / "cells" / cell / f"{cell}.cdl", cell)
    assert name == cell
    assert ports == cdl_ports
    assert directions == cdl_directions


# behaviour
@pytest.mark.parametrize("cell", C_ELEMENTS)
def test_c_element_testbench(cell, tmp_path):
    checks, errors, output = simulate("c_element_tb.v", [cell], tmp_path, defines=[f"CELL={cell}"])
    assert checks > 60
    assert errors == 0, output


def test_gates_testbench(tmp_path):
    checks, errors, output = simulate("gates_tb.v", ["inv_x1", "nand2_x1", "tap"], tmp_path)
    assert checks == 7
    assert errors == 0, output


# broken model
def test_garbled_model_fails(tmp_path):
    with pytest.raises(CompileError, match="syntax error"):
        compile_verilog([CASES / "garbled.v"], tmp_path / "garbled.vvp")
