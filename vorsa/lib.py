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
# before the drive is known and settle for PROBE_SETTLE.
LEAD         = 1.0          # ns before the first edge
SETTLE       = 3.0          # ns
SETTLE_SLEWS = 4
PROBE_SETTLE = 20.0         # ns
SETTLE_BAND  = 0.01         # of VDD, output at its rail when the next edge starts
TIME_STEP    = 0.002        # ns
STEP_SHARE   = 0.1
STEP_RANGE   = (0.01, 0.2)  # ns, bounds of the largest time step
STEP_LIMIT   = 100000       # time points a transient
SWEEP_POINTS = 11           # dc sweep into a holding state
OPTIONS      = "method=gear reltol=1e-4 trtol=1"

CAPACITANCE_POINT = (3, 3)  # (slew, load) index at which pin capacitance is read

NETS = {"VDD": "vdd", "VSS": "vss"}


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    pin: str
    level: int
    measured: bool = False


@dataclass(frozen=True)
class Case:
    """An input sequence from a start state that the cell fixes alone."""
    name: str
    start: dict
    steps: tuple


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    kind: str = "combinational"
    when: str = ""
    rise: tuple = ()
    fall: tuple = ()


@dataclass(frozen=True)
class TimingModel:
    """A cell as characterisation sees it: its logic, the cases that move its output and its arcs."""
    name: str
    inputs: tuple = ()
    output: str = ""
    logic: object = None
    function: str = ""
    statetable: tuple = ()
    cases: tuple = ()
    arcs: tuple = ()


C_TABLE = ("- - L : - : L",
           "L L H : - : L",
           "H H H : - : H",
           "L H H : - : N",
           "H L H : - : N")

C_CASES = (
    Case("A", {"A": 0, "B": 0, "RN": 1}, (Step("B", 1), Step("A", 1, True), Step("B", 0), Step("A", 0, True))),
    Case("B", {"A": 0, "B": 0, "RN": 1}, (Step("A", 1), Step("B", 1, True), Step("A", 0), Step("B", 0, True))),
    Case("RN_AB", {"A": 1, "B": 1, "RN": 1}, (Step("RN", 0, True), Step("RN", 1, True))),
    Case("RN_A", {"A": 1, "B": 1, "RN": 1}, (Step("B", 0), Step("RN", 0, True))),
    Case("RN_B", {"A": 1, "B": 1, "RN": 1}, (Step("A", 0), Step("RN", 0, True))),
)

# The clear arc takes the slowest of the three states that hold Y = 1.
C_ARCS = (
    Arc("A", "positive_unate", "combinational_rise", "B&RN", rise=("A",)),
    Arc("A", "positive_unate", "combinational_fall", "!B&RN", fall=("A",)),
    Arc("B", "positive_unate", "combinational_rise", "A&RN", rise=("B",)),
    Arc("B", "positive_unate", "combinational_fall", "!A&RN", fall=("B",)),
    Arc("RN", "positive_unate", "combinational_rise", "A&B", rise=("RN_AB",)),
    Arc("RN", "positive_unate", "clear", fall=("RN_AB", "RN_A", "RN_B")),
)


def combinational(cell, logic):
    """One case for every side state in which an input moves the output, and one arc an input.

    An arc without a `when` must carry the slowest of its side states, so every
    sensitising side state is a case and the arc takes the slowest of them.
    """
    cases, arcs = [], []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        sides, senses = [], set()
        for side in facts.vectors(others):
            low, high = logic({**side, pin: 0}, None), logic({**side, pin: 1}, None)
            if low != high:
                sides.append(side)
                senses.add("positive_unate" if high > low else "negative_unate")
        if not sides:
            raise ValueError(f"{cell.name}: {pin} never moves {cell.output}")
        if len(senses) > 1:
            raise ValueError(f"{cell.name}: {pin} is binate, which no arc here describes")
        names = []
        for side in sides:
            name = pin if len(sides) == 1 else f"{pin}_{''.join(str(side[other]) for other in others)}"
            names.append(name)
            cases.append(Case(name, {**side, pin: 0}, (Step(pin, 1, True), Step(pin, 0, True))))
        arcs.append(Arc(pin, senses.pop(), rise=tuple(names), fall=tuple(names)))
    return tuple(cases), tuple(arcs)


