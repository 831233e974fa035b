# ==============================================================================
# strike.py  Single-node strikes on the extracted cells
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vorsa import command, facts, spice
from vorsa.cstate import CORNERS, MODELS, Corner, rail
from vorsa.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vorsa.toml"
EXTRACTED = Path("build") / "extracted"
RUNS = Path("build") / "strike"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# current pulse
TAU_FALL    = 200e-12
TAU_RISE    = 50e-12
K           = 1.0
FALL_RANGE  = (50e-12, 1e-9)          # documented tau_f
RISE_LEAST  = 10e-12                  # shortest documented tau_r

# charge
Q_RANGE     = (5e-15, 200e-15)
GRID_POINTS = 8
BISECTIONS  = 4

# bench timing
HOLD_AT     = 1e-9                    # inputs leave the entry vector
EDGE        = 0.1e-9
STRIKE_AT   = 5e-9
LOAD        = 10e-15

# reading the state
BAND        = 0.10                    # of VDD around a rail
SETTLE      = 1e-9
READ_TAUS   = 10                      # first read this many tau_f after the strike, plus SETTLE
EXTEND      = 2e-9
EXTENSIONS  = 10

# ngspice
TIME_STEP   = 1e-12
MAX_STEP    = 200e-12
STEP_LIMIT  = 20000                   # time points a transient
OPTIONS     = "method=gear reltol=1e-4 trtol=1"

SUPPLIES    = {"VDD": "vdd", "VSS": "0"}
JUNCTIONS   = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


class StrikeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cells and their holding states
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    name: str
    entry: tuple
    hold: tuple
    outputs: tuple                    # level of each output of the target while held

    @property
    def key(self):
        return self.name.replace(" ", "_").lower()

    @property
    def output(self):
        if len(self.outputs) != 1:
            raise StrikeError(f"holding state {self.name!r} has {len(self.outputs)} outputs, not one")
        return self.outputs[0]


@dataclass(frozen=True)
class StrikeTarget:
    """A cell as the strike bench drives it: moving inputs, tied pins and holding states."""
    name: str
    inputs: tuple
    tied: tuple = ()                  # (pin, level) held for the whole run
    outputs: tuple = ("Y",)
    storage: tuple = ()
    states: tuple = ()


def target(cell):
    """Strike target of a cell's facts; a combinational cell holds in every input vector.

    Pins at one level in every entry and hold vector (the reset pins of a storing cell) are tied.
    """
    if cell.holding:
        held = [dict(state.entry) for state in cell.holding] + [dict(state.hold) for state in cell.holding]
        tied = tuple((pin, held[0][pin]) for pin in cell.inputs if len({levels[pin] for levels in held}) == 1)
        fixed = {pin for pin, _ in tied}
        inputs = tuple(pin for pin in cell.inputs if pin not in fixed)
        states = tuple(State(state.name, tuple(state.entry[pin] for pin in inputs),
                             tuple(state.hold[pin] for pin in inputs),
                             tuple(state.outputs[pin] for pin in cell.outputs)) for state in cell.holding)
        return StrikeTarget(cell.name, inputs, tied, cell.outputs, cell.storage, states)
    states = []
    for levels in facts.vectors(cell.inputs):
        vector = tuple(levels[pin] for pin in cell.inputs)
        found = facts.output_levels(cell, levels, None)
        states.append(State("".join(map(str, vector)), vector, vector, tuple(found[pin] for pin in cell.outputs)))
    return StrikeTarget(cell.name, cell.inputs, (), cell.outputs, cell.storage, tuple(states))


def targets_of_library():
    """Every cell with an output, by name."""
    return {name: target(cell) for name, cell in facts.every().items() if cell.outputs}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Netlist:
    path: str
    cell: str
    ports: list
    junctions: dict                   # net: set of "n" and "p"
    nets: list                        # every net in order of appearance
    devices: list = field(default_factory=list)       # (drain, gate, source, n or p)


