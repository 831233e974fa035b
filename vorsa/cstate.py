# ==============================================================================
# cstate.py  State table, reset and power-up of the storage cells in ngspice
# ==============================================================================

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vorsa import command, facts, spice
from vorsa.spice import KIT, SimulationError
from vorsa.views import read_ports, read_subcircuit

ROOT = Path(__file__).resolve().parent.parent
MODELS = f"{KIT}/libs.tech/ngspice/models/cornerMOShv.lib"

SUPPLY_NETS = {"VDD": "vdd", "VSS": "0"}


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 3.3, 25),
    "ss": Corner("ss", "mos_ss", 3.0, 125),
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

PERIOD     = 100e-9
EDGE       = 1e-9
SAMPLE     = 5e-9
LOAD       = 10e-15
TIME_STEP  = 0.1e-9
MAX_STEP   = 0.5e-9
STEP_LIMIT = 50000
BAND       = 0.10
SETTLE     = 500e-9
RAMPS      = {"fast": 100e-9, "slow": 2e-6}
SPLITS     = (0.1, 0.25, 0.5)
FINE       = 10
CHUNK      = 40         # vectors of a table run before it may end at a vector that forces the state

# Sequences given by hand, each vector with the outputs that it must give. The
# tables of the other runs come from the facts.
SEQUENCES = {
    # one pin low alone holds Y = 1 and blocks a set; A = B = 0 clears with one pin low
    "c2h_x1": {
        "reset": (
            ({"A": 1, "B": 1, "RN0": 1, "RN1": 1}, {"Y": 1}),
            ({"A": 1, "B": 1, "RN0": 0, "RN1": 1}, {"Y": 1}),
            ({"A": 1, "B": 1, "RN0": 0, "RN1": 0}, {"Y": 0}),
            ({"A": 1, "B": 1, "RN0": 1, "RN1": 0}, {"Y": 0}),
            ({"A": 1, "B": 1, "RN0": 1, "RN1": 1}, {"Y": 1}),
            ({"A": 1, "B": 1, "RN0": 1, "RN1": 0}, {"Y": 1}),
            ({"A": 0, "B": 1, "RN0": 1, "RN1": 0}, {"Y": 1}),
            ({"A": 0, "B": 0, "RN0": 1, "RN1": 0}, {"Y": 0}),
            ({"A": 0, "B": 1, "RN0": 1, "RN1": 0}, {"Y": 0}),
            ({"A": 1, "B": 1, "RN0": 1, "RN1": 0}, {"Y": 0}),
            ({"A": 1, "B": 1, "RN0": 1, "RN1": 1}, {"Y": 1}),
        ),
    },
    # review case R3: with E high the input passes a zero, the spacer and a one
    "rbit_x1": {
        "r3": (
            ({"E": 1, "R": 1, "S": 0, "RN0": 1, "RN1": 1}, {"Q": 0, "QB": 1, "I": 1}),
            ({"E": 1, "R": 0, "S": 0, "RN0": 1, "RN1": 1}, {"Q": 0, "QB": 1, "I": 1}),
            ({"E": 1, "R": 0, "S": 1, "RN0": 1, "RN1": 1}, {"Q": 1, "QB": 0, "I": 1}),
        ),
    },
}


@dataclass
class Probe:
    name: str
    node: str
    time: float
    label: str = ""
    expected: object = None
    judged: bool = False
    output: str = ""


@dataclass
class Run:
    name: str
    stop: float
    supply: list
    inputs: dict
    probes: list = field(default_factory=list)
    time_step: float = TIME_STEP
    max_step: float = MAX_STEP


@dataclass
class Step:
    cell: str
    corner: str
    run: str
    label: str
    output: str
    expected: object
    measured: float
    passed: bool


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def rail(value, vdd):
    """The rail (0 or 1) that a level lies within the band of, or None."""
    if abs(value) <= BAND * vdd:
        return 0
    if abs(value - vdd) <= BAND * vdd:
        return 1
    return None


