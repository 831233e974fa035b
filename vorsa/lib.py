# ==============================================================================
# lib.py  Liberty characterisation of the extracted cells
# ==============================================================================

import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vorsa import command, facts, spice
from vorsa.cstate import CORNERS, MODELS, parse
from vorsa.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vorsa.toml"
EXTRACTED = Path("build") / "extracted"
BUILT = Path("build") / "lib"
COMMITTED = Path("lib")
RUNS = BUILT / "runs"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# The slew index keeps the kit's ends and is denser at the fast end, where the
# output slew of a lightly loaded cell turns from its own value to the input's.
# The loads run in a geometric series from LOAD_FIRST, about half the least
# input capacitance of the library, to the largest load. That one is sized at
# ss, where the drive is weakest, so that no output slew below max_capacitance
# passes the last slew index at either corner.
SLEWS        = (0.0186, 0.05, 0.1, 0.22, 0.6, 1.35, 2.5074)   # ns, 20 to 80 %
LOAD_FIRST   = 0.004        # pF
LOAD_POINTS  = 7
PROBE_CORNER = "ss"
PROBE_LOADS  = (0.1, 0.3)   # pF
PREP_SLEW    = SLEWS[0]     # ns, edges that only set up a side state

DELAY_LEVEL  = 0.5
SLEW_LOW     = 0.2
SLEW_HIGH    = 0.8
RAMP_SHARE   = SLEW_HIGH - SLEW_LOW

# Each ramp is followed by SETTLE plus SETTLE_SLEWS times the output slew that
# the probe line gives at the load, and the largest time step is STEP_SHARE of
# that slew, so light loads get short, finely stepped runs. Probe runs come
# before the drive is known and settle for PROBE_SETTLE. An edge that only sets
# up a side state and moves no output is followed by SETTLE alone.
LEAD         = 1.0          # ns before the first edge
SETTLE       = 3.0          # ns
SETTLE_SLEWS = 4
PROBE_SETTLE = 20.0         # ns
SETTLE_BAND  = 0.01         # of VDD, output at its rail when the next edge starts
TIME_STEP    = 0.002        # ns
STEP_SHARE   = 0.1
STEP_RANGE   = (0.01, 0.2)  # ns, bounds of the largest time step
STEP_LIMIT   = 100000       # time points a transient
SWEEP_POINTS = 11           # dc points of each step on the way into a holding state
HOLD_OHMS    = 1e9          # ties each output to its expected level in leakage runs

# A state that only dynamic storage holds, such as some split reset states of
# c2h_x1, has no dc operating point: the dc run loses it. Its supply current is
# then read at the end of a transient that enters it, LEAK_STEP a vector and
# LEAK_SETTLE after the last, as the mean over each of the last two windows,
# which may differ by LEAK_DRIFT at most.
LEAK_STEP    = 20.0         # ns
LEAK_SETTLE  = 200.0        # ns
LEAK_WINDOW  = 20.0         # ns
LEAK_DRIFT   = 0.01
LEAK_MAXSTEP = 1.0          # ns
OPTIONS      = "method=gear reltol=1e-4 trtol=1"

CAPACITANCE_POINT = (3, 3)  # (slew, load) index at which pin capacitance is read

NETS = {"VDD": "vdd", "VSS": "vss"}
SPLIT_RESET = ("RN0", "RN1")


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Active-low reset pins are named RN, or RN and a digit where each half of the storage has its own.
RESET_PIN = re.compile(r"RN\d*")

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Step:
    pin: str
    level: int
    measured: bool = False


@dataclass(frozen=True)
class Case:
    """An input sequence from a start vector that fixes the state alone.

    back leads to the start again between two slews of one run; None takes each
    changed pin back in input order.
    """
    name: str
    start: dict
    steps: tuple
    back: tuple = None


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    kind: str = "combinational"
    when: str = ""
    rise: tuple = ()
    fall: tuple = ()
    output: str = ""


@dataclass(frozen=True)
class TimingModel:
    """A cell as characterisation sees it: its facts, the cases that move its outputs and its arcs."""
    name: str
    facts: object = None
    inputs: tuple = ()
    outputs: tuple = ()
    function: str = ""
    statetable: tuple = ()
    cases: tuple = ()
    arcs: tuple = ()

    @property
    def states(self):
        return self.facts.state_names if self.facts else ()


@dataclass(frozen=True)
class Standing:
    """An input vector with a stored state that it holds, and a way into it.

    The path starts at a vector that forces the state and keeps the state at
    every later vector, so the state is set once and then only held.
    """
    levels: dict
    state: dict
    start: dict
    path: tuple


def reset_pins(cell):
    return tuple(pin for pin in cell.inputs if RESET_PIN.fullmatch(pin))


def allows(when, levels):
    """Whether a `when` of literals joined by & holds at levels; pins it does not name may take any level."""
    for literal in filter(None, when.split("&")):
        pin = literal.strip().removeprefix("!")
        if pin not in levels:
            continue
        if levels[pin] != (0 if literal.strip().startswith("!") else 1):
            return False
    return True


def levels_when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def bits(levels, names):
    return "".join(str(levels[name]) for name in names)


def standings(cell):
    """Every input vector and stored state that single legal input changes reach, in counting order."""
    legal = [levels for levels in facts.vectors(cell.inputs) if facts.is_legal(cell, levels)]
    found = {}
    for levels in legal:
        state = facts.step(cell, levels, None)
        if None not in state.values():
            found[(bits(levels, cell.inputs), bits(state, cell.state_names))] = Standing(levels, state, levels, ())
    queue = list(found.values())
    while queue:
        here = queue.pop(0)
        for pin in cell.inputs:
            levels = dict(here.levels, **{pin: 1 - here.levels[pin]})
            if not facts.is_legal(cell, levels) or facts.step(cell, levels, here.state) != here.state:
                continue
            key = (bits(levels, cell.inputs), bits(here.state, cell.state_names))
            if key not in found:
                found[key] = Standing(levels, here.state, here.start, here.path + (Step(pin, levels[pin]),))
                queue.append(found[key])
    return [found[key] for key in sorted(found)]


def edge_outputs(cell, standing, pin):
    """Outputs before and after pin changes from a standing, or None where the new vector is illegal."""
    levels = dict(standing.levels, **{pin: 1 - standing.levels[pin]})
    if not facts.is_legal(cell, levels):
        return None
    state = facts.step(cell, levels, standing.state)
    return facts.output_levels(cell, standing.levels, standing.state), facts.output_levels(cell, levels, state)


def edge_name(level):
    """Edge of a pin that leaves level."""
    return "rise" if level == 0 else "fall"