def timing_model(cell):
    """Characterisation view of a cell's facts."""
    if not cell.output:
        return TimingModel(cell.name)

    def logic(levels, state):
        return facts.next_state(cell, levels, state)

    if cell.sequential:
        if cell.inputs != ("A", "B", "RN"):
            return TimingModel(cell.name, cell.inputs, cell.output, logic)
        return TimingModel(cell.name, cell.inputs, cell.output, logic, statetable=C_TABLE,
                           cases=C_CASES, arcs=C_ARCS)
    cases, arcs = combinational(cell, logic)
    return TimingModel(cell.name, cell.inputs, cell.output, logic, function=cell.function,
                       cases=cases, arcs=arcs)


def models():
    return {name: timing_model(cell) for name, cell in facts.every().items()}


CELLS = models()


def walk(cell, case):
    """Output before and after every step of a case, from the cell's logic."""
    levels = dict(case.start)
    output = cell.logic(levels, None)
    if output is None:
        raise ValueError(f"{cell.name} case {case.name}: the start state {case.start} holds, so Y is not known")
    outputs = [output]
    for step in case.steps:
        levels[step.pin] = step.level
        after = cell.logic(levels, output)
        if step.measured and after == output:
            raise ValueError(f"{cell.name} case {case.name}: measured edge of {step.pin} does not move Y")
        output = after
        outputs.append(output)
    return outputs


def case_named(cell, name):
    return next(case for case in cell.cases if case.name == name)


def edge(before, after):
    return "rise" if after > before else "fall"


@dataclass(frozen=True)
class LeakageState:
    when: str
    levels: dict
    output: int
    sweep: str = ""


def leakage_states(cell):
    """Every input state, and both stored values where the cell holds."""
    states = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        levels = dict(zip(cell.inputs, values))
        when = "&".join(pin if level else f"!{pin}" for pin, level in levels.items())
        low, high = cell.logic(levels, 0), cell.logic(levels, 1)
        if low == high:
            states.append(LeakageState(when, levels, low))
            continue

        # enter the holding state by a dc sweep from a neighbour that sets the value
        for output in (0, 1):
            for pin in cell.inputs:
                neighbour = dict(levels, **{pin: 1 - levels[pin]})
                if cell.logic(neighbour, 0) == cell.logic(neighbour, 1) == output:
                    mark = cell.output if output else f"!{cell.output}"
                    states.append(LeakageState(f"{when}&{mark}", levels, output, pin))
                    break
            else:
                raise ValueError(f"{cell.name}: no neighbour of {levels} sets {cell.output} = {output}")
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
    known = set(cell.inputs) | {cell.output} | set(NETS)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise SimulationError(f"{job.cell}: ports {unknown} are not known to the bench")
    return f"XDUT {' '.join(NETS.get(port, port.lower()) for port in ports)} {job.cell}"


@dataclass
class Edge:
    """One step of a timed run, times in ns."""
    pin: str
    level: int
    start: float
    ramp: float
    end: float
    before: int
    after: int
    measured: bool
    slew: int
    step: int


def sequence(cell, case):
    """The steps of a case, then those that bring the inputs back to its start."""
    levels = dict(case.start)
    for step in case.steps:
        levels[step.pin] = step.level
    back = tuple(Step(pin, case.start[pin]) for pin in cell.inputs if levels[pin] != case.start[pin])
    return case.steps + back


def schedule(cell, case, slews, settle):
    """The case repeated once for each input slew."""
    steps = sequence(cell, case)
    outputs = walk(cell, Case(case.name, case.start, steps * len(slews)))
    edges = []
    time = LEAD
    for i, slew in enumerate(slews):
        for j, step in enumerate(steps):
            n = i * len(steps) + j
            ramp = (slew if step.measured else PREP_SLEW) / RAMP_SHARE
            end = time + ramp + settle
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


def timing_names(edges):
    """Values printed by a timed run: its end time, then the figures of each step."""
    names = ["tend"]
    for n, item in enumerate(edges):
        names.append(f"level_{n}")
        if item.measured:
            names += [f"{label}_{n}" for label in ("cross", "low", "high", "charge", "input", "quiet")]
    return names


