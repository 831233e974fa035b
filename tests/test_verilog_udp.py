# ==============================================================================
# test_verilog_udp.py  Primitives against the facts, unknowns included
# ==============================================================================

import itertools
import re
import subprocess
from pathlib import Path

import pytest

from vorsa import facts

ROOT = Path(__file__).parent.parent
UDP = ROOT / "verilog" / "vorsa_udp.v"
X = "x"

# primitive: (cell, state variable, cell pin of each primitive input)
PRIMITIVES = {
    "vorsa_c2":   ("c2_x1", "IQ", ("RN", "A", "B")),
    "vorsa_c2h":  ("c2h_x1", "IQ", ("RN0", "RN1", "A", "B")),
    "vorsa_rbit": ("rbit_x1", "IQ", ("RN0", "RN1", "E", "R", "S")),
}


def known_next(cell, name, pins, values, stored):
    """Next value at inputs and a stored value of 0 or 1; x at an input that is not legal."""
    levels = dict(zip(pins, values))
    if not facts.is_legal(cell, levels):
        return X
    variable = next(variable for variable in cell.states if variable.name == name)
    if facts.evaluate(variable.set, levels):
        return 1
    return 0 if facts.evaluate(variable.clear, levels) else stored


def expected(cell, name, pins, values, stored):
    """Next value with unknowns: known only where every level of each unknown gives it."""
    found = set()
    for levels in itertools.product(*[(0, 1) if value == X else (value,) for value in values]):
        for level in (0, 1) if stored == X else (stored,):
            found.add(known_next(cell, name, pins, levels, level))
    return found.pop() if len(found) == 1 else X


def moves(cell, name, pins, node):
    """The nodes that one input change leads to from (inputs, stored value)."""
    values, stored = node
    for k in range(len(pins)):
        for level in (0, 1, X):
            if level != values[k]:
                after = values[:k] + (level,) + values[k + 1:]
                yield after, expected(cell, name, pins, after, stored)


def reachable(cell, name, pins):
    """Every (inputs, stored value) that single input changes reach from all unknown."""
    start = ((X,) * len(pins), X)
    found, queue = {start}, [start]
    while queue:
        for item in moves(cell, name, pins, queue.pop()):
            if item not in found:
                found.add(item)
                queue.append(item)
    return found


def walk(cell, name, pins):
    """Single input changes from all unknown that pass every reachable node, each time to the nearest new one."""
    node = ((X,) * len(pins), X)
    left = reachable(cell, name, pins) - {node}
    steps = [node]
    while left:
        before, queue = {node: None}, [node]
        while queue and not left & set(queue):
            following = []
            for here in queue:
                for item in moves(cell, name, pins, here):
                    if item not in before:
                        before[item] = here
                        following.append(item)
            queue = following
        target = min(left & set(queue), key=str)
        path = [target]
        while before[path[-1]] != node:
            path.append(before[path[-1]])
        steps += path[::-1]
        left -= set(path)
        node = target
    return steps


def bench_text(primitive, width, steps):
    lines = ["`timescale 1ns/1ps", "module primitive_tb;", f"    reg  [{width - 1}:0] in;", "    wire out;",
             "    integer errors = 0;", f"    {primitive} dut (out, {', '.join(f'in[{width - 1 - k}]' for k in range(width))});",
             "    task check(input [7:0] number, input expected);", "    begin",
             "        #1;", "        if (out !== expected) begin",
             "            errors = errors + 1;",
             "            $display(\"FAIL step %0d in=%b out=%b expected %b\", number, in, out, expected);",
             "        end", "    end", "    endtask", "    initial begin"]
    for n, (values, stored) in enumerate(steps):
        text = "".join(str(value) for value in values)
        lines.append(f"        in = {width}'b{text}; check({n % 256}, 1'b{stored});")
    lines += ["        $display(\"%0d errors\", errors);", "        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def simulate(source, tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-o", str(image), str(source), str(UDP)], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("primitive", sorted(PRIMITIVES))
def test_primitive_follows_the_facts_through_every_reachable_state(primitive, tmp_path):
    cell_name, name, pins = PRIMITIVES[primitive]
    cell = facts.load(cell_name)
    steps = walk(cell, name, pins)

    # the walk passes through every input and stored value that can be reached
    visited = set(steps)
    assert visited == reachable(cell, name, pins)

    source = tmp_path / "tb.v"
    source.write_text(bench_text(primitive, len(pins), steps))
    output = simulate(source, tmp_path)
    assert re.search(r"^0 errors$", output, re.M), output[:2000]


def test_wrong_expectation_is_caught(tmp_path):
    cell_name, name, pins = PRIMITIVES["vorsa_c2h"]
    steps = walk(facts.load(cell_name), name, pins)[:50]
    values, stored = steps[-1]
    steps[-1] = (values, {0: 1, 1: X, X: 0}[stored])
    source = tmp_path / "tb.v"
    source.write_text(bench_text("vorsa_c2h", len(pins), steps))
    assert re.search(r"^1 errors$", simulate(source, tmp_path), re.M)


def test_illegal_input_gives_unknown():
    cell_name, name, pins = PRIMITIVES["vorsa_rbit"]
    cell = facts.load(cell_name)
    assert expected(cell, name, pins, (1, 1, 1, 1, 1), 0) == X
    assert expected(cell, name, pins, (1, 1, 1, X, 1), 0) == X
    assert expected(cell, name, pins, (1, 1, 1, X, 0), 0) == 0


def test_unknown_reset_pin_by_hand():
    cell_name, name, pins = PRIMITIVES["vorsa_c2h"]
    cell = facts.load(cell_name)
    # RN0 unknown with RN1 low: either both low (clear) or one low (hold)
    assert expected(cell, name, pins, (X, 0, 1, 1), 0) == 0
    assert expected(cell, name, pins, (X, 0, 1, 1), 1) == X
    # RN0 unknown with RN1 high and A = B = 1: either a set or a blocked set
    assert expected(cell, name, pins, (X, 1, 1, 1), 1) == 1
    assert expected(cell, name, pins, (X, 1, 1, 1), 0) == X