def case_name(cell, standing, pin):
    others = [other for other in cell.inputs if other != pin]
    return (f"{pin}_{edge_name(standing.levels[pin])}_{bits(standing.levels, others)}_"
            f"{bits(standing.state, cell.state_names)}")


def stored_cases(cell, found):
    """One case for every standing and input whose change moves an output, rising edges first."""
    cases = []
    for pin in cell.inputs:
        for level in (0, 1):
            for standing in found:
                if standing.levels[pin] != level:
                    continue
                effect = edge_outputs(cell, standing, pin)
                if effect is None or effect[0] == effect[1]:
                    continue
                steps = standing.path + (Step(pin, 1 - level, True),)
                back = (Step(pin, level),) + tuple(Step(step.pin, 1 - step.level) for step in reversed(standing.path))
                cases.append(Case(case_name(cell, standing, pin), dict(standing.start), steps, back))
    return cases


def side_kinds(cell, found, pin, level, output, sense):
    """Each side vector of an edge of pin, as 'case', 'block' or 'free' for one output edge.

    A side vector is a case where the edge moves the output this way from some
    standing, blocks where the output stays at the start level of this edge in
    some standing, and is free where the output sits at the end level in every
    standing or the vectors are illegal.
    """
    start = 0 if sense == "rise" else 1
    others = [other for other in cell.inputs if other != pin]
    kinds = {}
    for side in facts.vectors(others):
        marks = set()
        for standing in found:
            if standing.levels[pin] != level or any(standing.levels[other] != side[other] for other in others):
                continue
            effect = edge_outputs(cell, standing, pin)
            if effect is None:
                continue
            if moves_output(cell, standing, pin, output, sense):
                marks.add("case")
            elif (effect[0][output], effect[1][output]) != (1 - start, 1 - start):
                marks.add("block")
        if marks == {"case", "block"}:
            raise ValueError(f"{cell.name}: {pin} {edge_name(level)} moves {output} from some stored states at "
                             f"{levels_when(side)} and not from others, which no `when` of inputs tells apart")
        kinds[tuple(side[other] for other in others)] = marks.pop() if marks else "free"
    return others, kinds


def cube_vectors(cube):
    return set(itertools.product(*[(0, 1) if value is None else (value,) for value in cube]))


def cover(kinds):
    """Fewest disjoint cubes that hold every case vector and no blocked one; the tightest of those."""
    width = len(next(iter(kinds)))
    cases = {vector for vector, kind in kinds.items() if kind == "case"}
    cubes = []
    for cube in itertools.product((0, 1, None), repeat=width):
        held = cube_vectors(cube)
        if held & cases and all(kinds[vector] != "block" for vector in held):
            cubes.append((cube, held))
    best = None

    def search(left, chosen, taken):
        nonlocal best
        if best and len(chosen) > len(best[0]):
            return
        if not left:
            score = (len(chosen), sum(len(held) for _, held in chosen))
            if best is None or score < best[1]:
                best = (list(chosen), score)
            return
        first = min(left)
        for cube, held in cubes:
            if first in held and not held & taken:
                search(left - held, chosen + [(cube, held)], taken | held)

    search(cases, [], set())
    return [cube for cube, _ in best[0]]


def cube_when(names, cube):
    return "&".join(name if value else f"!{name}" for name, value in zip(names, cube) if value is not None)


def moves_output(cell, standing, pin, output, sense):
    """Whether changing pin at a standing takes the output across in sense."""
    effect = edge_outputs(cell, standing, pin)
    start = 0 if sense == "rise" else 1
    return effect is not None and (effect[0][output], effect[1][output]) == (start, 1 - start)


def stored_arcs(cell, found):
    """Arcs of a cell that stores, each holding every case that its `when` allows."""
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            found_arcs = []
            for sense in EDGES:
                for level in (0, 1):
                    others, kinds = side_kinds(cell, found, pin, level, output, sense)
                    if "case" not in kinds.values():
                        continue
                    for cube in cover(kinds):
                        held = cube_vectors(cube)
                        chosen = tuple(case_name(cell, standing, pin) for standing in found
                                       if standing.levels[pin] == level
                                       and tuple(standing.levels[other] for other in others) in held
                                       and moves_output(cell, standing, pin, output, sense))
                        unate = "positive_unate" if edge_name(level) == sense else "negative_unate"
                        if pin in reset_pins(cell) and level == 1 and sense == "fall":
                            kind = "clear"
                        else:
                            kind = f"combinational_{sense}"
                        found_arcs.append(Arc(pin, unate, kind, cube_when(others, cube),
                                              rise=chosen if sense == "rise" else (),
                                              fall=chosen if sense == "fall" else (), output=output))
            arcs += merged(found_arcs)
    return arcs


def merged(arcs):
    """A rise and a fall arc of one pin with equal sense and `when` as one combinational arc."""
    result = []
    for arc in arcs:
        partner = next((other for other in result if (other.kind, arc.kind) == ("combinational_rise",
                        "combinational_fall") and (other.when, other.sense) == (arc.when, arc.sense)), None)
        if partner:
            result[result.index(partner)] = Arc(partner.pin, partner.sense, "combinational", partner.when,
                                                partner.rise, arc.fall, partner.output)
        else:
            result.append(arc)
    return result


def combinational(cell):
    """One case for every side state in which an input moves the output, and one arc an input.

    An arc without a `when` must carry the slowest of its side states, so every
    sensitising side state is a case and the arc takes the slowest of them.
    """
    cases, arcs = [], []
    output = cell.output
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        sides, senses = [], set()
        for side in facts.vectors(others):
            low = facts.evaluate(cell.function, {**side, pin: 0})
            high = facts.evaluate(cell.function, {**side, pin: 1})
            if low != high:
                sides.append(side)
                senses.add("positive_unate" if high > low else "negative_unate")
        if not sides:
            raise ValueError(f"{cell.name}: {pin} never moves {output}")
        if len(senses) > 1:
            raise ValueError(f"{cell.name}: {pin} is binate, which no arc here describes")
        names = []
        for side in sides:
            name = pin if len(sides) == 1 else f"{pin}_{''.join(str(side[other]) for other in others)}"
            names.append(name)
            cases.append(Case(name, {**side, pin: 0}, (Step(pin, 1, True), Step(pin, 0, True))))
        arcs.append(Arc(pin, senses.pop(), rise=tuple(names), fall=tuple(names), output=output))
    return tuple(cases), tuple(arcs)


# ------------------------------------------------------------------------------
# Statetable
# ------------------------------------------------------------------------------

NEXT = {1: "H", 0: "L", None: "N"}