def timing_deck(job, corner, pdk_root, overrun=0.0):
    cell = CELLS[job.cell]
    case = case_named(cell, job.case)
    edges = schedule(cell, case, job.slews, job.settle)
    vdd = corner.vdd
    output = cell.output.lower()

    lines = header(job, corner, pdk_root)
    lines += [instance(job, cell), f"VVDD vdd 0 {vdd:g}", "VVSS vss 0 0"]
    waves = input_waves(cell, case, edges, vdd)
    lines += [f"V{pin} {pin.lower()} 0 {pwl(waves[pin])}" for pin in cell.inputs]
    lines += [f"CLOAD {output} 0 {job.load:g}p", "", ".control", f"stop after {STEP_LIMIT}"]
    lines += [f"tran {TIME_STEP:g}n {stop_time(edges) + overrun:.9g}n 0 {job.max_step:g}n",
              "let tend = time[length(time) - 1]"]

    for n, item in enumerate(edges):
        start, end = f"{item.start:.9g}n", f"{item.end:.9g}n"
        lines.append(f"meas tran level_{n} find v({output}) at={end}")
        if not item.measured:
            continue
        sense = edge(item.before, item.after)
        for label, share in (("cross", DELAY_LEVEL), ("low", SLEW_LOW), ("high", SLEW_HIGH)):
            lines.append(f"meas tran {label}_{n} when v({output})={share * vdd:.6g} {sense}=1 td={start}")
        lines += [
            f"meas tran charge_{n} integ i(vvdd) from={start} to={end}",
            f"meas tran input_{n} integ i(v{item.pin.lower()}) from={start} to={end}",
            f"meas tran quiet_{n} find i(vvdd) at={end}",
        ]
    lines += [f"print {name}" for name in timing_names(edges)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), edges


