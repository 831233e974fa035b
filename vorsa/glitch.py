# ==============================================================================
# glitch.py  Reset glitches through a real driver on the hardened cells
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vorsa import command, cstate, facts, spice, strike
from vorsa.cstate import CORNERS
from vorsa.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build") / "glitch"
DRIVER = "inv_x1"
RESETS = ("RN0", "RN1")

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# glitches on one reset pin
WIDTHS       = (0.3e-9, 1e-9)         # at VDD/2 on the pin
CHARGE       = 200e-15                # on the driver's output
INPUT_EDGE   = 0.1e-9                 # of the full-rail pulse at the driver's input

# Reset pins of 6 rbit_x1 and 12 c2h_x1 and about 400 um of Metal2, besides the
# pin of the cell on the bench.
NET_LOAD     = 400e-15
OUTPUT_LOAD  = strike.LOAD

# bench timing
HOLD_AT      = strike.HOLD_AT         # inputs leave the entry vector
EVENT_AT     = 7e-9                   # input edge of a set or clear, glitch centre in a holding state
OFFSETS      = (-0.6e-9, -0.3e-9, 0.0, 0.3e-9, 0.6e-9)
WINDOW       = 3e-9                   # nothing but the inputs moves before this
QUIET_AFTER  = EVENT_AT + max(OFFSETS) + max(WIDTHS) / 2

# reading the state, at most READS times
READS        = 4

# pulse width at the pin
CALIBRATIONS = 16
CALIBRATED   = 0.01                   # of the width, after calibration
WIDTH_SPREAD = 0.05                   # of the width, in every run

# ngspice
MAX_STEP     = 50e-12


class GlitchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Move:
    """Inputs from 0, from HOLD_AT and from EVENT_AT, every reset pin high."""
    name: str
    entry: dict
    hold: dict
    edge: dict


MOVES = {
    "c2h_x1": (
        Move("set",        {"A": 0, "B": 0},         {"A": 0, "B": 0},         {"A": 1, "B": 1}),
        Move("clear",      {"A": 1, "B": 1},         {"A": 1, "B": 1},         {"A": 0, "B": 0}),
    ),
    "rbit_x1": (
        Move("write one",  {"E": 0, "R": 0, "S": 0}, {"E": 1, "R": 0, "S": 0}, {"E": 1, "R": 0, "S": 1}),
        Move("write zero", {"E": 0, "R": 0, "S": 0}, {"E": 1, "R": 0, "S": 0}, {"E": 1, "R": 1, "S": 0}),
        Move("spacer",     {"E": 1, "R": 0, "S": 1}, {"E": 0, "R": 0, "S": 1}, {"E": 0, "R": 0, "S": 0}),
    ),
}


@dataclass(frozen=True)
class Scenario:
    name: str
    moves: bool                       # the inputs move the stored code at EVENT_AT
    entry: dict
    hold: dict
    edge: dict
    before: dict                      # output: level before EVENT_AT
    after: dict                       # output: level after the edge

    @property
    def key(self):
        return self.name.replace(" ", "_").lower()

    @property
    def offsets(self):
        return OFFSETS if self.moves else (0.0,)


def data_pins(cell):
    missing = [pin for pin in RESETS if pin not in cell.inputs]
    if missing:
        raise GlitchError(f"{cell.name} has no reset pin {', '.join(missing)}")
    return tuple(pin for pin in cell.inputs if pin not in RESETS)