def read_netlist(path, cell):
    path = Path(path)
    header, body = spice.subckt(path, cell, StrikeError)
    ports = header[2:]
    junctions, nets, devices = {}, list(ports), []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind in ("x", "m"):
            if len(words) < 6 or "=" in "".join(words[:6]) or words[5] not in JUNCTIONS:
                raise StrikeError(f"{path}: not a device of the kit: {line.strip()}")
            if any("=" not in word for word in words[6:]):
                raise StrikeError(f"{path}: parameter without a value: {line.strip()}")
            for net in (words[1], words[3]):
                junctions.setdefault(net, set()).add(JUNCTIONS[words[5]])
            devices.append((words[1], words[2], words[3], JUNCTIONS[words[5]]))
            terminals = words[1:5]
        elif kind in ("c", "r"):
            if len(words) < 4:
                raise StrikeError(f"{path}: incomplete element: {line.strip()}")
            terminals = words[1:3]
        else:
            raise StrikeError(f"{path}: unknown element: {line.strip()}")
        nets += [net for net in terminals if net not in nets]
    if not junctions:
        raise StrikeError(f"{path}: .subckt {cell} holds no device")
    return Netlist(str(path), cell, ports, junctions, nets, devices)


def bench_nets(cell):
    nets = dict(SUPPLIES)
    for pin in cell.inputs + tuple(pin for pin, _ in cell.tied) + cell.outputs:
        nets[pin] = pin.lower()
    return nets


def struck_nodes(cell, netlist, asked="all"):
    """Every net but supplies and driven inputs, storage nodes and outputs first."""
    driven = set(SUPPLIES) | set(cell.inputs) | {pin for pin, _ in cell.tied}
    unknown = [port for port in netlist.ports if port not in bench_nets(cell)]
    if unknown:
        raise StrikeError(f"{cell.name}: ports {', '.join(unknown)} have no bench net")
    missing = [node for node in observed(cell) if node not in netlist.nets]
    if missing:
        raise StrikeError(f"{cell.name}: netlist has no net {', '.join(missing)}")

    nodes = list(observed(cell))
    nodes += sorted(net for net in netlist.nets if net not in driven and net not in nodes)
    if asked == "all":
        return nodes
    names = [name for name in asked.split(",") if name]
    for name in names:
        if name in driven:
            raise StrikeError(f"{cell.name}: {name} is a supply or a driven input and is not struck")
        if name not in nodes:
            raise StrikeError(f"{cell.name}: no node {name} (nodes: {' '.join(nodes)})")
    return [node for node in nodes if node in names]


def observed(cell):
    return cell.storage + cell.outputs


def net_of(cell, node):
    # an inner net is reached from the top level by its flattened name
    return node.lower() if node in cell.outputs else f"xdut.{node.lower()}"


def probe(cell, node):
    return f"v({net_of(cell, node)})"


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def junction(level, vdd, kinds):
    """The junction that collects: NMOS above VDD/2, PMOS at or below, None if the node has none."""
    kind = "n" if level > vdd / 2 else "p"
    return kind if kind in kinds else None


def grid(low, high, points=GRID_POINTS):
    ratio = (high / low) ** (1 / (points - 1))
    return tuple(low * ratio ** i for i in range(points))


def peak(charge, tau_fall, tau_rise, k):
    return charge * k / (tau_fall - tau_rise)


def bisect(low, high, upsets, steps=BISECTIONS):
    """Bracket of the critical charge, given that low holds and high upsets."""
    for _ in range(steps):
        middle = (low + high) / 2
        if upsets(middle):
            high = middle
        else:
            low = middle
    return low, high


def least(entries):
    """The entry of least critical charge. Each entry is (charge or None when above range, label)."""
    found = [entry for entry in entries if entry[0] is not None]
    if not found:
        return None
    return min(found, key=lambda entry: entry[0])


def level_at(time, trace, moment):
    return float(np.interp(moment, time, trace))


def held(time, trace, start, end, vdd):
    """The rail that a trace stays within the band of from start to end, or None."""
    inside = (time > start) & (time < end)
    values = np.concatenate(([level_at(time, trace, start)], trace[inside], [level_at(time, trace, end)]))
    kind = rail(values[-1], vdd)
    if kind is None:
        return None
    return kind if np.all(np.abs(values - kind * vdd) <= BAND * vdd) else None


def furthest(time, trace, kind, start):
    """Lowest level from start on for a strike through NMOS junctions, highest for one through PMOS."""
    after = trace[time >= start]
    if not after.size:
        raise SimulationError(f"no time point at or after {start:.4g} s")
    return float(after.min() if kind == "n" else after.max())