def judge(measured, expected, vdd):
    level = rail(measured, vdd)
    if expected is None:
        return level is not None
    return level == expected


# ------------------------------------------------------------------------------
# Tables from the facts
# ------------------------------------------------------------------------------

def reset_pins(cell):
    return tuple(pin for pin in cell.inputs if re.fullmatch(r"RN\d*", pin))


def forces(cell, levels):
    return None not in facts.step(cell, levels, None).values()


def forced_outputs(cell, levels):
    return facts.output_levels(cell, levels, facts.step(cell, levels, None))


def label(cell, levels, state):
    text = "".join(str(levels[pin]) for pin in cell.inputs)
    return f"{text} from {''.join(str(state[name]) for name in cell.state_names)}"


def changes(cell, levels, state):
    """Each legal change of one input from a vector and state, as (pin, vector after, state after)."""
    for pin in cell.inputs:
        after = dict(levels, **{pin: 1 - levels[pin]})
        if facts.is_legal(cell, after):
            yield pin, after, facts.step(cell, after, state)


def node(levels, state):
    return tuple(levels.values()), tuple(state.values())


def tour(cell):
    """Legal vectors, one input changed at a time, that make every legal change from every reachable state.

    Each item is (vector, state before it, outputs after it). The tour starts at
    the first vector that forces the state and each time goes on by the first
    change not yet made, or else to the nearest state that has one left.
    """
    legal = [levels for levels in facts.vectors(cell.inputs) if facts.is_legal(cell, levels)]
    start = next(levels for levels in legal if forces(cell, levels))
    here = (start, facts.step(cell, start, None))
    items = [(start, here[1], facts.output_levels(cell, *here))]

    # every change from every state that the start reaches
    nodes, queue = {node(*here): here}, [here]
    while queue:
        for _, after, following in changes(cell, *queue.pop()):
            if node(after, following) not in nodes:
                nodes[node(after, following)] = (after, following)
                queue.append((after, following))
    left = {(key, pin) for key, found in nodes.items() for pin, _, _ in changes(cell, *found)}

    while left:
        route = [pin for pin, _, _ in changes(cell, *here) if (node(*here), pin) in left][:1]
        for pin in route or nearest(cell, here, {key for key, _ in left}):
            levels, state = here
            after = dict(levels, **{pin: 1 - levels[pin]})
            following = facts.step(cell, after, state)
            left.discard((node(levels, state), pin))
            items.append((after, state, facts.output_levels(cell, after, following)))
            here = (after, following)
    return items


def nearest(cell, here, wanted):
    """Pins that lead by the fewest changes to one of the wanted nodes."""
    before, queue = {node(*here): None}, [here]
    while queue:
        following = []
        for levels, state in queue:
            for pin, after, state_after in changes(cell, levels, state):
                key = node(after, state_after)
                if key in before:
                    continue
                before[key] = (node(levels, state), pin)
                if key in wanted:
                    route = []
                    while before[key]:
                        key, taken = before[key]
                        route.append(taken)
                    return route[::-1]
                following.append((after, state_after))
        queue = following
    raise ValueError(f"{cell.name}: input changes are left that no path reaches")


def chunks(cell, items):
    """The tour cut into runs at vectors that force the state, each at least CHUNK vectors long."""
    runs, current = [], []
    for item in items:
        if len(current) >= CHUNK and forces(cell, item[0]):
            current.append(item)
            runs.append(current)
            current = [item]
            continue
        current.append(item)
    if len(current) > 1 or not runs:
        runs.append(current)
    return runs


def table_vectors(cell, items):
    """(label, vector, outputs) of a stretch of the tour."""
    return [(label(cell, levels, state), levels, outputs) for levels, state, outputs in items]


def sequence_vectors(cell, vectors):
    """(label, vector, outputs) of a hand-written sequence."""
    return [(" ".join(f"{pin}={levels[pin]}" for pin in cell.inputs), levels, outputs)
            for levels, outputs in vectors]