def scenarios(cell, moves=None):
    """Every holding state of the facts, and every set and clear of MOVES, with the outputs that facts give."""
    pins = data_pins(cell)
    high = {pin: 1 for pin in RESETS}
    found = []
    for state in cell.holding:
        if any(state.entry[pin] != 1 or state.hold[pin] != 1 for pin in RESETS):
            raise GlitchError(f"{cell.name} {state.name}: a reset pin is low")
        entry = {pin: state.entry[pin] for pin in pins}
        hold = {pin: state.hold[pin] for pin in pins}
        found.append(Scenario(state.name, False, entry, hold, hold, dict(state.outputs), dict(state.outputs)))

    for move in MOVES.get(cell.name, ()) if moves is None else moves:
        vectors = [{**move.entry, **high}, {**move.hold, **high}, {**move.edge, **high}]
        for vector in vectors:
            if set(vector) != set(cell.inputs):
                raise GlitchError(f"{cell.name} {move.name}: must give every input but {', '.join(RESETS)}")
            if not facts.is_legal(cell, vector):
                raise GlitchError(f"{cell.name} {move.name}: illegal input {vector}")
        start = facts.step(cell, vectors[1], facts.step(cell, vectors[0], None))
        end = facts.step(cell, vectors[2], start)
        if None in start.values() or None in end.values():
            raise GlitchError(f"{cell.name} {move.name}: the stored code is not known")
        if start == end:
            raise GlitchError(f"{cell.name} {move.name}: the edge does not move the stored code {start}")
        found.append(Scenario(move.name, True, move.entry, move.hold, move.edge,
                              facts.output_levels(cell, vectors[1], start),
                              facts.output_levels(cell, vectors[2], end)))
    if not any(scenario.moves for scenario in found):
        raise GlitchError(f"{cell.name} has no set or clear to glitch")
    return tuple(found)


@dataclass(frozen=True)
class Glitch:
    name: str
    width: float = 0.0                # at VDD/2 on the pin
    charge: float = 0.0               # struck on the driver's output

    @property
    def key(self):
        return self.name.replace(" ", "").replace(".", "p")