def read_times(strike_at, tau_fall):
    first = strike_at + READ_TAUS * tau_fall + SETTLE
    return [first + k * EXTEND for k in range(EXTENSIONS + 1)]


def time_away(time, trace, level, vdd, start, end):
    """Time that a trace spends past VDD/2 away from its level (0 or 1) between start and end."""
    distance = (trace - vdd / 2) * (1 if level == 0 else -1)
    total = 0.0
    for i in range(len(time) - 1):
        t0, t1 = max(time[i], start), min(time[i + 1], end)
        if t1 <= t0 or time[i + 1] <= time[i]:
            continue
        slope = (distance[i + 1] - distance[i]) / (time[i + 1] - time[i])
        d0 = distance[i] + slope * (t0 - time[i])
        d1 = distance[i] + slope * (t1 - time[i])
        if d0 > 0 and d1 > 0:
            total += t1 - t0
        elif d0 > 0 or d1 > 0:
            crossing = t0 + (t1 - t0) * d0 / (d0 - d1)
            total += (crossing - t0) if d0 > 0 else (t1 - crossing)
    return total


@dataclass(frozen=True)
class Outcome:
    survived: bool
    settled: bool
    read_at: float
    pulse: float
    changed: tuple


def settled(time, traces, vdd, moments):
    """The first of the moments at which every trace has held a rail for SETTLE, with the rails, or (None, None)."""
    for moment in moments:
        if moment > time[-1] * (1 + 1e-9):
            raise SimulationError(f"run ends at {time[-1]:.4g} s, before the read at {moment:.4g} s")
        levels = {node: held(time, trace, moment - SETTLE, moment, vdd) for node, trace in traces.items()}
        if all(level is not None for level in levels.values()):
            return moment, levels
    return None, None


def judge(time, traces, before, outputs, vdd, strike_at, tau_fall):
    """Read the state once every observed node has held a rail for SETTLE, at the first read time that allows it.

    The point survives when every traced node is read at its level before the strike. The pulse is the
    longest over the outputs.
    """
    outputs = (outputs,) if isinstance(outputs, str) else tuple(outputs)
    if not outputs or any(pin not in traces for pin in outputs):
        raise SimulationError(f"outputs {' '.join(outputs)} are not all among the traces {' '.join(traces)}")
    read_at, levels = settled(time, traces, vdd, read_times(strike_at, tau_fall))
    end = read_at if read_at is not None else time[-1]
    pulse = max(time_away(time, traces[pin], before[pin], vdd, strike_at, end) for pin in outputs)
    if read_at is None:
        return Outcome(False, False, end, pulse, ())
    changed = tuple(node for node in traces if levels[node] != before[node])
    return Outcome(not changed, True, read_at, pulse, changed)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Setup:
    """What every deck of one cell at one corner shares."""
    cell: StrikeTarget
    corner: str
    vdd: float
    header: tuple
    netlist: str
    ports: tuple
    tau_fall: float = TAU_FALL
    tau_rise: float = TAU_RISE
    k: float = K

    # Steps much longer than tau_f can pass over the pulse. At 20 ps every
    # bracket of c2_x1 came out as at 200 ps.
    @property
    def max_step(self):
        return min(MAX_STEP, self.tau_fall)

    @property
    def stop(self):
        return read_times(STRIKE_AT, self.tau_fall)[-1]


def kit_header(corner, pdk_root):
    return (f".lib \"{Path(pdk_root) / MODELS}\" {corner.section}", f".temp {corner.temperature:g}")


def pwl(entry, hold, vdd):
    if entry == hold:
        return f"{hold * vdd:.6g}"
    return (f"PWL(0 {entry * vdd:.6g} {HOLD_AT:.6g} {entry * vdd:.6g} "
            f"{HOLD_AT + EDGE:.6g} {hold * vdd:.6g})")


def exp_source(charge, setup, at=STRIKE_AT):
    """ngspice EXP(V1 V2 TD1 TAU1 TD2 TAU2) with TD1 = TD2 gives (V2 - V1)(exp(-t/TAU2) - exp(-t/TAU1))."""
    amplitude = peak(charge, setup.tau_fall, setup.tau_rise, setup.k)
    return (f"0 {amplitude:.9g} {at:.6g} {setup.tau_rise:.6g} "
            f"{at:.6g} {setup.tau_fall:.6g}")