def leakage_deck(job, corner, pdk_root):
    cell = CELLS[job.cell]
    vdd = corner.vdd
    output = cell.output.lower()
    lines = header(job, corner, pdk_root)
    lines += [instance(job, cell), f"VVDD vdd 0 {vdd:g}", "VVSS vss 0 0"]
    lines += [f"V{pin} {pin.lower()} 0 0" for pin in cell.inputs]
    lines += ["", ".control"]

    for k, state in enumerate(leakage_states(cell)):
        for pin, level in state.levels.items():
            start = 1 - level if pin == state.sweep else level
            lines.append(f"alter v{pin.lower()} dc = {start * vdd:g}")
        if state.sweep:
            first, last = (1 - state.levels[state.sweep]) * vdd, state.levels[state.sweep] * vdd
            step = (last - first) / (SWEEP_POINTS - 1)
            lines += [
                f"dc v{state.sweep.lower()} {first:g} {last:g} {step:.6g}",
                f"let leak_{k} = -{vdd:g} * i(vvdd)[length(i(vvdd)) - 1]",
                f"let level_{k} = v({output})[length(v({output})) - 1]",
            ]
        else:
            lines += ["op", f"let leak_{k} = -{vdd:g} * i(vvdd)", f"let level_{k} = v({output})"]
        lines += [f"print leak_{k}", f"print level_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run_job(arguments):
    job, folder = arguments
    pdk_root = spice.kit_root()
    corner = CORNERS[job.corner]
    if job.kind == "leakage":
        return leakage_results(job, corner, spice.run(folder, leakage_deck(job, corner, pdk_root)))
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
    return abs(level - expected * vdd) <= SETTLE_BAND * vdd


def timing_results(job, corner, edges, output):
    """Delay, slew (ns), energy (pJ) and input charge (pC) of each measured step, by (slew, step)."""
    vdd = corner.vdd
    stop = stop_time(edges) * 1e-9

    # a transient cut short by the step limit leaves later values unmeasured
    end_time = parse(output, ["tend"])["tend"]
    if end_time < stop * (1 - 1e-6):
        raise SimulationError(f"{job.name}: stopped at {end_time:.4g} s of {stop:.4g} s, "
                              f"at the limit of {STEP_LIMIT} time points")
    values = parse(output, timing_names(edges))

    results = {}
    for n, item in enumerate(edges):
        where = f"{job.name}: slew {item.slew}, step {item.step} ({item.pin})"
        if not settled(values[f"level_{n}"], item.after, vdd):
            raise SimulationError(f"{where}: Y is {values[f'level_{n}']:.4g} V at the next edge, "
                                  f"not within {SETTLE_BAND:.0%} of {item.after * vdd:g} V")
        if not item.measured:
            continue
        start, end = item.start * 1e-9, item.end * 1e-9
        for label in ("cross", "low", "high"):
            if not start < values[f"{label}_{n}"] < end:
                raise SimulationError(f"{where}: {label} crossing at {values[f'{label}_{n}']:.4g} s "
                                      f"lies outside its step")
        rising = item.after > item.before
        delay = values[f"cross_{n}"] - (start + DELAY_LEVEL * item.ramp * 1e-9)
        slew = (values[f"high_{n}"] - values[f"low_{n}"]) * (1 if rising else -1)
        if slew <= 0:
            raise SimulationError(f"{where}: slew {slew:.4g} s is not positive")

        # Charge that an input edge couples into VDD through the gates is credited to
        # the supply, so a falling output can take negative energy. Only the sum of
        # the rise and fall energy of a pin is meaningful.
        supplied = -vdd * values[f"charge_{n}"]
        leakage = -vdd * values[f"quiet_{n}"] * (end - start)
        stored = job.load * 1e-12 * vdd ** 2 if rising else 0.0
        results[(item.slew, item.step)] = {
            "delay": delay * 1e9,
            "slew": slew * 1e9,
            "energy": (supplied - leakage - stored) * 1e12,
            "charge": abs(values[f"input_{n}"]) * 1e12,
        }
    return results


def leakage_results(job, corner, output):
    """Leakage power in pW per state."""
    cell = CELLS[job.cell]
    states = leakage_states(cell)
    values = parse(output, [f"{label}_{k}" for k in range(len(states)) for label in ("leak", "level")])
    results = []
    for k, state in enumerate(states):
        if not settled(values[f"level_{k}"], state.output, corner.vdd):
            raise SimulationError(f"{job.name}: state {state.when}: Y is {values[f'level_{k}']:.4g} V, "
                                  f"not within {SETTLE_BAND:.0%} of {state.output * corner.vdd:g} V")
        results.append((state.when, values[f"leak_{k}"] * 1e12))
    return results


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


def measured_step(cell, case, pin, sense):
    """Index of the one measured step of a case in which pin moves Y in sense."""
    outputs = walk(cell, case)
    found = [j for j, step in enumerate(case.steps)
             if step.measured and step.pin == pin and edge(outputs[j], outputs[j + 1]) == sense]
    if len(found) != 1:
        raise ValueError(f"{cell.name} case {case.name}: {len(found)} measured {sense} steps of {pin}, not one")
    return found[0]


def case_table(results, case, step, quantity, loads):
    """One quantity of one step over (slew, load); results are keyed by (case, load index)."""
    return [[results[(case, k)][(i, step)][quantity] for k in range(loads)] for i in range(len(SLEWS))]


def arc_tables(cell, arc, results, loads):
    """Delay, slew and energy of an arc, each point the greatest over the arc's cases."""
    tables = {}
    for sense, cases in (("rise", arc.rise), ("fall", arc.fall)):
        steps = {name: measured_step(cell, case_named(cell, name), arc.pin, sense) for name in cases}
        for quantity, key in (("delay", f"cell_{sense}"), ("slew", f"{sense}_transition"),
                              ("energy", f"{sense}_power")):
            if steps:
                tables[key] = slowest([case_table(results, name, step, quantity, loads)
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
                    found[sense] = results[(case.name, load)][(slew, j)]["charge"] / vdd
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


def cell_text(data):
    cell = CELLS[data.name]
    delay, energy = f"delay_{data.name}", f"energy_{data.name}"
    lines = [f"  cell ({data.name}) {{", f"    area : {number(data.area)};"]
    if not cell.output:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
        return lines + supply_pins(4) + ["  }"]

    leakage = [value for _, value in data.leakage]
    lines.append(f"    cell_leakage_power : {number(sum(leakage) / len(leakage))};")
    lines += supply_pins(4)
    for when, value in data.leakage:
        lines += ["    leakage_power () {", f"      when : \"{when}\";", f"      value : {number(value)};", "    }"]
    if cell.statetable:
        rows = ", \\\n             ".join(cell.statetable)
        lines += [f"    statetable (\"{' '.join(cell.inputs)}\", \"IQ\") {{", f"      table : \"{rows}\";", "    }"]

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

    if cell.statetable:
        function = ["      state_function : \"IQ\";", "      internal_node : \"IQ\";"]
    else:
        function = [f"      function : \"{cell.function}\";"]
    lines += [f"    pin ({cell.output}) {{", "      direction : output;"] + function + [
        "      related_power_pin : \"VDD\";",
        "      related_ground_pin : \"VSS\";",
        f"      max_capacitance : {number(data.loads[-1])};",
    ]
    for arc, tables in data.arcs:
        lines += ["      timing () {", f"        related_pin : \"{arc.pin}\";",
                  f"        timing_sense : {arc.sense};", f"        timing_type : {arc.kind};"]
        if arc.when:
            lines.append(f"        when : \"{arc.when}\";")
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if key in tables:
                lines += table(key, delay, data.loads, tables[key], 8)
        lines.append("      }")
    for arc, tables in data.arcs:
        lines += ["      internal_power () {", f"        related_pin : \"{arc.pin}\";"]
        if arc.when:
            lines.append(f"        when : \"{arc.when}\";")
        for key in ("rise_power", "fall_power"):
            if key in tables:
                lines += table(key, energy, data.loads, tables[key], 8)
        lines.append("      }")
    lines += ["    }", "  }"]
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
    for cell in CELLS.values():
        for case in cell.cases:
            for k, load in enumerate(PROBE_LOADS):
                job = Job(f"probe_{cell.name}_{case.name}_c{k}", "timing", cell.name, PROBE_CORNER,
                          str(root / EXTRACTED / f"{cell.name}.spice"), case.name, SLEWS[:1], load,
                          PROBE_SETTLE, STEP_RANGE[1])
                jobs.append((job, str(corner_folder / job.name)))
    return jobs


def probe_slews(probes, outputs):
    """Output slews of each measured step of each cell at the probe loads."""
    slews = {}
    for (job, _), results in zip(probes, outputs):
        for (_, step), figures in sorted(results.items()):
            slews.setdefault(job.cell, {}).setdefault(f"{job.case} step {step}", []).append(figures["slew"])
    return slews


def table_jobs(root, corner, corner_folder, drives):
    """One run for each case, load and slew.

    Every measured edge starts from the settled start state of its case. In one
    run over all slews, a floating stack node of c2h_x1 carries the previous
    edge into the next and moves the clear slew by up to 5 %.
    """
    jobs = []
    for cell in CELLS.values():
        netlist = str(root / EXTRACTED / f"{cell.name}.spice")
        for case in cell.cases:
            found = drives[cell.name]
            for k, load in enumerate(found.loads):
                for i, slew in enumerate(SLEWS):
                    job = Job(f"{cell.name}_{case.name}_c{k}_s{i}", "timing", cell.name, corner.name, netlist,
                              case.name, (slew,), load, found.settle(load), found.max_step(load))
                    jobs.append((job, str(corner_folder / job.name)))
        if cell.output:
            job = Job(f"{cell.name}_leakage", "leakage", cell.name, corner.name, netlist)
            jobs.append((job, str(corner_folder / job.name)))
    return jobs


def gather(jobs, outputs, drives):
    """Timing results by cell, (case, load index) and (slew index, step), and leakage by cell."""
    timing, leakage = {}, {}
    for (job, _), result in zip(jobs, outputs):
        if job.kind == "leakage":
            leakage[job.cell] = result
            continue
        key = (job.case, drives[job.cell].loads.index(job.load))
        slew = SLEWS.index(job.slews[0])
        found = timing.setdefault(job.cell, {}).setdefault(key, {})
        for (_, step), figures in result.items():
            if (slew, step) in found:
                raise ValueError(f"{job.name}: slew {slew}, step {step} is measured twice")
            found[(slew, step)] = figures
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
    names = list(CELLS)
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
    for cell in CELLS.values():
        data = CellData(cell.name, read_area(root / "lef" / f"{cell.name}.lef"))
        if cell.output:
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

    text = verilog.write(sorted((ROOT / "lib").glob("vorsa_*.lib")), list(CELLS))
    targets = [ROOT / "build" / "verilog" / "vorsa.v"] + ([ROOT / "verilog" / "vorsa.v"] if update else [])
    for target in targets:
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return targets


if __name__ == "__main__":
    sys.exit(main())