GLITCHES = tuple(Glitch(f"{width * 1e9:g} ns", width=width) for width in WIDTHS) + (
    Glitch(f"{CHARGE * 1e15:g} fC", charge=CHARGE),)


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def crossings(time, trace, vdd, start, end):
    """Times at which a trace crosses VDD/2 between start and end; touching it is no crossing."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([strike.level_at(time, trace, start)], trace[inside],
                             [strike.level_at(time, trace, end)])) - vdd / 2
    found, side, last = [], 0, None
    for moment, value in zip(times, values):
        now = int(np.sign(value))
        if now and side and now != side:
            found.append(last[0] + (moment - last[0]) * last[1] / (last[1] - value))
        if now:
            side, last = now, (moment, value)
    return found


def closest(time, trace, vdd, start, end):
    """Least distance of a trace from VDD/2 between start and end, V."""
    inside = (time > start) & (time < end)
    values = np.concatenate(([strike.level_at(time, trace, start)], trace[inside],
                             [strike.level_at(time, trace, end)]))
    return float(np.min(np.abs(values - vdd / 2)))


def calibrate(measure, target, steps=CALIBRATIONS, tolerance=CALIBRATED):
    """Input width that gives target at the pin; measure(width) gives the pin's width.

    The width is stepped until the target is bracketed and then found by false position, falling back on
    the middle of the bracket when false position lands near one of its ends.
    """
    low, high, width = None, None, target
    for _ in range(steps):
        error = measure(width) - target
        if abs(error) <= tolerance * target:
            return width
        if error < 0:
            low = (width, error)
        else:
            high = (width, error)

        if low and high:
            span = high[0] - low[0]
            width = low[0] + span * low[1] / (low[1] - high[1])
            if not low[0] + span / 10 <= width <= high[0] - span / 10:
                width = low[0] + span / 2
        elif high:
            width = max(width - error, INPUT_EDGE)
        elif error > -target:
            width -= error
        else:
            # no pulse at the pin yet: double the input
            width *= 2
    raise GlitchError(f"pin pulse of {(error + target) * 1e12:.1f} ps after {steps} steps, "
                      f"asked {target * 1e12:.0f} ps")


def width_in_spread(width, target, spread=WIDTH_SPREAD):
    return abs(width - target) <= spread * target


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    """What every deck of one cell at one corner shares."""
    cell: facts.CellFacts
    corner: str
    vdd: float
    header: tuple
    netlist: str
    ports: tuple
    driver: str
    driver_ports: tuple
    load: float = NET_LOAD
    tau_fall: float = strike.TAU_FALL
    tau_rise: float = strike.TAU_RISE
    k: float = strike.K

    @property
    def reads(self):
        return strike.read_times(QUIET_AFTER, self.tau_fall)[:READS]

    @property
    def stop(self):
        return self.reads[-1]


def net(pin):
    return strike.SUPPLIES.get(pin, pin.lower())


def driver_input(pin):
    return f"drive_{pin.lower()}"


def observed(cell):
    return cell.storage + cell.outputs


def probe(cell, node):
    return f"v({node.lower()})" if node in cell.pins else f"v(xdut.{node.lower()})"


def probes(cell):
    return [probe(cell, node) for node in observed(cell) + RESETS]


def pwl_values(points, vdd):
    return " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in points)


def pwl(points, vdd):
    return f"PWL({pwl_values(points, vdd)})"


def input_levels(scenario, pin):
    points = [(0.0, scenario.entry[pin]), (HOLD_AT, scenario.entry[pin]), (HOLD_AT + strike.EDGE, scenario.hold[pin])]
    edge_start = EVENT_AT - strike.EDGE / 2
    points += [(edge_start, scenario.hold[pin]), (edge_start + strike.EDGE, scenario.edge[pin])]
    return points


def pulse_levels(start, width):
    """A full-rail pulse of width at half height."""
    return [(0.0, 0), (start, 0), (start + INPUT_EDGE, 1), (start + width, 1), (start + width + INPUT_EDGE, 0)]


def deck(bench, scenario, title, runs, stop, pin=None, glitch=None):
    """One deck that runs a transient for each (file, input pulse or strike time) of runs on the glitched pin."""
    cell = bench.cell
    lines = [f"* {title}", *bench.header, f".option {strike.OPTIONS}", f".include \"{bench.netlist}\""]
    if bench.driver != bench.netlist:
        lines.append(f".include \"{bench.driver}\"")
    lines += ["", f"XDUT {' '.join(net(port) for port in bench.ports)} {cell.name}", f"VVDD vdd 0 {bench.vdd:.6g}"]
    for name in data_pins(cell):
        lines.append(f"V{name} {net(name)} 0 {pwl(input_levels(scenario, name), bench.vdd)}")

    # each reset pin has its own driver and net
    for reset in RESETS:
        ends = {"A": driver_input(reset), "Y": net(reset), "VDD": "vdd", "VSS": "0"}
        lines += [f"XDRIVE{reset} {' '.join(ends[port] for port in bench.driver_ports)} {DRIVER}",
                  f"CNET{reset} {net(reset)} 0 {bench.load:.6g}"]
        if reset == pin and glitch.width:
            start, width = runs[0][1]
            lines.append(f"VDRIVE{reset} {driver_input(reset)} 0 {pwl(pulse_levels(start, width), bench.vdd)}")
        else:
            lines.append(f"VDRIVE{reset} {driver_input(reset)} 0 0")
    for name in cell.outputs:
        lines.append(f"CLOAD{name} {net(name)} 0 {OUTPUT_LOAD:.6g}")
    if pin and glitch.charge:
        lines.append(f"ISTRIKE {net(pin)} 0 EXP({strike.exp_source(0.0, bench, runs[0][1])})")

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for name, moment in runs:
        lines += ["delete all", f"stop after {strike.STEP_LIMIT}"]
        if pin and glitch.width:
            lines.append(f"alter @vdrive{pin.lower()}[pwl] = [ {pwl_values(pulse_levels(*moment), bench.vdd)} ]")
        elif pin:
            lines.append(f"alter @istrike[exp] = [ {strike.exp_source(glitch.charge, bench, moment)} ]")
        lines += [f"tran {strike.TIME_STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}",
                  f"wrdata {name} {' '.join(probes(cell))}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Calibration:
    pin: str
    width: float                      # asked at the pin
    input_width: float
    centre: float                     # from the start of the input pulse to the centre of the pin's pulse
    achieved: float


def pin_pulse(time, trace, vdd, start):
    """Width and centre of the pin's one pulse below VDD/2 after start."""
    found = crossings(time, trace, vdd, start, time[-1])
    if len(found) != 2:
        return 0.0, None
    return found[1] - found[0], (found[0] + found[1]) / 2


def calibration_job(arguments):
    """Input width for one pin and width, in the first holding state, one transient a step."""
    bench, scenario, pin, width, folder = arguments
    glitch = Glitch("calibration", width=width)
    start = EVENT_AT - 2e-9
    steps, measured = iter(range(CALIBRATIONS + 1)), {}

    def measure(input_width):
        where = Path(f"{folder}_step{next(steps)}")
        stop = (math.ceil((start + input_width) * 1e9) + 8) * 1e-9
        title = f"{bench.cell.name} {bench.corner} calibration {pin} {width * 1e12:.0f} ps"
        spice.run(where, deck(bench, scenario, title, [("pin.txt", (start, input_width))], stop, pin, glitch))
        time, traces = strike.read_traces(where / "pin.txt", probes(bench.cell), stop)
        measured[input_width] = pin_pulse(time, traces[probe(bench.cell, pin)], bench.vdd, start)
        return measured[input_width][0]

    try:
        input_width = calibrate(measure, width)
    except GlitchError as error:
        raise GlitchError(f"{bench.cell.name} {bench.corner} {pin}: {error}") from None
    achieved, centre = measured[input_width]
    return Calibration(pin, width, input_width, centre - start, achieved)