def source_name(index):
    return "ISTRIKE" if index == 0 else f"ISTRIKE{index}"


def strike_line(setup, node, kind, index=0):
    """Current out of the node into VSS through NMOS junctions, or into it from VDD through PMOS junctions."""
    where = net_of(setup.cell, node)
    ends = f"{where} 0" if kind == "n" else f"vdd {where}"
    return f"{source_name(index)} {ends} EXP({exp_source(0.0, setup)})"


def deck(setup, state, title, runs, probes, stop, *strikes):
    """One deck that runs a transient for each (file, charge) in runs.

    Each strike is (node, kind) with a source of its own. With more than one strike, the charge of a
    run is a tuple that gives each source its charge, in order; all of them start at STRIKE_AT.
    """
    cell = setup.cell
    nets = bench_nets(cell)
    lines = [f"* {title}", *setup.header, f".option {OPTIONS}", f".include \"{setup.netlist}\"", "",
             f"XDUT {' '.join(nets[port] for port in setup.ports)} {cell.name}",
             f"VVDD vdd 0 {setup.vdd:.6g}"]
    for pin, entry, hold in zip(cell.inputs, state.entry, state.hold):
        lines.append(f"V{pin} {pin.lower()} 0 {pwl(entry, hold, setup.vdd)}")
    for pin, level in cell.tied:
        lines.append(f"V{pin} {pin.lower()} 0 {level * setup.vdd:.6g}")
    for pin in cell.outputs:
        name = "CLOAD" if len(cell.outputs) == 1 else f"CLOAD{pin}"
        lines.append(f"{name} {nets[pin]} 0 {LOAD:.6g}")
    for index, (node, kind) in enumerate(strikes):
        lines.append(strike_line(setup, node, kind, index))
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for name, charge in runs:
        charges = charge if isinstance(charge, tuple) else (charge,)
        if strikes and len(charges) != len(strikes):
            raise StrikeError(f"{title}: {len(charges)} charges for {len(strikes)} strikes")
        lines += ["delete all", f"stop after {STEP_LIMIT}"]
        for index in range(len(strikes)):
            lines.append(f"alter @{source_name(index).lower()}[exp] = [ {exp_source(charges[index], setup)} ]")
        lines += [f"tran {TIME_STEP:.6g} {stop:.6g} 0 {setup.max_step:.6g}",
                  f"wrdata {name} {' '.join(probes)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def read_traces(path, probes, stop):
    """Time and one trace per probe from a wrdata file that must reach stop."""
    path = Path(path)
    try:
        head = path.open().readline().split()
    except OSError:
        raise SimulationError(f"{path}: ngspice wrote no data") from None
    if head != ["time"] + [name.lower() for name in probes]:
        raise SimulationError(f"{path}: columns {' '.join(head)} are not time and {' '.join(probes)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: no usable data")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise SimulationError(f"{path}: stopped at {data[-1, 0]:.4g} s of {stop:.4g} s after {data.shape[0]} points")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(probes)}


@dataclass(frozen=True)
class Reference:
    state: State
    levels: dict                      # node: level just before the strike
    before: dict                      # observed node: rail