def table_rows(cell):
    """Liberty statetable rows over the legal input vectors, merged into cubes where the next states agree."""
    groups = {}
    for levels in facts.vectors(cell.inputs):
        if facts.is_legal(cell, levels):
            following = tuple(NEXT[value] for value in facts.step(cell, levels, None).values())
            groups.setdefault(following, []).append(tuple(levels.values()))
    rows = []
    for following in sorted(groups, key=lambda code: ["LHN".index(mark) for mark in code]):
        members = set(groups[following])
        taken = set()
        for vector in groups[following]:
            if vector in taken:
                continue
            cube = widest(vector, members - taken)
            taken |= cube_vectors(cube)
            marks = " ".join("-" if value is None else "LH"[value] for value in cube)
            rows.append(f"{marks} : {' '.join('-' * len(cell.states))} : {' '.join(following)}")
    return tuple(rows)


def widest(vector, members):
    """The largest cube through vector inside members; the first in order among equals."""
    best = tuple(vector)
    for free in range(1, len(vector) + 1):
        for places in itertools.combinations(range(len(vector)), free):
            cube = tuple(None if k in places else value for k, value in enumerate(vector))
            if cube_vectors(cube) <= members and len(cube_vectors(cube)) > len(cube_vectors(best)):
                best = cube
    return best


def read_table(rows, inputs, states):
    """Statetable rows as (input marks, state marks, next marks), each checked for its width and marks."""
    found = []
    for row in rows:
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(states), len(states)]:
            raise ValueError(f"statetable row {row!r} is not {len(inputs)} inputs : {len(states)} states : "
                             f"{len(states)} next states")
        if not all(mark in "LH-" for mark in parts[0] + parts[1]) or not all(mark in "LHN-X" for mark in parts[2]):
            raise ValueError(f"statetable row {row!r} holds an unknown mark")
        found.append(tuple(tuple(part) for part in parts))
    return found


def table_step(rows, inputs, states, levels, state):
    """Next state from read statetable rows; exactly one row must match."""
    def fits(marks, values):
        return all(mark == "-" or "LH".index(mark) == values[name] for mark, name in zip(marks, values))

    matches = [row for row in rows if fits(row[0], {pin: levels[pin] for pin in inputs})
               and fits(row[1], {name: state[name] for name in states})]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} statetable rows match {levels_when(levels)}, not one")
    result = {}
    for mark, name in zip(matches[0][2], states):
        if mark not in "LHN":
            raise ValueError(f"statetable gives {name} the next mark {mark}")
        result[name] = state[name] if mark == "N" else "LH".index(mark)
    return result


def check_table(cell, rows):
    """The statetable against the facts at every legal vector and reachable state."""
    read = read_table(rows, cell.inputs, cell.state_names)
    for levels in facts.vectors(cell.inputs):
        if facts.is_legal(cell, levels):
            for state in facts.reachable(cell):
                if table_step(read, cell.inputs, cell.state_names, levels, state) != facts.step(cell, levels, state):
                    raise ValueError(f"{cell.name}: statetable disagrees with the facts at {levels_when(levels)}")


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

def timing_model(cell):
    """Characterisation view of a cell's facts."""
    if not cell.outputs:
        return TimingModel(cell.name, cell)
    if not cell.sequential:
        cases, arcs = combinational(cell)
        return TimingModel(cell.name, cell, cell.inputs, cell.outputs, cell.function, cases=cases, arcs=arcs)
    found = standings(cell)
    cases = stored_cases(cell, found)
    rows = table_rows(cell)
    check_table(cell, rows)
    return TimingModel(cell.name, cell, cell.inputs, cell.outputs, statetable=rows, cases=tuple(cases),
                       arcs=tuple(stored_arcs(cell, found)))


def models():
    return {name: timing_model(cell) for name, cell in facts.every().items()}


CELLS = models()


def library():
    """The cells that have a layout, which signoff extract can give netlists of."""
    drawn = facts.drawn()
    return [cell for name, cell in CELLS.items() if name in drawn]


def walk(cell, case, steps=None):
    """Output levels before and after every step of a case, from the cell's facts."""
    levels = dict(case.start)
    state = facts.step(cell.facts, levels, None)
    outputs = facts.output_levels(cell.facts, levels, state)
    unknown = [pin for pin, level in outputs.items() if level is None]
    if unknown:
        raise ValueError(f"{cell.name} case {case.name}: the start state {case.start} holds, so "
                         f"{', '.join(unknown)} is not known")
    found = [outputs]
    for step in case.steps if steps is None else steps:
        levels[step.pin] = step.level
        if not facts.is_legal(cell.facts, levels):
            raise ValueError(f"{cell.name} case {case.name}: {levels_when(levels)} is not a legal input")
        state = facts.step(cell.facts, levels, state)
        after = facts.output_levels(cell.facts, levels, state)
        if step.measured and after == outputs:
            raise ValueError(f"{cell.name} case {case.name}: measured edge of {step.pin} moves no output")
        outputs = after
        found.append(outputs)
    return found


def case_named(cell, name):
    return next(case for case in cell.cases if case.name == name)


def edge(before, after):
    return "rise" if after > before else "fall"


def moved(before, after):
    """Outputs that change between two output levels, in pin order."""
    return [pin for pin in before if before[pin] != after[pin]]


@dataclass(frozen=True)
class LeakageState:
    when: str
    levels: dict
    outputs: dict
    path: tuple             # vectors from one that forces the state to levels
    state: dict


def leakage_states(cell):
    """Every legal input vector, once for each stored state that it holds."""
    if not cell.facts.sequential:
        return [LeakageState(levels_when(levels), levels, facts.output_levels(cell.facts, levels, None), (levels,), {})
                for levels in facts.vectors(cell.inputs)]
    marks = {text: pin for pin, text in cell.facts.output_functions}
    states = []
    for standing in standings(cell.facts):
        when = levels_when(standing.levels)
        forced = facts.step(cell.facts, standing.levels, None)
        for name in cell.states:
            if forced[name] is None:
                if name not in marks:
                    raise ValueError(f"{cell.name}: {name} is held but no output is that state alone, so no "
                                     f"leakage `when` can name it")
                when += f"&{marks[name]}" if standing.state[name] else f"&!{marks[name]}"
        path = [dict(standing.start)]
        for step in standing.path:
            path.append(dict(path[-1], **{step.pin: step.level}))
        states.append(LeakageState(when, standing.levels,
                                   facts.output_levels(cell.facts, standing.levels, standing.state), tuple(path),
                                   standing.state))
    return states

# ------------------------------------------------------------------------------
# Jobs and decks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    name: str
    kind: str
    cell: str
    corner: str
    netlist: str
    case: str = ""
    slews: tuple = ()
    load: float = 0.0       # pF
    settle: float = 0.0     # ns
    max_step: float = 0.0   # ns