@dataclass(frozen=True)
class Reference:
    scenario: Scenario
    before: dict                      # observed node: rail before the window
    after: dict                       # observed node: rail after the edge
    read_at: float
    time: np.ndarray
    traces: dict


def levels_before(bench, time, traces):
    """Rail of every observed node over the SETTLE before the window; None where it has not held one."""
    cell = bench.cell
    return {node: strike.held(time, traces[probe(cell, node)], WINDOW - strike.SETTLE, WINDOW, bench.vdd)
            for node in observed(cell)}


def reference_job(arguments):
    """The scenario with no glitch, held to the outputs of the facts."""
    bench, scenario, folder = arguments
    cell = bench.cell
    title = f"{cell.name} {bench.corner} {scenario.name} reference"
    spice.run(folder, deck(bench, scenario, title, [("reference.txt", None)], bench.stop))
    time, traces = strike.read_traces(Path(folder) / "reference.txt", probes(cell), bench.stop)
    where = f"{cell.name} {bench.corner} {scenario.name}"

    before = levels_before(bench, time, traces)
    unsettled = [node for node, level in before.items() if level is None]
    if unsettled:
        raise SimulationError(f"{where}: {', '.join(unsettled)} have not held a rail before the glitches")
    watched = {node: traces[probe(cell, node)] for node in observed(cell)}
    read_at, after = strike.settled(time, watched, bench.vdd, bench.reads)
    if read_at is None:
        raise SimulationError(f"{where}: the run without a glitch has not settled")
    for levels, expected, moment in ((before, scenario.before, "before"), (after, scenario.after, "after")):
        wrong = [f"{pin} at {levels[pin]}" for pin in cell.outputs if levels[pin] != expected[pin]]
        if wrong:
            raise SimulationError(f"{where}: {', '.join(wrong)} {moment} the edge, not as the facts give {expected}")
    return Reference(scenario, before, after, read_at, time, traces)


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    scenario: str
    pin: str
    glitch: str
    offset: float
    settled: bool
    read_at: float
    changed: tuple = ()               # observed nodes that end on the other rail
    pulsed: tuple = ()                # outputs that cross VDD/2 more often than without the glitch
    margin: float = None              # least distance from VDD/2 of an output that the reference holds, V
    lag: float = 0.0                  # latest output crossing after that of the reference
    pin_width: float = 0.0            # below VDD/2
    pin_low: float = None             # lowest level of the pin, V

    @property
    def result(self):
        if not self.settled:
            return "unsettled"
        if self.changed:
            return "upset"
        return "pulse" if self.pulsed else "holds"

    @property
    def failed(self):
        return self.result != "holds"


def judge(bench, reference, time, traces):
    """(settled, read_at, changed, pulsed, margin, lag) of one glitched run against its reference."""
    cell = bench.cell
    watched = {node: traces[probe(cell, node)] for node in observed(cell)}
    read_at, levels = strike.settled(time, watched, bench.vdd, bench.reads)
    end = read_at if read_at is not None else time[-1]

    pulsed, margins, lag = [], [], 0.0
    for name in cell.outputs:
        glitched = crossings(time, watched[name], bench.vdd, WINDOW, end)
        plain = crossings(reference.time, reference.traces[probe(cell, name)], bench.vdd, WINDOW, end)
        if len(glitched) > len(plain):
            pulsed.append(name)
        elif not plain:
            margins.append(closest(time, watched[name], bench.vdd, WINDOW, end))
        if glitched and plain:
            lag = max(lag, glitched[-1] - plain[-1])
    margin = min(margins) if margins else None
    if read_at is None:
        return False, end, (), tuple(pulsed), margin, lag
    changed = tuple(node for node in observed(cell) if levels[node] != reference.after[node])
    return True, read_at, changed, tuple(pulsed), margin, lag