def reference_job(arguments):
    """Levels of every node in a holding state with no strike."""
    setup, state, nodes, folder = arguments
    probes = [probe(setup.cell, node) for node in nodes]
    title = f"{setup.cell.name} {setup.corner} {state.name} reference"
    spice.run(folder, deck(setup, state, title, [("levels.txt", 0.0)], probes, STRIKE_AT))
    time, traces = read_traces(Path(folder) / "levels.txt", probes, STRIKE_AT)

    cell = setup.cell
    levels = {node: level_at(time, traces[probe(cell, node)], STRIKE_AT) for node in nodes}
    before = {}
    for node in observed(cell):
        before[node] = held(time, traces[probe(cell, node)], STRIKE_AT - SETTLE, STRIKE_AT, setup.vdd)
        if before[node] is None:
            raise SimulationError(f"{cell.name} {setup.corner} {state.name}: {node} at {levels[node]:.4f} V "
                                  f"has not held a rail for {SETTLE * 1e9:g} ns before the strike")
    if len(state.outputs) != len(cell.outputs):
        raise SimulationError(f"{cell.name} {state.name}: {len(state.outputs)} output levels for the "
                              f"{len(cell.outputs)} outputs {' '.join(cell.outputs)}")
    wrong = [f"{pin} holds {before[pin]}, not {level}" for pin, level in zip(cell.outputs, state.outputs)
             if before[pin] != level]
    if wrong:
        raise SimulationError(f"{cell.name} {setup.corner} {state.name}: {', '.join(wrong)}")
    return Reference(state, levels, before)


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    state: str
    node: str
    junction: str
    charge: float
    survived: bool
    settled: bool
    read_at: float
    pulse: float
    changed: tuple = ()
    extreme: float = None             # furthest level of the struck node, V

    @property
    def result(self):
        if not self.settled:
            return "unsettled"
        return "holds" if self.survived else "upset"


def strike_job(arguments):
    """Every charge of one node in one holding state, one transient each."""
    setup, reference, node, kind, charges, folder = arguments
    cell = setup.cell
    probes = [probe(cell, name) for name in observed(cell)]
    struck = probe(cell, node)
    if struck not in probes:
        probes.append(struck)
    runs = [(f"q{i}.txt", charge) for i, charge in enumerate(charges)]
    title = f"{cell.name} {setup.corner} {reference.state.name} {node} {kind}"
    spice.run(folder, deck(setup, reference.state, title, runs, probes, setup.stop, (node, kind)))

    points = []
    for name, charge in runs:
        time, traces = read_traces(Path(folder) / name, probes, setup.stop)
        watched = {}
        for observed_node in observed(cell):
            trace = traces[probe(cell, observed_node)]
            if rail(level_at(time, trace, STRIKE_AT), setup.vdd) != reference.before[observed_node]:
                raise SimulationError(f"{folder}/{name}: {observed_node} differs from the reference before the strike")
            watched[observed_node] = trace
        outcome = judge(time, watched, reference.before, cell.outputs, setup.vdd, STRIKE_AT, setup.tau_fall)
        extreme = furthest(time, traces[struck], kind, STRIKE_AT)
        points.append(Point(cell.name, setup.corner, reference.state.name, node, kind, charge,
                            outcome.survived, outcome.settled, outcome.read_at, outcome.pulse, outcome.changed,
                            extreme))
    return points


def bisect_job(arguments):
    """Bisection of one node in one holding state, one transient a step."""
    setup, reference, node, kind, low, high, folder = arguments
    steps = iter(range(1, BISECTIONS + 1))

    def upsets(charge):
        [point] = strike_job((setup, reference, node, kind, (charge,), f"{folder}_bisect{next(steps)}"))
        return not point.survived

    return bisect(low, high, upsets)


def run_stage(study_name, stage, function, jobs, processes, sizes):
    """One pool with progress by cell, corner and stage, counted in ngspice runs (sizes, one a job)."""
    if not jobs:
        return []
    setup, folder = jobs[0][0], Path(jobs[0][-1])
    label = f"{study_name} {setup.cell.name} {setup.corner} {stage}"
    progress = command.Progress(label, sum(sizes), folder.parent)
    return command.run_pool(function, jobs, processes, progress, sizes)


def run_pool(function, jobs, processes):
    if function is reference_job:
        stage, sizes = "reference", [1] * len(jobs)
    elif function is bisect_job:
        stage, sizes = "bisection", [BISECTIONS] * len(jobs)
    else:
        stage, sizes = "grid", [len(job[4]) for job in jobs]
    return run_stage("strike", stage, function, jobs, processes, sizes)


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass
class Result:
    setup: Setup
    charges: tuple
    references: list
    points: list = field(default_factory=list)
    brackets: dict = field(default_factory=dict)      # (state, node): (low, high), None above range
    runs: int = 0

    @property
    def survival(self):
        if not self.points:
            raise StrikeError("no sensitive point, so there is no survival figure")
        return 100.0 * sum(point.survived for point in self.points) / len(self.points)

    @property
    def misses(self):
        return [point for point in self.points if not point.survived]