def netlist_ports(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SimulationError(f"{path}: no .subckt {cell}")
    return match.group(1).split()


def header(job, corner, pdk_root):
    return [
        f"* {job.cell} {corner.name} {job.name}",
        f".lib \"{Path(pdk_root) / MODELS}\" {corner.section}",
        f".temp {corner.temperature:g}",
        f".option {OPTIONS}",
        f".include \"{job.netlist}\"",
        "",
    ]


def instance(job, cell):
    ports = netlist_ports(job.netlist, job.cell)
    known = set(cell.inputs) | set(cell.outputs) | set(NETS)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise SimulationError(f"{job.cell}: ports {unknown} are not known to the bench")
    return f"XDUT {' '.join(NETS.get(port, port.lower()) for port in ports)} {job.cell}"


@dataclass
class Edge:
    """One step of a timed run, times in ns; step is its index in the case, None on the way back."""
    pin: str
    level: int
    start: float
    ramp: float
    end: float
    before: dict
    after: dict
    measured: bool
    slew: int
    step: int

    @property
    def moved(self):
        return moved(self.before, self.after)


def back_steps(cell, case):
    """Steps from the end of a case to its start."""
    if case.back is not None:
        return case.back
    levels = dict(case.start)
    for step in case.steps:
        levels[step.pin] = step.level
    return tuple(Step(pin, case.start[pin]) for pin in cell.inputs if levels[pin] != case.start[pin])


def schedule(cell, case, slews, settle):
    """The case once for each input slew, led back to its start in between."""
    back = back_steps(cell, case)
    order = []
    for i in range(len(slews)):
        order += [(i, None, step) for step in (back if i else ())]
        order += [(i, j, step) for j, step in enumerate(case.steps)]
    outputs = walk(cell, case, [step for _, _, step in order])
    edges = []
    time = LEAD
    for n, (i, j, step) in enumerate(order):
        ramp = (slews[i] if step.measured else PREP_SLEW) / RAMP_SHARE

        # an edge that only sets up a side state and moves no output waits for the inner nodes alone
        quiet = not step.measured and outputs[n] == outputs[n + 1]
        end = time + ramp + (min(settle, SETTLE) if quiet else settle)
        edges.append(Edge(step.pin, step.level, time, ramp, end, outputs[n], outputs[n + 1], step.measured, i, j))
        time = end
    return edges


def stop_time(edges):
    """End of a timed run in ns, a lead past its last step so that every value lies inside."""
    return edges[-1].end + LEAD


def input_waves(cell, case, edges, vdd):
    waves = {}
    for pin in cell.inputs:
        level = case.start[pin]
        points = [(0.0, level * vdd)]
        for item in edges:
            if item.pin == pin:
                points += [(item.start, level * vdd), (item.start + item.ramp, item.level * vdd)]
                level = item.level
        waves[pin] = points
    return waves


def pwl(points):
    return "PWL(" + " ".join(f"{t * 1e-9:.9g} {v:.6g}" for t, v in points) + ")"


STEP_FIGURES   = ("charge", "input", "quiet", "prior")
OUTPUT_FIGURES = ("cross", "low", "high")


def timing_names(cell, edges):
    """Values printed by a timed run: its end time, then the figures of each step."""
    names = ["tend"]
    for n, item in enumerate(edges):
        names += [f"level_{n}_{output.lower()}" for output in cell.outputs]
        if item.measured:
            names += [f"{label}_{n}_{output.lower()}" for output in item.moved for label in OUTPUT_FIGURES]
            names += [f"{label}_{n}" for label in STEP_FIGURES]
    return names


def timing_deck(job, corner, pdk_root, overrun=0.0):
    cell = CELLS[job.cell]
    case = case_named(cell, job.case)
    edges = schedule(cell, case, job.slews, job.settle)
    vdd = corner.vdd

    lines = header(job, corner, pdk_root)
    lines += [instance(job, cell), f"VVDD vdd 0 {vdd:g}", "VVSS vss 0 0"]
    waves = input_waves(cell, case, edges, vdd)
    lines += [f"V{pin} {pin.lower()} 0 {pwl(waves[pin])}" for pin in cell.inputs]
    lines += [f"CLOAD{output} {output.lower()} 0 {job.load:g}p" for output in cell.outputs]
    lines += ["", ".control", f"stop after {STEP_LIMIT}"]
    lines += [f"tran {TIME_STEP:g}n {stop_time(edges) + overrun:.9g}n 0 {job.max_step:g}n",
              "let tend = time[length(time) - 1]"]

    for n, item in enumerate(edges):
        start, end = f"{item.start:.9g}n", f"{item.end:.9g}n"
        lines += [f"meas tran level_{n}_{output.lower()} find v({output.lower()}) at={end}" for output in cell.outputs]
        if not item.measured:
            continue
        for output in item.moved:
            sense = edge(item.before[output], item.after[output])
            for label, share in (("cross", DELAY_LEVEL), ("low", SLEW_LOW), ("high", SLEW_HIGH)):
                lines.append(f"meas tran {label}_{n}_{output.lower()} when v({output.lower()})={share * vdd:.6g} "
                             f"{sense}=1 td={start}")
        lines += [
            f"meas tran charge_{n} integ i(vvdd) from={start} to={end}",
            f"meas tran input_{n} integ i(v{item.pin.lower()}) from={start} to={end}",
            f"meas tran quiet_{n} find i(vvdd) at={end}",
            f"meas tran prior_{n} find i(vvdd) at={start}",
        ]
    lines += [f"print {name}" for name in timing_names(cell, edges)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), edges


def leakage_deck(job, corner, pdk_root):
    """A dc run into one leakage state along its path, then the supply current there.

    Each output is tied to its expected level through HOLD_OHMS. A driven output
    overrides it, and an output that the cell leaves floating, as c2h_x1 does
    while only one reset pin is low, rests there instead of at a level set by
    the leakage of its off transistors.
    """
    cell = CELLS[job.cell]
    state = leakage_states(cell)[int(job.case)]
    vdd = corner.vdd
    lines = header(job, corner, pdk_root)
    lines += [instance(job, cell), f"VVDD vdd 0 {vdd:g}", "VVSS vss 0 0"]
    levels = {pin: [vector[pin] for vector in state.path] for pin in cell.inputs}
    held = [facts.output_levels(cell.facts, vector, state.state) for vector in state.path]
    levels.update({f"hold_{output}": [found[output] for found in held] for output in cell.outputs})
    if len(state.path) == 1:
        lines += [f"V{name} {name.lower()} 0 {values[0] * vdd:g}" for name, values in levels.items()]
    else:
        lines.append("VPATH path 0 0")
        for name, values in levels.items():
            points = ", ".join(f"{k}, {value * vdd:g}" for k, value in enumerate(values))
            lines.append(f"B{name} {name.lower()} 0 V = pwl(v(path), {points})")
    lines += [f"RHOLD{output} {output.lower()} hold_{output.lower()} {HOLD_OHMS:g}" for output in cell.outputs]
    lines += ["", ".control"]

    if len(state.path) == 1:
        lines += ["op", f"let leak = -{vdd:g} * i(vvdd)"]
        lines += [f"let level_{output.lower()} = v({output.lower()})" for output in cell.outputs]
    else:
        lines += [f"dc vpath 0 {len(state.path) - 1} {1 / (SWEEP_POINTS - 1):g}",
                  f"let leak = -{vdd:g} * i(vvdd)[length(i(vvdd)) - 1]"]
        lines += [f"let level_{output.lower()} = v({output.lower()})[length(v({output.lower()})) - 1]"
                  for output in cell.outputs]
    lines += [f"print {name}" for name in leakage_names(cell)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_names(cell):
    return ["leak"] + [f"level_{output.lower()}" for output in cell.outputs]


def transient_leakage_deck(job, corner, pdk_root):
    """A transient into one leakage state along its path, then the mean supply current of two windows."""
    cell = CELLS[job.cell]
    state = leakage_states(cell)[int(job.case)]
    vdd = corner.vdd
    stop = (len(state.path) - 1) * LEAK_STEP + LEAK_SETTLE
    lines = header(job, corner, pdk_root)
    lines += [instance(job, cell), f"VVDD vdd 0 {vdd:g}", "VVSS vss 0 0"]
    held = [facts.output_levels(cell.facts, vector, state.state) for vector in state.path]
    levels = {pin: [vector[pin] for vector in state.path] for pin in cell.inputs}
    levels.update({f"hold_{output}": [found[output] for found in held] for output in cell.outputs})
    for name, values in levels.items():
        points = [(0.0, values[0] * vdd)]
        for k in range(1, len(values)):
            if values[k] != values[k - 1]:
                points += [(k * LEAK_STEP, values[k - 1] * vdd), (k * LEAK_STEP + PREP_SLEW / RAMP_SHARE,
                                                                   values[k] * vdd)]
        lines.append(f"V{name} {name.lower()} 0 {pwl(points)}")
    lines += [f"RHOLD{output} {output.lower()} hold_{output.lower()} {HOLD_OHMS:g}" for output in cell.outputs]
    lines += [f"CLOAD{output} {output.lower()} 0 {LOAD_FIRST:g}p" for output in cell.outputs]
    lines += ["", ".control", f"stop after {STEP_LIMIT}",
              f"tran {TIME_STEP:g}n {stop:g}n 0 {LEAK_MAXSTEP:g}n",
              "let tend = time[length(time) - 1]",
              f"meas tran early avg i(vvdd) from={stop - 2 * LEAK_WINDOW:g}n to={stop - LEAK_WINDOW:g}n",
              f"meas tran late avg i(vvdd) from={stop - LEAK_WINDOW:g}n to={stop:g}n"]
    lines += [f"meas tran level_{output.lower()} find v({output.lower()}) at={stop:g}n" for output in cell.outputs]
    lines += [f"print {name}" for name in transient_leakage_names(cell)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), stop


def transient_leakage_names(cell):
    return ["tend", "early", "late"] + [f"level_{output.lower()}" for output in cell.outputs]


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run_job(arguments):
    job, folder = arguments
    pdk_root = spice.kit_root()
    corner = CORNERS[job.corner]
    if job.kind == "leakage":
        try:
            return leakage_results(job, corner, spice.run(folder, leakage_deck(job, corner, pdk_root)))
        except StateLost:
            text, stop = transient_leakage_deck(job, corner, pdk_root)
            return transient_leakage_results(job, corner, spice.run(f"{folder}_transient", text), stop)
    text, edges = timing_deck(job, corner, pdk_root)
    try:
        output = spice.run(folder, text)
    except SimulationError:
        # ngspice now and then fails to land its last step on the stop time itself
        # ("Timestep too small" at the stop). The run is repeated once with the
        # stop one time step later, which leaves every measured value inside.
        log = Path(folder) / "ngspice.log"
        if not log.exists() or not failed_at_stop(log.read_text(), stop_time(edges)):
            raise
        text, edges = timing_deck(job, corner, pdk_root, overrun=TIME_STEP)
        output = spice.run(folder, text)
    return timing_results(job, corner, edges, output)


def failed_at_stop(message, stop):
    """Whether ngspice gave up on its time step at the stop time (ns)."""
    match = re.search(r"Timestep too small; time = (\S+?),", message)
    if not match:
        return False
    try:
        time = float(match.group(1)) * 1e9
    except ValueError:
        return False
    return abs(time - stop) <= 1e-6 * stop


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def settled(level, expected, vdd):
    """Whether a level lies within the band of its rail or past it.

    An output that the cell leaves floating, as in a split reset state, can be
    coupled a little past its rail and still holds its value.
    """
    if expected:
        return level >= (1 - SETTLE_BAND) * vdd
    return level <= SETTLE_BAND * vdd


def timing_results(job, corner, edges, output):
    """Delay, slew (ns), energy (pJ) and input charge (pC) of each measured step, by (slew, step, output).

    The energy of a step that moves several outputs is shared equally among them.
    """
    cell = CELLS[job.cell]
    vdd = corner.vdd
    stop = stop_time(edges) * 1e-9

    # a transient cut short by the step limit leaves later values unmeasured
    end_time = parse(output, ["tend"])["tend"]
    if end_time < stop * (1 - 1e-6):
        raise SimulationError(f"{job.name}: stopped at {end_time:.4g} s of {stop:.4g} s, "
                              f"at the limit of {STEP_LIMIT} time points")
    values = parse(output, timing_names(cell, edges))

    results = {}
    for n, item in enumerate(edges):
        where = f"{job.name}: slew {item.slew}, step {item.step} ({item.pin})"
        for pin in cell.outputs:
            level = values[f"level_{n}_{pin.lower()}"]
            if not settled(level, item.after[pin], vdd):
                raise SimulationError(f"{where}: {pin} is {level:.4g} V at the next edge, "
                                      f"not within {SETTLE_BAND:.0%} of {item.after[pin] * vdd:g} V")
        if not item.measured:
            continue
        start, end = item.start * 1e-9, item.end * 1e-9
        figures = {}
        for pin in item.moved:
            for label in OUTPUT_FIGURES:
                time = values[f"{label}_{n}_{pin.lower()}"]
                if not start < time < end:
                    raise SimulationError(f"{where}: {pin} {label} crossing at {time:.4g} s lies outside its step")
            rising = item.after[pin] > item.before[pin]
            low, high = values[f"low_{n}_{pin.lower()}"], values[f"high_{n}_{pin.lower()}"]
            slew = (high - low) * (1 if rising else -1)
            if slew <= 0:
                raise SimulationError(f"{where}: {pin} slew {slew:.4g} s is not positive")
            figures[pin] = (values[f"cross_{n}_{pin.lower()}"] - (start + DELAY_LEVEL * item.ramp * 1e-9), slew,
                            rising)

        # Charge that an input edge couples into VDD through the gates is credited to
        # the supply, so a falling output can take negative energy. Only the sum of
        # the rise and fall energy of a pin is meaningful. The static current is taken
        # as the one before the edge up to the input midpoint and the one after it from
        # there, so that the crowbar current of a split reset state is not counted as
        # switching energy. On c2h_x1 at tt, leaving a split state into 148 fF, the
        # crowbar of 0.42 mA stops within 0.5 ns of the input midpoint and the output
        # crosses 1.6 ns after it, so a split at the output crossing gave a negative
        # energy.
        middle = start + DELAY_LEVEL * item.ramp * 1e-9
        supplied = -vdd * values[f"charge_{n}"]
        static = -vdd * (values[f"prior_{n}"] * (middle - start) + values[f"quiet_{n}"] * (end - middle))
        stored = sum(job.load * 1e-12 * vdd ** 2 for _, _, rising in figures.values() if rising)
        energy = (supplied - static - stored) * 1e12 / len(figures)
        for pin, (delay, slew, _) in figures.items():
            results[(item.slew, item.step, pin)] = {
                "delay": delay * 1e9,
                "slew": slew * 1e9,
                "energy": energy,
                "charge": abs(values[f"input_{n}"]) * 1e12,
            }
    return results


class StateLost(SimulationError):
    pass


def check_levels(job, corner, state, values, error=SimulationError):
    for pin in CELLS[job.cell].outputs:
        level = values[f"level_{pin.lower()}"]
        if not settled(level, state.outputs[pin], corner.vdd):
            raise error(f"{job.name}: state {state.when}: {pin} is {level:.4g} V, "
                        f"not within {SETTLE_BAND:.0%} of {state.outputs[pin] * corner.vdd:g} V")


def leakage_results(job, corner, output):
    """Leakage power in pW of one state, with its `when`; StateLost where the dc run does not hold it."""
    cell = CELLS[job.cell]
    state = leakage_states(cell)[int(job.case)]
    values = parse(output, leakage_names(cell))
    check_levels(job, corner, state, values, StateLost)
    return state.when, values["leak"] * 1e12


def transient_leakage_results(job, corner, output, stop):
    """Leakage power in pW of a state that the dc run lost, from the end of a transient that holds it."""
    cell = CELLS[job.cell]
    state = leakage_states(cell)[int(job.case)]
    values = parse(output, transient_leakage_names(cell))
    if values["tend"] < stop * 1e-9 * (1 - 1e-6):
        raise SimulationError(f"{job.name}: transient stopped at {values['tend']:.4g} s of {stop * 1e-9:.4g} s")
    check_levels(job, corner, state, values)
    early, late = values["early"], values["late"]
    if abs(late - early) > LEAK_DRIFT * abs(late):
        raise SimulationError(f"{job.name}: state {state.when}: the supply current moves from {early:.4g} A to "
                              f"{late:.4g} A over the last windows, so the state has no settled leakage")
    return state.when, -corner.vdd * late * 1e12


def slowest(tables):
    """Point by point, the greatest of several tables of equal shape."""
    if not tables:
        raise ValueError("no table to take the slowest of")
    return [[max(table[i][j] for table in tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


@dataclass(frozen=True)
class Drive:
    loads: tuple
    gradient: float         # ns/pF, output slew against load of the steepest edge

    def settle(self, load):
        return round(SETTLE + SETTLE_SLEWS * self.gradient * load, 4)

    def max_step(self, load):
        low, high = STEP_RANGE
        return float(f"{min(max(STEP_SHARE * self.gradient * load, low), high):.3g}")


def drive(slews):
    """Load index and slew gradient from the output slews (ns) of each probed edge at PROBE_LOADS.

    Each edge is taken as a straight line through its two points. The largest
    load is the least at which some edge reaches the last slew index, and the
    loads between LOAD_FIRST and it are a geometric series.
    """
    low, high = PROBE_LOADS
    limits, gradients = [], []
    for name, (first, second) in sorted(slews.items()):
        gradient = (second - first) / (high - low)
        if gradient <= 0:
            raise SimulationError(f"probe {name}: output slew does not grow with load ({first:.4g}, {second:.4g} ns)")
        gradients.append(gradient)
        limits.append(low + (SLEWS[-1] - first) / gradient)
    largest = math.floor(min(limits) * 1000) / 1000

    # A cell that cannot drive twice the first load within the slew index drives no input
    # of the library.
    if largest < 2 * LOAD_FIRST:
        raise SimulationError(f"largest load {largest:g} pF is below twice the first load {LOAD_FIRST:g} pF")
    steps = LOAD_POINTS - 1
    loads = tuple(float(f"{LOAD_FIRST * (largest / LOAD_FIRST) ** (k / steps):.4g}") for k in range(steps + 1))
    return Drive(loads, max(gradients))



# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class CellData:
    name: str
    area: float
    loads: tuple = ()
    capacitance: dict = field(default_factory=dict)
    arcs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)
    drive: Drive = None


def measured_step(cell, case, pin, sense, output):
    """Index of the one measured step of a case in which pin moves the output in sense."""
    outputs = walk(cell, case)
    found = [j for j, step in enumerate(case.steps)
             if step.measured and step.pin == pin and outputs[j][output] != outputs[j + 1][output]
             and edge(outputs[j][output], outputs[j + 1][output]) == sense]
    if len(found) != 1:
        raise ValueError(f"{cell.name} case {case.name}: {len(found)} measured steps of {pin} that move {output} "
                         f"{sense}, not one")
    return found[0]


def case_table(results, case, step, output, quantity, loads):
    """One quantity of one step over (slew, load); results are keyed by (case, load index)."""
    return [[results[(case, k)][(i, step, output)][quantity] for k in range(loads)] for i in range(len(SLEWS))]


def arc_tables(cell, arc, results, loads):
    """Delay, slew and energy of an arc, each point the greatest over the arc's cases."""
    tables = {}
    for sense, cases in (("rise", arc.rise), ("fall", arc.fall)):
        steps = {name: measured_step(cell, case_named(cell, name), arc.pin, sense, arc.output) for name in cases}
        for quantity, key in (("delay", f"cell_{sense}"), ("slew", f"{sense}_transition"),
                              ("energy", f"{sense}_power")):
            if steps:
                tables[key] = slowest([case_table(results, name, step, arc.output, quantity, loads)
                                       for name, step in steps.items()])
    return tables


def pin_capacitance(cell, results, vdd):
    """Rise and fall capacitance (pF) of each input, from the first case that moves it each way."""
    slew, load = CAPACITANCE_POINT
    capacitance = {}
    for pin in cell.inputs:
        found = {}
        for case in cell.cases:
            levels = dict(case.start)
            for j, step in enumerate(case.steps):
                sense = "rise" if step.level > levels[step.pin] else "fall"
                levels[step.pin] = step.level
                if step.measured and step.pin == pin and sense not in found:
                    figures = [value for key, value in results[(case.name, load)].items() if key[:2] == (slew, j)]
                    found[sense] = figures[0]["charge"] / vdd
        if set(found) != {"rise", "fall"}:
            raise ValueError(f"{cell.name}: no measured case moves {pin} both ways")
        capacitance[pin] = found
    return capacitance


def read_area(lef_path):
    text = Path(lef_path).read_text()
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise ValueError(f"{lef_path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def library_name(corner):
    vdd = f"{corner.vdd:.2f}".replace(".", "p")
    temperature = f"{corner.temperature:g}".replace("-", "m")
    return f"vorsa_{corner.name}_{vdd}V_{temperature}C"


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index_text(values):
    return ", ".join(number(value) for value in values)


def table(name, template, loads, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 (\"{index_text(SLEWS)}\");",
             f"{pad}  index_2 (\"{index_text(loads)}\");",
             f"{pad}  values ( \\"]
    for n, row in enumerate(rows):
        lines.append(f"{pad}    \"{index_text(row)}\"" + (", \\" if n < len(rows) - 1 else " \\"))
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def supply_pins(indent):
    pad = " " * indent
    return [f"{pad}pg_pin (VDD) {{", f"{pad}  pg_type : primary_power;", f"{pad}  voltage_name : \"VDD\";", f"{pad}}}",
            f"{pad}pg_pin (VSS) {{", f"{pad}  pg_type : primary_ground;", f"{pad}  voltage_name : \"VSS\";", f"{pad}}}"]



def output_function(cell, pin):
    """Function lines of an output pin: state_function where it reads a stored state."""
    if not cell.statetable:
        return [f"      function : \"{cell.function}\";"]
    text = dict(cell.facts.output_functions)[pin]
    names = {match.group(1) for match in facts.TOKENS.finditer(text) if match.group(1)}
    if not names & set(cell.states):
        return [f"      function : \"{text}\";"]
    lines = [f"      state_function : \"{text}\";"]
    if text in cell.states:
        lines.append(f"      internal_node : \"{text}\";")
    return lines


def split_reset(when):
    """A leakage state in which the two reset pins of a hardened cell differ."""
    levels = {term.lstrip("!"): not term.startswith("!") for term in when.split("&")}
    return set(SPLIT_RESET) <= set(levels) and levels[SPLIT_RESET[0]] != levels[SPLIT_RESET[1]]


def mean_leakage(states):
    """Mean of (when, value) over the states that a cell can stay in.

    One reset pin low alone lasts a glitch or the skew of the two reset trees, so the
    crowbar current of such a state has its own group but stays out of the mean.
    """
    kept = [value for when, value in states if not split_reset(when)]
    if not kept:
        raise ValueError("no leakage state with the reset pins together")
    return sum(kept) / len(kept)


def cell_text(data):
    cell = CELLS[data.name]
    delay, energy = f"delay_{data.name}", f"energy_{data.name}"
    lines = [f"  cell ({data.name}) {{", f"    area : {number(data.area)};"]
    if not cell.outputs:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
        return lines + supply_pins(4) + ["  }"]

    lines.append(f"    cell_leakage_power : {number(mean_leakage(data.leakage))};")
    lines += supply_pins(4)
    for when, value in data.leakage:
        lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {number(value)};", "    }"]
    if cell.statetable:
        rows = ", \\\n             ".join(cell.statetable)
        lines += [f"    statetable (\"{' '.join(cell.inputs)}\", \"{' '.join(cell.states)}\") {{",
                  f"      table : \"{rows}\";", "    }"]

    for pin in cell.inputs:
        capacitance = data.capacitance[pin]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            "      related_power_pin : \"VDD\";",
            "      related_ground_pin : \"VSS\";",
            f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
            f"      rise_capacitance : {number(capacitance['rise'])};",
            f"      fall_capacitance : {number(capacitance['fall'])};",
            f"      max_transition : {number(SLEWS[-1])};",
            "    }",
        ]

    for output in cell.outputs:
        arcs = [(arc, tables) for arc, tables in data.arcs if arc.output == output]
        lines += [f"    pin ({output}) {{", "      direction : output;"] + output_function(cell, output) + [
            "      related_power_pin : \"VDD\";",
            "      related_ground_pin : \"VSS\";",
            f"      max_capacitance : {number(data.loads[-1])};",
        ]
        for arc, tables in arcs:
            lines += ["      timing () {", f"        related_pin : \"{arc.pin}\";",
                      f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
            if arc.when:
                lines.append(f"        when : \"{arc.when}\";")
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if key in tables:
                    lines += table(key, delay, data.loads, tables[key], 8)
            lines.append("      }")
        for arc, tables in arcs:
            lines += ["      internal_power () {", f"        related_pin : \"{arc.pin}\";"]
            if arc.when:
                lines.append(f"        when : \"{arc.when}\";")
            for key in ("rise_power", "fall_power"):
                if key in tables:
                    lines += table(key, energy, data.loads, tables[key], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def liberty(corner, cells):
    name = library_name(corner)
    operating = name.removeprefix("vorsa_")
    lines = [
        "/* ============================================================================",
        f"   {name}.lib  Liberty of the vorsa cells at {corner.name}",
        "   ============================================================================",
        "",
        "   Generated by vorsa lib (vorsa/lib.py) from the netlists of signoff extract",
        f"   with the kit's {corner.section} models, {corner.vdd:g} V and {corner.temperature:g} C. Do not edit.",
        "*/",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1, pf);",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        f"  default_max_transition : {number(SLEWS[-1])};",
        f"  input_threshold_pct_fall : {DELAY_LEVEL * 100:g};",
        f"  input_threshold_pct_rise : {DELAY_LEVEL * 100:g};",
        f"  output_threshold_pct_fall : {DELAY_LEVEL * 100:g};",
        f"  output_threshold_pct_rise : {DELAY_LEVEL * 100:g};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g};",
        f"  slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temperature:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({operating}) {{",
        "    process : 1;",
        f"    temperature : {corner.temperature:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {operating};",
    ]
    for data in cells:
        if not data.loads:
            continue
        for kind, template, variable in (("lu_table_template", f"delay_{data.name}", "input_net_transition"),
                                         ("power_lut_template", f"energy_{data.name}", "input_transition_time")):
            lines += [f"  {kind} ({template}) {{",
                      f"    variable_1 : {variable};",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 (\"{index_text(SLEWS)}\");",
                      f"    index_2 (\"{index_text(data.loads)}\");",
                      "  }"]
    for data in cells:
        lines += cell_text(data)
    lines += ["}", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def extract(names, root):
    command = ["signoff", "extract", CONFIG, *names, "--to", str(EXTRACTED)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")


def probe_jobs(root, corner_folder):
    jobs = []
    for cell in library():
        for case in cell.cases:
            for k, load in enumerate(PROBE_LOADS):
                job = Job(f"probe_{cell.name}_{case.name}_c{k}", "timing", cell.name, PROBE_CORNER,
                          str(root / EXTRACTED / f"{cell.name}.spice"), case.name, SLEWS[:1], load,
                          PROBE_SETTLE, STEP_RANGE[1])
                jobs.append((job, str(corner_folder / job.name)))
    return jobs


def probe_slews(probes, outputs):
    """Output slews of each measured step and output of each cell at the probe loads."""
    slews = {}
    for (job, _), results in zip(probes, outputs):
        for (_, step, output), figures in sorted(results.items()):
            slews.setdefault(job.cell, {}).setdefault(f"{job.case} step {step} {output}", []).append(figures["slew"])
    return slews


def table_jobs(root, corner, corner_folder, drives):
    """One run for each case, load and slew.

    Every measured edge starts from the settled start state of its case. In one
    run over all slews, a floating stack node of c2h_x1 carries the previous
    edge into the next and moves the clear slew by up to 5 %.
    """
    jobs = []
    for cell in library():
        netlist = str(root / EXTRACTED / f"{cell.name}.spice")
        for case in cell.cases:
            found = drives[cell.name]
            for k, load in enumerate(found.loads):
                for i, slew in enumerate(SLEWS):
                    job = Job(f"{cell.name}_{case.name}_c{k}_s{i}", "timing", cell.name, corner.name, netlist,
                              case.name, (slew,), load, found.settle(load), found.max_step(load))
                    jobs.append((job, str(corner_folder / job.name)))
        if cell.outputs:
            for k in range(len(leakage_states(cell))):
                job = Job(f"{cell.name}_leakage_{k}", "leakage", cell.name, corner.name, netlist, str(k))
                jobs.append((job, str(corner_folder / job.name)))
    return jobs


def gather(jobs, outputs, drives):
    """Timing results by cell, (case, load index) and (slew index, step, output), and leakage by cell."""
    timing, leakage = {}, {}
    for (job, _), result in zip(jobs, outputs):
        if job.kind == "leakage":
            leakage.setdefault(job.cell, []).append(result)
            continue
        key = (job.case, drives[job.cell].loads.index(job.load))
        slew = SLEWS.index(job.slews[0])
        found = timing.setdefault(job.cell, {}).setdefault(key, {})
        for (_, step, output), figures in result.items():
            if (slew, step, output) in found:
                raise ValueError(f"{job.name}: slew {slew}, step {step}, {output} is measured twice")
            found[(slew, step, output)] = figures
    return timing, leakage


def run_all(jobs, processes):
    """Results in job order; progress by corner, with probes counted apart."""
    if not jobs:
        return []
    folder = Path(jobs[0][1]).parent
    probes = all(job.name.startswith("probe_") for job, _ in jobs)
    progress = command.Progress(f"lib {folder.name}{' probes' if probes else ''}", len(jobs), folder)
    return command.run_pool(run_job, jobs, processes, progress)


def characterise(corner_name, processes=None, root=ROOT):
    corner = CORNERS[corner_name]
    processes = processes or os.cpu_count() or 1
    names = [cell.name for cell in library()]
    extract(names, root)

    corner_folder = root / RUNS / corner.name
    if corner_folder.exists():
        shutil.rmtree(corner_folder)

    # load index from the drive at the probe corner
    probes = probe_jobs(root, corner_folder)
    slews = probe_slews(probes, run_all(probes, processes))
    drives = {cell: drive(found) for cell, found in slews.items()}

    jobs = table_jobs(root, corner, corner_folder, drives)
    timing, leakage = gather(jobs, run_all(jobs, processes), drives)

    cells = []
    for cell in library():
        data = CellData(cell.name, read_area(root / "lef" / f"{cell.name}.lef"))
        if cell.outputs:
            data.loads = drives[cell.name].loads
            data.drive = drives[cell.name]
            data.capacitance = pin_capacitance(cell, timing[cell.name], corner.vdd)
            data.arcs = [(arc, arc_tables(cell, arc, timing[cell.name], len(data.loads))) for arc in cell.arcs]
            data.leakage = leakage[cell.name]
        cells.append(data)
    return cells, len(probes) + len(jobs)


def write(corner_name, cells, root=ROOT, update=False):
    corner = CORNERS[corner_name]
    text = liberty(corner, cells)
    written = []
    for folder in [BUILT] + ([COMMITTED] if update else []):
        path = root / folder / f"{library_name(corner)}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written



def main(argv=None):
    from vorsa import between

    parser = command.Parser(prog="vorsa lib")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append", required=True,
                        help="corner to characterise, once or more")
    parser.add_argument("--update", action="store_true",
                        help="also refresh the committed lib/, doc/between_*.md and verilog/vorsa.v")
    parser.add_argument("--jobs", type=command.jobs,
                        help="ngspice runs at once, at least 1 (default: VORSA_JOBS, else one a core)")
    args = parser.parse_args(argv)
    try:
        processes = command.pool_size(args.jobs)
    except ValueError as error:
        parser.error(str(error))

    # the kit is checked before signoff extract runs and the run folders are emptied
    spice.kit_root()

    for name in args.corner:
        cells, runs = characterise(name, processes)
        written = write(name, cells, update=args.update)
        for path in written:
            print(f"wrote {path.relative_to(ROOT)} from {runs} ngspice runs")
        reports, runs = between.check(name, cells, written[0], processes, update=args.update)
        for path in reports:
            print(f"wrote {path.relative_to(ROOT)} from {runs} ngspice runs")

    # Verilog from every committed Liberty, so the file does not depend on which corner ran last
    for path in write_verilog(update=args.update):
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


def write_verilog(update=False):
    from vorsa import verilog

    text = verilog.write(sorted((ROOT / "lib").glob("vorsa_*.lib")), [cell.name for cell in library()])
    targets = [ROOT / "build" / "verilog" / "vorsa.v"] + ([ROOT / "verilog" / "vorsa.v"] if update else [])
    for target in targets:
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return targets


if __name__ == "__main__":
    sys.exit(main())