def point_of(bench, reference, pin, glitch, offset, path):
    """The point of one glitched run, read from its wrdata file."""
    cell = bench.cell
    time, traces = strike.read_traces(path, probes(cell), bench.stop)
    if levels_before(bench, time, traces) != reference.before:
        raise SimulationError(f"{path}: differs from the run without a glitch before the window")
    settled, read_at, changed, pulsed, margin, lag = judge(bench, reference, time, traces)
    trace = traces[probe(cell, pin)]
    width = strike.time_away(time, trace, 1, bench.vdd, WINDOW, read_at)
    if glitch.width and not width_in_spread(width, glitch.width):
        raise SimulationError(f"{path}: pin pulse of {width * 1e12:.1f} ps, asked {glitch.width * 1e12:.0f} ps")
    low = float(trace[time >= WINDOW].min())
    return Point(cell.name, bench.corner, reference.scenario.name, pin, glitch.name, offset, settled, read_at,
                 changed, pulsed, margin, lag, width, low)


def glitch_job(arguments):
    """Every offset of one glitch on one pin in one scenario, one transient each."""
    bench, reference, pin, glitch, calibration, folder = arguments
    cell, scenario = bench.cell, reference.scenario
    if glitch.width:
        moments = [(EVENT_AT + offset - calibration.centre, calibration.input_width) for offset in scenario.offsets]
        if min(start for start, _ in moments) < WINDOW:
            raise GlitchError(f"{cell.name} {bench.corner} {pin}: the driver's input rises before the window")
    else:
        moments = [EVENT_AT + offset for offset in scenario.offsets]
    runs = [(f"offset{i}.txt", moment) for i, moment in enumerate(moments)]
    title = f"{cell.name} {bench.corner} {scenario.name} {pin} {glitch.name}"
    spice.run(folder, deck(bench, scenario, title, runs, bench.stop, pin, glitch))
    return [point_of(bench, reference, pin, glitch, offset, Path(folder) / name)
            for offset, (name, _) in zip(scenario.offsets, runs)]


def run_pool(function, jobs, processes):
    if function is calibration_job:
        stage, sizes = "calibration", [1] * len(jobs)
    elif function is reference_job:
        stage, sizes = "reference", [1] * len(jobs)
    else:
        stage, sizes = "glitches", [len(job[1].scenario.offsets) for job in jobs]
    return strike.run_stage("glitch", stage, function, jobs, processes, sizes)


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass
class Result:
    bench: Bench
    calibrations: list
    references: list
    points: list = field(default_factory=list)

    @property
    def failures(self):
        return [point for point in self.points if point.failed]

    @property
    def unsettled(self):
        return [point for point in self.points if not point.settled]


def study(bench, folder, processes, glitches=GLITCHES):
    folder = Path(folder)
    found = scenarios(bench.cell)
    jobs = [(bench, found[0], pin, glitch.width, str(folder / f"calibration_{pin.lower()}_{glitch.key}"))
            for pin in RESETS for glitch in glitches if glitch.width]
    calibrations = {(item.pin, item.width): item for item in run_pool(calibration_job, jobs, processes)}

    jobs = [(bench, scenario, str(folder / f"{scenario.key}_reference")) for scenario in found]
    result = Result(bench, list(calibrations.values()), run_pool(reference_job, jobs, processes))

    jobs = [(bench, reference, pin, glitch, calibrations.get((pin, glitch.width)),
             str(folder / f"{reference.scenario.key}_{pin.lower()}_{glitch.key}"))
            for reference in result.references for pin in RESETS for glitch in glitches]
    for points in run_pool(glitch_job, jobs, processes):
        result.points += points
    return result


def widest(points):
    """The point whose pin pulse is widest, or None."""
    return max(points, key=lambda point: point.pin_width) if points else None


def least_margin(points):
    """The point at which an output that the reference holds comes closest to VDD/2, or None."""
    found = [point for point in points if point.margin is not None]
    return min(found, key=lambda point: point.margin) if found else None


def longest_lag(points):
    return max(points, key=lambda point: point.lag) if points else None


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def point_label(point):
    offset = f" {point.offset * 1e9:+.1f} ns" if point.offset else ""
    return f"{point.scenario} {point.pin} {point.glitch}{offset}"