def targets(setup, references, nodes, netlist):
    """(reference, node, junction) of every sensitive node and holding state, in a fixed order."""
    found = []
    for reference in references:
        for node in nodes:
            kind = junction(reference.levels[node], setup.vdd, netlist.junctions.get(node, set()))
            if kind:
                found.append((reference, node, kind))
    return found


def study(setup, netlist, nodes, charges, folder, processes, bisection=True):
    cell = setup.cell
    folder = Path(folder)
    probed = list(observed(cell)) + [node for node in nodes if node not in observed(cell)]
    jobs = [(setup, state, probed, str(folder / f"{state.key}_reference")) for state in cell.states]
    result = Result(setup, charges, run_pool(reference_job, jobs, processes))
    result.runs = len(jobs)

    # grid
    found = targets(setup, result.references, nodes, netlist)
    jobs = [(setup, reference, node, kind, charges, str(folder / f"{reference.state.key}_{node}"))
            for reference, node, kind in found]
    for points in run_pool(strike_job, jobs, processes):
        result.points += points
    result.runs += len(jobs) * len(charges)
    if not bisection:
        return result

    # bisection inside the first failing interval
    chains = []
    for reference, node, kind in found:
        key = (reference.state.name, node)
        row = [point for point in result.points if (point.state, point.node) == key]
        first = next((i for i, point in enumerate(row) if not point.survived), None)
        if first is None:
            result.brackets[key] = None
        elif first == 0:
            result.brackets[key] = (0.0, charges[0])
        else:
            chains.append((key, (setup, reference, node, kind, charges[first - 1], charges[first],
                                 str(folder / f"{reference.state.key}_{node}"))))
    brackets = run_pool(bisect_job, [job for _, job in chains], processes)
    for (key, _), bracket in zip(chains, brackets):
        result.brackets[key] = bracket
    result.runs += len(chains) * BISECTIONS
    return result


def critical(result, node):
    """Least critical charge of a node over its holding states: (bracket, state), 'above', or None if never struck."""
    entries = [(bracket, state) for (state, name), bracket in result.brackets.items() if name == node]
    if not entries:
        return None
    found = least([(bracket[1] if bracket else None, (bracket, state)) for bracket, state in entries])
    return found[1] if found else "above"


def longest_pulse(points):
    """The point that holds with the longest output pulse."""
    held_points = [point for point in points if point.survived]
    return max(held_points, key=lambda point: point.pulse) if held_points else None


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def femto(charge):
    return f"{charge * 1e15:.1f}"


def point_line(point):
    changed = f" ({' '.join(point.changed)})" if point.changed else ""
    return (f"miss  {point.cell} {point.corner}  {point.state:<6} {point.node:<6} {point.junction}  "
            f"{femto(point.charge):>6} fC  {point.result}{changed}, output pulse {point.pulse * 1e12:.0f} ps")


def summary_lines(result, nodes):
    setup = result.setup
    cell = setup.cell
    lines = [f"strike {cell.name} {setup.corner}: VDD {setup.vdd:g} V, tau_f {setup.tau_fall * 1e12:g} ps, "
             f"tau_r {setup.tau_rise * 1e12:g} ps, k {setup.k:g}, "
             f"Q {femto(result.charges[0])} to {femto(result.charges[-1])} fC in {len(result.charges)} points",
             f"{'node':<7} {'states':>6}  {'critical charge (fC)':<22} {'state':<7} longest pulse that held"]
    for node in nodes:
        states = [state for (state, name) in result.brackets if name == node]
        found = critical(result, node)
        where = ""
        if found is None:
            charge = "not struck"
        elif found == "above":
            charge = f"above {femto(result.charges[-1])}"
        else:
            (low, high), where = found
            charge = f"{femto(low)} to {femto(high)}" if low else f"below {femto(high)}"
        pulse = longest_pulse([point for point in result.points if point.node == node])
        pulse_text = f"{pulse.pulse * 1e12:.0f} ps at {femto(pulse.charge)} fC, {pulse.state}" if pulse else ""
        lines.append(f"{node:<7} {len(states):>6}  {charge:<22} {where:<7} {pulse_text}")
    lines += [point_line(point) for point in result.misses]
    unsettled = sum(not point.settled for point in result.points)
    lines.append(f"strike {cell.name} {setup.corner}: {result.survival:.1f} % of {len(result.points)} sensitive "
                 f"points hold, {len(result.misses)} misses ({unsettled} unsettled), {result.runs} transients")
    return lines