def reset_vector(cell, levels):
    """levels with every reset pin low; that vector must force the state."""
    pins = reset_pins(cell)
    if not pins:
        raise ValueError(f"{cell.name}: no reset pin (RN or RN and a digit)")
    found = dict(levels, **{pin: 0 for pin in pins})
    if not facts.is_legal(cell, found) or not forces(cell, found):
        raise ValueError(f"{cell.name}: every reset pin low at {found} does not force the state")
    return found


def power_up_vectors(cell):
    """(run stem, vector, expected outputs) of the power-up runs: reset held, a forcing vector, a holding one."""
    pins = reset_pins(cell)
    legal = [levels for levels in facts.vectors(cell.inputs) if facts.is_legal(cell, levels)]
    released = [levels for levels in legal if all(levels[pin] for pin in pins)]
    forced = next(levels for levels in released if forces(cell, levels))
    if not cell.holding:
        raise ValueError(f"{cell.name}: the facts give no holding state to power up in")
    held = cell.holding[0].hold
    reset = reset_vector(cell, forced)
    return [
        ("powerup_reset", reset, forced_outputs(cell, reset)),
        ("powerup_forced", forced, forced_outputs(cell, forced)),
        ("powerup_held", held, None),
    ]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def nets(cell):
    return {**{pin: pin.lower() for pin in cell.pins}, **SUPPLY_NETS}


def vector_pwl(levels, vdd, start=0.0):
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            time = start + k * PERIOD
            points += [(time, levels[k - 1] * vdd), (time + EDGE, levels[k] * vdd)]
    return points


def vector_run(cell, name, vectors, vdd):
    """A run that applies one vector each PERIOD and reads every output before the next."""
    run = Run(name, len(vectors) * PERIOD, [(0.0, vdd)], {})
    for pin in cell.inputs:
        run.inputs[pin] = vector_pwl([levels[pin] for _, levels, _ in vectors], vdd)
    for k, (text, _, outputs) in enumerate(vectors):
        for pin in cell.outputs:
            run.probes.append(Probe(f"{pin.lower()}_{k}", pin.lower(), (k + 1) * PERIOD - SAMPLE, text,
                                    outputs[pin], True, pin))
    return run


def power_up_run(cell, name, levels, expected, ramp, divisor, vdd):
    """VDD ramps with the inputs that are high, the state is read, then every reset pin is pulsed low.

    expected gives the outputs after the ramp, None for either rail, or the name
    of another run whose landing they must repeat.
    """
    supply = [(0.0, 0.0), (ramp, vdd)]
    reset = reset_vector(cell, levels)
    after_reset = forced_outputs(cell, reset)
    released = facts.output_levels(cell, levels, facts.step(cell, reset, None))
    pulse = ramp + SETTLE
    run = Run(name, pulse + 2 * PERIOD, supply, {}, time_step=TIME_STEP / divisor, max_step=MAX_STEP / divisor)
    for pin in cell.inputs:
        points = supply if levels[pin] else [(0.0, 0.0)]
        if pin in reset_pins(cell) and levels[pin]:
            points = supply + [(pulse, vdd), (pulse + EDGE, 0.0), (pulse + PERIOD, 0.0), (pulse + PERIOD + EDGE, vdd)]
        run.inputs[pin] = points

    text = " ".join(f"{pin}={levels[pin]}" for pin in cell.inputs) + f", {ramp * 1e9:g} ns ramp"
    if divisor != 1:
        text += f", step / {divisor}"
    for pin in cell.outputs:
        landing = expected if expected is None or isinstance(expected, str) else expected[pin]
        run.probes += [
            Probe(f"{pin.lower()}_end", pin.lower(), pulse - SAMPLE, text, landing, True, pin),
            Probe(f"{pin.lower()}_reset", pin.lower(), pulse + PERIOD - SAMPLE, "every reset pin low",
                  after_reset[pin], True, pin),
            Probe(f"{pin.lower()}_released", pin.lower(), run.stop - SAMPLE, "reset released",
                  released[pin], True, pin),
        ]
    for node in cell.storage:
        run.probes.append(Probe(f"{node}_end", f"xdut.{node}", pulse - SAMPLE))

    # levels part way up the ramp show whether the state is taken early and by a margin
    for fraction in SPLITS:
        tag = f"{round(fraction * 100)}"
        for node in cell.outputs + cell.storage:
            path = node.lower() if node in cell.outputs else f"xdut.{node}"
            run.probes.append(Probe(f"{node.lower()}_at{tag}", path, fraction * ramp))
    return run