def point_line(point):
    moved = " ".join(point.changed + tuple(f"{name} pulse" for name in point.pulsed if name not in point.changed))
    return (f"fail  {point.cell} {point.corner}  {point_label(point)}: {point.result}"
            f"{f' ({moved})' if moved else ''}, read at {point.read_at * 1e9:.2f} ns")


def summary_lines(result):
    bench = result.bench
    lines = [f"glitch {bench.cell.name} {bench.corner}: {bench.vdd:g} V, driver {DRIVER}, "
             f"net load {bench.load * 1e15:g} fF, {len(result.references)} scenarios, {len(result.points)} points"]
    for item in result.calibrations:
        lines.append(f"pulse {item.pin} {item.width * 1e9:g} ns: input {item.input_width * 1e12:.0f} ps, "
                     f"pin {item.achieved * 1e12:.1f} ps, centre {item.centre * 1e12:.0f} ps after the input")
    for glitch in GLITCHES:
        points = [point for point in result.points if point.glitch == glitch.name]
        if not points:
            continue
        low = min(point.pin_low for point in points)
        wide, near, late = widest(points), least_margin(points), longest_lag(points)
        near_text = f"{near.margin:.2f} V ({point_label(near)})" if near else "none held"
        lines.append(f"{glitch.name:<7} pin below VDD/2 up to {wide.pin_width * 1e12:.0f} ps, lowest {low:.2f} V; "
                     f"closest held output to VDD/2 {near_text}; output lag up to {late.lag * 1e12:.0f} ps")
    lines += [point_line(point) for point in result.failures]
    lines.append(f"glitch {bench.cell.name} {bench.corner}: {len(result.failures)} failures of {len(result.points)} "
                 f"points ({len(result.unsettled)} unsettled)")
    return lines


def write_points(result, path):
    header = ["cell", "corner", "scenario", "pin", "glitch", "offset_ns", "result", "read_ns", "changed", "pulsed",
              "margin_V", "lag_ps", "pin_width_ps", "pin_low_V"]
    command.write_csv(path, header, (
        [point.cell, point.corner, point.scenario, point.pin, point.glitch, f"{point.offset * 1e9:.1f}",
         point.result, f"{point.read_at * 1e9:.2f}", " ".join(point.changed), " ".join(point.pulsed),
         "" if point.margin is None else f"{point.margin:.3f}", f"{point.lag * 1e12:.1f}",
         f"{point.pin_width * 1e12:.1f}", f"{point.pin_low:.3f}"] for point in result.points))


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def schematic_netlist(name, out):
    """A netlist of a cell's CDL with every device an instance of the kit's subcircuit."""
    path = Path(out) / f"{name}_schematic.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    body = cstate.subcircuit(facts.load(name).cdl, name)
    path.write_text(f"* {name} from its CDL, written by vorsa.glitch\n{body}\n")
    return path


def netlist_of(name, given, schematic, out):
    """(path, Netlist) of a private copy of the netlist given, else of the CDL or of signoff extract."""
    if schematic and not given:
        given = schematic_netlist(name, Path(out) / "schematic")
    try:
        return strike.private_netlist(name, given, out)
    except strike.StrikeError as error:
        raise GlitchError(str(error)) from None


def check_driver(netlist):
    if sorted(netlist.ports) != sorted(("A", "Y", "VDD", "VSS")):
        raise GlitchError(f"{netlist.path}: {DRIVER} has ports {' '.join(netlist.ports)}, not A Y VDD VSS")


def check_ports(cell, netlist):
    unknown = [port for port in netlist.ports if port not in cell.pins]
    missing = [pin for pin in cell.pins if pin not in netlist.ports]
    if unknown or missing:
        raise GlitchError(f"{netlist.path}: ports {' '.join(netlist.ports)} are not the pins of {cell.name}")
    absent = [node for node in cell.storage if node not in netlist.nets]
    if absent:
        raise GlitchError(f"{netlist.path}: no net {', '.join(absent)}")


def read(path, cell):
    try:
        return strike.read_netlist(path, cell)
    except strike.StrikeError as error:
        raise GlitchError(str(error)) from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def glitch_cells():
    return sorted(name for name, cell in facts.every().items() if cell.holding and set(RESETS) <= set(cell.inputs))