def write_points(result, path):
    header = ["cell", "corner", "state", "node", "junction", "charge_fC", "result", "read_ns", "pulse_ps",
              "changed", "extreme_V"]
    command.write_csv(path, header, (
        [point.cell, point.corner, point.state, point.node, point.junction, femto(point.charge), point.result,
         f"{point.read_at * 1e9:.2f}", f"{point.pulse * 1e12:.1f}", " ".join(point.changed),
         "" if point.extreme is None else f"{point.extreme:.3f}"] for point in result.points))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
CHARGE_UNITS = ("f", "p")


def quantity(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([afpnu]?)", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number")
    try:
        return float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None


def charge(text):
    """A charge in fC or pC; a bare number is refused, because it would be read as coulombs."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"charge {text!r} is not a number")
    number, unit = match.groups()
    prefix = unit[:-1] if len(unit) == 2 and unit.endswith("c") else unit
    if not prefix:
        raise argparse.ArgumentTypeError(f"charge {text!r} needs a unit, f or p (e.g. 5f:200f)")
    if prefix not in CHARGE_UNITS:
        raise argparse.ArgumentTypeError(f"charge {text!r}: the unit must be f or p (e.g. 5f:200f)")
    return quantity(number + prefix)


def charge_range(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"{text!r} is not LOW:HIGH (e.g. 5f:200f)")
    low, high = charge(parts[0]), charge(parts[1])
    if not 0 < low < high:
        raise argparse.ArgumentTypeError(f"{text!r}: need 0 < LOW < HIGH")
    return low, high


def charge_list(text):
    charges = tuple(charge(part) for part in text.split(","))
    if charges[0] <= 0 or any(high <= low for low, high in zip(charges, charges[1:])):
        raise argparse.ArgumentTypeError(f"{text!r}: need rising charges above 0")
    return charges


def check_pulse(tau_fall, tau_rise, k):
    if not FALL_RANGE[0] <= tau_fall <= FALL_RANGE[1]:
        raise StrikeError(f"tau_f must lie from {FALL_RANGE[0] * 1e12:g} ps to {FALL_RANGE[1] * 1e12:g} ps")
    if not RISE_LEAST <= tau_rise < tau_fall:
        raise StrikeError(f"tau_r must be at least {RISE_LEAST * 1e12:g} ps and below tau_f")
    if not k > 0:
        raise StrikeError("k must be above 0")


def extract(cell, root):
    command = ["signoff", "extract", CONFIG, cell, "--to", str(EXTRACTED)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise StrikeError(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    return root / EXTRACTED / f"{cell}.spice"


def arguments(argv):
    parser = command.Parser(prog="vorsa strike")
    parser.add_argument("cell", choices=sorted(targets_of_library()))
    parser.add_argument("--node", default="all", help="all, or nodes separated by commas")
    parser.add_argument("--q", type=charge_range, default=Q_RANGE, help="charge range LOW:HIGH, e.g. 5f:200f")
    parser.add_argument("--charges", type=charge_list, help="these charges instead of the grid, e.g. 500f,1p")
    parser.add_argument("--corner", default="tt,ss", help="corners separated by commas")
    parser.add_argument("--tau-f", type=quantity, default=TAU_FALL)
    parser.add_argument("--tau-r", type=quantity, default=TAU_RISE)
    parser.add_argument("--k", type=quantity, default=K)
    parser.add_argument("--netlist", type=Path, help="use this netlist instead of running signoff extract")
    parser.add_argument("--jobs", type=command.jobs,
                        help="ngspice runs at once, at least 1 (default: VORSA_JOBS, else one a core)")
    parser.add_argument("--out", type=Path, default=ROOT / RUNS)
    parser.add_argument("--bench", action="store_true",
                        help="signoff command bench: grid only, at the corner that signoff sets")
    args = parser.parse_args(argv)
    try:
        args.jobs = command.pool_size(args.jobs)
    except ValueError as error:
        parser.error(str(error))
    return args


def header_temperature(path, temperature):
    """The header that signoff writes must set the temperature that the bench reports."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StrikeError(f"{path}: {error.strerror}") from None
    found = re.findall(r"^\s*\.temp\s+(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise StrikeError(f"{path}: expected one .temp line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise StrikeError(f"{path}: .temp {found[0]!r} is not a number") from None
    if abs(value - temperature) > 1e-6:
        raise StrikeError(f"{path}: .temp {value:g} differs from SIGNOFF_TEMP {temperature:g}")


def signoff_environment():
    """What signoff hands a bench: its netlist, header, folder and corner, with the header's temperature checked."""
    names = ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StrikeError(f"--bench needs {', '.join(missing)}")
    environment = {name: os.environ[name] for name in names}
    try:
        vdd, temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise StrikeError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    header_temperature(environment["SIGNOFF_HEADER"], temperature)
    return environment, Corner(environment["SIGNOFF_CORNER"], "", vdd, temperature)


def bench(args, cell):
    """Grid at the corner that signoff names, on its netlist and header."""
    if args.charges:
        raise StrikeError("--bench runs the grid of --q and takes no --charges")
    environment, corner = signoff_environment()
    netlist = read_netlist(environment["SIGNOFF_NETLIST"], cell.name)
    setup = Setup(cell, corner.name, corner.vdd, (f".include \"{environment['SIGNOFF_HEADER']}\"",),
                  netlist.path, tuple(netlist.ports), args.tau_f, args.tau_r, args.k)
    nodes = struck_nodes(cell, netlist, args.node)
    folder = Path(environment["SIGNOFF_DIR"]) / "strike"
    result = study(setup, netlist, nodes, grid(*args.q), folder, args.jobs, bisection=False)
    if not result.points:
        raise StrikeError(f"{cell.name} {corner.name}: no sensitive point")
    write_points(result, folder / "points.csv")

    print(f"strike {cell.name} {corner.name}: {corner.vdd:g} V, {corner.temperature:g} C, "
          f"{len(nodes)} nodes, {len(cell.states)} holding states")
    for point in result.misses:
        print(point_line(point))
    longest = longest_pulse(result.points)
    print(f"survival_pct = {result.survival:.2f}")
    print(f"upset_points = {len(result.misses)}")
    print(f"sensitive_points = {len(result.points)}")
    print(f"unsettled_points = {sum(not point.settled for point in result.points)}")
    print(f"longest_pulse_ps = {longest.pulse * 1e12 if longest else 0.0:.1f}")
    return 0


def corner_names(text):
    corners = [name for name in text.split(",") if name]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        raise StrikeError(f"unknown corners {', '.join(unknown)} (known: {', '.join(CORNERS)})")
    return corners


def private_netlist(cell, given, out):
    """The netlist given, or else that of signoff extract, copied into out: (path, Netlist)."""
    source = Path(given or extract(cell, ROOT))
    read_netlist(source, cell)

    # runs read a private copy, because signoff extract may rewrite build/extracted meanwhile
    path = Path(out) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    if source.resolve() != path.resolve():
        shutil.copy(source, path)
    return path, read_netlist(path, cell)


def main(argv=None):
    try:
        args = arguments(sys.argv[1:] if argv is None else argv)
        cell = target(facts.load(args.cell))
        check_pulse(args.tau_f, args.tau_r, args.k)
        if args.bench:
            return bench(args, cell)

        corners = corner_names(args.corner)
        pdk_root = spice.kit_root()
        path, netlist = private_netlist(cell.name, args.netlist, args.out)
        nodes = struck_nodes(cell, netlist, args.node)

        # corners
        for name in corners:
            corner = CORNERS[name]
            setup = Setup(cell, name, corner.vdd, kit_header(corner, pdk_root), str(path.resolve()),
                          tuple(netlist.ports), args.tau_f, args.tau_r, args.k)
            folder = args.out / f"{cell.name}_{name}"
            result = study(setup, netlist, nodes, args.charges or grid(*args.q), folder, args.jobs)
            write_points(result, args.out / f"{cell.name}_{name}.csv")
            for line in summary_lines(result, nodes):
                print(line)
    except (StrikeError, SimulationError, facts.FactsError, OSError) as error:
        return command.fail("vorsa strike", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