def runs(cell, corner):
    vdd = corner.vdd
    made = [vector_run(cell, f"table_{k}", table_vectors(cell, items), vdd)
            for k, items in enumerate(chunks(cell, tour(cell)), 1)]
    for name, vectors in SEQUENCES.get(cell.name, {}).items():
        made.append(vector_run(cell, name, sequence_vectors(cell, vectors), vdd))
    for stem, levels, expected in power_up_vectors(cell):
        if expected is not None:
            made.append(power_up_run(cell, stem, levels, expected, RAMPS["fast"], 1, vdd))
            continue
        made.append(power_up_run(cell, f"{stem}_fast", levels, None, RAMPS["fast"], 1, vdd))
        made.append(power_up_run(cell, f"{stem}_slow", levels, None, RAMPS["slow"], 1, vdd))
        made.append(power_up_run(cell, f"{stem}_fine", levels, f"{stem}_fast", RAMPS["fast"], FINE, vdd))
    return made


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def subcircuit(cdl_path, cell):
    """The cell's subcircuit with every M instance written as an X instance."""
    try:
        body = read_subcircuit(cdl_path, cell)
    except ValueError as error:
        raise SimulationError(str(error)) from None

    # the kit devices are subcircuits in ngspice, not primitives
    return "\n".join("X" + line if line[:1] in ("m", "M") else line for line in body)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def deck(cell, corner, run, cdl_path, pdk_root):
    ports, _ = read_ports(cdl_path, cell.name)
    known = nets(cell)
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise SimulationError(f"{cell.name}: ports {unknown} have no bench net")

    lines = [
        f"* {cell.name} {corner.name} {run.name}",
        f".lib \"{Path(pdk_root) / MODELS}\" {corner.section}",
        f".temp {corner.temperature:g}",
        "",
        subcircuit(cdl_path, cell.name),
        "",
        f"XDUT {' '.join(known[port] for port in ports)} {cell.name}",
        f"VVDD vdd 0 {pwl(run.supply)}",
    ]
    lines += [f"V{pin} {known[pin]} 0 {pwl(points)}" for pin, points in run.inputs.items()]
    lines += [f"CLOAD{pin} {known[pin]} 0 {LOAD:.6g}" for pin in cell.outputs]
    lines += ["", ".control", f"stop after {STEP_LIMIT}"]
    lines.append(f"tran {run.time_step:.6g} {run.stop:.6g} 0 {run.max_step:.6g}")
    lines += [f"meas tran {probe.name} find v({probe.node}) at={probe.time:.6g}" for probe in run.probes]
    lines += ["let steps = length(time)", "let tend = time[steps - 1]", "print steps tend", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def parse(text, names):
    """Values printed as name = value, for exactly the names asked for."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{match.group(1)}: value {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{match.group(1)}: value {match.group(2)!r} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def check_finished(values, run):
    # ngspice pauses at the step limit and still runs the rest of the script
    if values["tend"] < run.stop * (1 - 1e-6):
        raise SimulationError(
            f"{run.name}: stopped at {values['tend']:.4g} s of {run.stop:.4g} s after {values['steps']:.0f} steps")


def storage_cells():
    """Every cell of the library that stores, by name."""
    return {name: cell for name, cell in facts.every().items() if cell.sequential}


def simulate(cell, corner, run, out=ROOT / "build" / "cstate", cdl_path=None):
    pdk_root = spice.kit_root()
    cell = facts.load(cell) if isinstance(cell, str) else cell
    cdl_path = cdl_path or cell.cdl
    name = f"{cell.name}_{corner.name}_{run.name}"
    output = spice.run(Path(out) / name, deck(cell, corner, run, cdl_path, pdk_root), f"{name}.sp")
    check_finished(parse(output, ["steps", "tend"]), run)
    return parse(output, [probe.name for probe in run.probes])


def run_one(arguments):
    cell_name, corner_name, run, out = arguments
    return simulate(cell_name, CORNERS[corner_name], run, out)


def steps(cell, corner, run, values, landings):
    """Judged steps of one run. An expected run name stands for the rail that run landed on."""
    judged = []
    for probe in run.probes:
        if not probe.judged:
            continue
        measured = values[probe.name]
        expected = probe.expected
        if isinstance(expected, str):
            expected = landings.get((expected, probe.output))
            if expected is None:
                judged.append(Step(cell.name, corner.name, run.name, probe.label, probe.output, "none", measured,
                                   False))
                continue
        judged.append(Step(cell.name, corner.name, run.name, probe.label, probe.output, expected, measured,
                           judge(measured, expected, corner.vdd)))
    return judged


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def expected_text(expected):
    return "0 or 1" if expected is None else str(expected)


def step_line(step):
    verdict = "pass" if step.passed else "FAIL"
    return (f"{step.cell:<7} {step.corner:<3} {step.run:<19} {step.label:<40} {step.output:<3}"
            f"expect {expected_text(step.expected):<6} {step.measured:8.5f} V  {verdict}")


def node_line(cell, corner, run, values):
    names = cell.outputs + cell.storage
    parts = []
    for suffix in [f"at{round(f * 100)}" for f in SPLITS] + ["end"]:
        levels = " ".join(f"{name}={values[f'{name.lower() if name in cell.outputs else name}_{suffix}']:.4f}"
                          for name in names)
        parts.append(f"{suffix}: {levels}")
    return f"{cell.name:<7} {corner.name:<3} {run.name:<19} " + " | ".join(parts)


def main(argv=None):
    parser = command.Parser(prog="vorsa cstate")
    parser.add_argument("--cell", choices=sorted(storage_cells()), action="append")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cstate")
    parser.add_argument("--jobs", type=command.jobs,
                        help="ngspice runs at once, at least 1 (default: VORSA_JOBS, else one a core)")
    args = parser.parse_args(argv)
    try:
        processes = command.pool_size(args.jobs)
    except ValueError as error:
        parser.error(str(error))
    spice.kit_root()

    planned = []
    for name in args.cell or sorted(storage_cells()):
        cell = facts.load(name)
        for corner in [CORNERS[corner] for corner in args.corner or ("tt", "ss")]:
            planned += [(cell, corner, run) for run in runs(cell, corner)]
    progress = command.Progress("cstate", len(planned), args.out)
    results = command.run_pool(run_one, [(cell.name, corner.name, run, args.out) for cell, corner, run in planned],
                               processes, progress)

    judged, landings, shown = [], {}, set()
    for (cell, corner, run), values in zip(planned, results):
        if (cell.name, corner.name) not in shown:
            shown.add((cell.name, corner.name))
            print(f"{cell.name:<7} {corner.name:<3} inputs {' '.join(cell.inputs)}, state {' '.join(cell.state_names)}")
        landed = landings.setdefault((cell.name, corner.name), {})
        for pin in cell.outputs:
            if f"{pin.lower()}_end" in values:
                landed[(run.name, pin)] = rail(values[f"{pin.lower()}_end"], corner.vdd)
        for step in steps(cell, corner, run, values, landed):
            print(step_line(step))
            judged.append(step)
        if any(probe.name.endswith("_at10") for probe in run.probes):
            print(node_line(cell, corner, run, values))

    failed = [step for step in judged if not step.passed]
    print(f"cstate: {len(judged) - len(failed)} of {len(judged)} steps pass, {len(failed)} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