def capacitance(text):
    """A load in fF or pF; a bare number is refused, because it would be read as farads."""
    if not text.strip().lower().endswith(("f", "p")):
        raise argparse.ArgumentTypeError(f"load {text!r} needs a unit, f or p (e.g. 20f)")
    value = strike.quantity(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"load {text!r} must be above 0")
    return value


def arguments(argv):
    parser = command.Parser(prog="vorsa glitch")
    parser.add_argument("cell", choices=glitch_cells())
    parser.add_argument("--corner", default="tt,ss", help="corners separated by commas")
    parser.add_argument("--jobs", type=command.jobs,
                        help="ngspice runs at once, at least 1 (default: VORSA_JOBS, else one a core)")
    parser.add_argument("--netlist", type=Path, help="netlist of the cell instead of signoff extract")
    parser.add_argument("--driver", type=Path, help=f"netlist of {DRIVER} instead of signoff extract")
    parser.add_argument("--schematic", action="store_true",
                        help="netlists from the CDL, of the driver and of the cell unless --netlist is given")
    parser.add_argument("--load", type=capacitance, help=f"reset net load, default {NET_LOAD * 1e15:g}f")
    parser.add_argument("--out", type=Path, default=ROOT / RUNS)
    parser.add_argument("--bench", action="store_true",
                        help="signoff command bench, at the corner that signoff sets, with the schematic driver")
    args = parser.parse_args(argv)
    try:
        args.jobs = command.pool_size(args.jobs)
    except ValueError as error:
        parser.error(str(error))
    if args.schematic and args.driver:
        parser.error("--schematic takes no --driver")
    return args


def bench(args, cell):
    """Every glitch at the corner that signoff names, on its netlist and header."""
    if args.netlist or args.driver or args.schematic or args.load is not None:
        raise GlitchError("--bench runs signoff's netlist with the schematic driver and the stated load, "
                          "and takes no --netlist, --driver, --schematic or --load")
    try:
        environment, corner = strike.signoff_environment()
    except strike.StrikeError as error:
        raise GlitchError(str(error)) from None

    folder = Path(environment["SIGNOFF_DIR"]) / "glitch"
    netlist = read(environment["SIGNOFF_NETLIST"], cell.name)
    check_ports(cell, netlist)
    driver = read(schematic_netlist(DRIVER, folder), DRIVER)
    check_driver(driver)
    setup = Bench(cell, corner.name, corner.vdd, (f".include \"{environment['SIGNOFF_HEADER']}\"",), netlist.path,
                  tuple(netlist.ports), driver.path, tuple(driver.ports))
    result = study(setup, folder, args.jobs)
    write_points(result, folder / "points.csv")

    for line in summary_lines(result):
        print(line)
    if not result.points:
        raise GlitchError(f"{cell.name} {corner.name}: no glitch was run")
    if result.unsettled:
        raise GlitchError(f"{cell.name} {corner.name}: {len(result.unsettled)} runs have not settled")
    print(f"glitch_failures = {len(result.failures)}")
    print(f"glitch_points = {len(result.points)}")
    return 0


def main(argv=None):
    try:
        args = arguments(sys.argv[1:] if argv is None else argv)
        cell = facts.load(args.cell)
        if args.bench:
            return bench(args, cell)

        corners = strike.corner_names(args.corner)
        pdk_root = spice.kit_root()
        path, netlist = netlist_of(cell.name, args.netlist, args.schematic, args.out)
        check_ports(cell, netlist)
        driver_path, driver = netlist_of(DRIVER, args.driver, args.schematic, args.out)
        check_driver(driver)

        # corners
        unsettled = 0
        for name in corners:
            corner = CORNERS[name]
            setup = Bench(cell, name, corner.vdd, strike.kit_header(corner, pdk_root), str(path.resolve()),
                          tuple(netlist.ports), str(driver_path.resolve()), tuple(driver.ports),
                          args.load or NET_LOAD)
            result = study(setup, args.out / f"{cell.name}_{name}", args.jobs)
            write_points(result, args.out / f"{cell.name}_{name}.csv")
            for line in summary_lines(result):
                print(line)
            unsettled += len(result.unsettled)
        if unsettled:
            raise GlitchError(f"{unsettled} runs have not settled")
    except (GlitchError, strike.StrikeError, SimulationError, facts.FactsError, OSError) as error:
        return command.fail("vorsa glitch", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
