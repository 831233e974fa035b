# ==============================================================================
# cstate.py  C-element state table, reset and power-up in ngspice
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

NETS = {"A": "a", "B": "b", "RN": "rn", "Y": "y", "VDD": "vdd", "VSS": "0"}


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

# (label, A, B, RN, expected Y)
TABLE = (
    ("00",        0, 0, 1, 0),
    ("01 from 0", 0, 1, 1, 0),
    ("00",        0, 0, 1, 0),
    ("10 from 0", 1, 0, 1, 0),
    ("11",        1, 1, 1, 1),
    ("01 from 1", 0, 1, 1, 1),
    ("11",        1, 1, 1, 1),
    ("10 from 1", 1, 0, 1, 1),
    ("00",        0, 0, 1, 0),
)

# The inputs leave 11 for 10 before RN is released, because releasing RN
# with A = B = 1 would set Y again.
RESET = (
    ("00",             0, 0, 1, 0),
    ("11",             1, 1, 1, 1),
    ("11, RN low",     1, 1, 0, 0),
    ("10, RN low",     1, 0, 0, 0),
    ("10, RN high",    1, 0, 1, 0),
    ("01, RN high",    0, 1, 1, 0),
)

# (run, A, B, RN held, ramp, step divisor, expected Y)
# None accepts either rail, and a run name asks for the rail that run landed on.
# The fine run repeats the fast ramp with a tenth of the time step, so a
# landing set by integration error would show as a different rail.
POWER_UP = (
    ("powerup_00",        0, 0, 1, "fast", 1,    0),
    ("powerup_00_reset",  0, 0, 0, "fast", 1,    0),
    ("powerup_10_fast",   1, 0, 1, "fast", 1,    None),
    ("powerup_10_slow",   1, 0, 1, "slow", 1,    None),
    ("powerup_10_fine",   1, 0, 1, "fast", FINE, "powerup_10_fast"),
)



@dataclass
class Probe:
    name: str
    node: str
    time: float
    label: str = ""
    expected: object = None
    judged: bool = False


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
# Stimulus
# ------------------------------------------------------------------------------

def vector_pwl(levels, vdd):
    points = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = k * PERIOD
            points += [(start, levels[k - 1] * vdd), (start + EDGE, levels[k] * vdd)]
    return points


def vector_run(name, vectors, vdd):
    run = Run(name, len(vectors) * PERIOD, [(0.0, vdd)], {})
    for column, pin in enumerate(("A", "B", "RN"), start=1):
        run.inputs[pin] = vector_pwl([vector[column] for vector in vectors], vdd)
    for k, (label, *_, expected) in enumerate(vectors):
        run.probes.append(Probe(f"y_{k}", "y", (k + 1) * PERIOD - SAMPLE, label, expected, True))
    return run


def power_up_run(name, a, b, rn, ramp, divisor, expected, vdd, storage):
    supply = [(0.0, 0.0), (ramp, vdd)]
    inputs = {pin: supply if level else [(0.0, 0.0)] for pin, level in (("A", a), ("B", b), ("RN", rn))}
    run = Run(name, ramp + SETTLE, supply, inputs, time_step=TIME_STEP / divisor, max_step=MAX_STEP / divisor)
    label = f"A={a} B={b} RN={rn}, {ramp * 1e9:g} ns ramp"
    if divisor != 1:
        label += f", step / {divisor}"
    run.probes.append(Probe("y_end", "y", run.stop - SAMPLE, label, expected, True))
    for node in storage:
        run.probes.append(Probe(f"{node}_end", f"xdut.{node}", run.stop - SAMPLE))

    # levels part way up the ramp show whether the state is taken early and by a margin
    for fraction in SPLITS:
        tag = f"{round(fraction * 100)}"
        for node in ("y",) + storage:
            path = node if node == "y" else f"xdut.{node}"
            run.probes.append(Probe(f"{node}_at{tag}", path, fraction * ramp))
    return run


def runs(cell, corner):
    vdd = corner.vdd
    made = [vector_run("table", TABLE, vdd), vector_run("reset", RESET, vdd)]
    for name, a, b, rn, ramp, divisor, expected in POWER_UP:
        made.append(power_up_run(name, a, b, rn, RAMPS[ramp], divisor, expected, vdd, storage(cell)))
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
    ports, _ = read_ports(cdl_path, cell)
    unknown = [port for port in ports if port not in NETS]
    if unknown:
        raise SimulationError(f"{cell}: ports {unknown} have no bench net")
    nodes = " ".join(NETS[port] for port in ports)

    lines = [
        f"* {cell} {corner.name} {run.name}",
        f".lib \"{Path(pdk_root) / MODELS}\" {corner.section}",
        f".temp {corner.temperature:g}",
        "",
        subcircuit(cdl_path, cell),
        "",
        f"XDUT {nodes} {cell}",
        f"VVDD vdd 0 {pwl(run.supply)}",
    ]
    lines += [f"V{pin} {NETS[pin]} 0 {pwl(points)}" for pin, points in run.inputs.items()]
    lines += [f"CLOAD y 0 {LOAD:.6g}", "", ".control", f"stop after {STEP_LIMIT}"]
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


def c_elements():
    """Every C-element of the library, by name."""
    return {name: cell for name, cell in facts.every().items() if cell.sequential}


def storage(cell):
    return facts.load(cell).storage


def simulate(cell, corner, run, out=ROOT / "build" / "cstate", cdl_path=None):
    pdk_root = spice.kit_root()
    cdl_path = cdl_path or facts.load(cell).cdl
    folder = Path(out) / f"{cell}_{corner.name}_{run.name}"
    output = spice.run(folder, deck(cell, corner, run, cdl_path, pdk_root), f"{cell}_{corner.name}_{run.name}.sp")
    check_finished(parse(output, ["steps", "tend"]), run)
    return parse(output, [probe.name for probe in run.probes])


def steps(cell, corner, run, values, landings):
    """Judged steps of one run. An expected run name stands for the rail that run landed on."""
    judged = []
    for probe in run.probes:
        if not probe.judged:
            continue
        measured = values[probe.name]
        expected = probe.expected
        if isinstance(expected, str):
            expected = landings.get(expected)
            if expected is None:
                judged.append(Step(cell, corner.name, run.name, probe.label, "none", measured, False))
                continue
        judged.append(Step(cell, corner.name, run.name, probe.label, expected, measured,
                           judge(measured, expected, corner.vdd)))
    return judged


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def expected_text(expected):
    return "0 or 1" if expected is None else str(expected)


def step_line(step):
    verdict = "pass" if step.passed else "FAIL"
    return (f"{step.cell:<7} {step.corner:<3} {step.run:<17} {step.label:<40} "
            f"expect {expected_text(step.expected):<6} Y = {step.measured:8.5f} V  {verdict}")


def node_line(cell, corner, run, values):
    names = ("y",) + storage(cell)
    parts = []
    for suffix in [f"at{round(f * 100)}" for f in SPLITS] + ["end"]:
        levels = " ".join(f"{name}={values[f'{name}_{suffix}']:.4f}" for name in names)
        parts.append(f"{suffix}: {levels}")
    return f"{cell:<7} {corner.name:<3} {run.name:<17} " + " | ".join(parts)


def main(argv=None):
    parser = command.Parser(prog="vorsa cstate")
    parser.add_argument("--cell", choices=sorted(c_elements()), action="append")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "cstate")
    args = parser.parse_args(argv)

    judged = []
    for cell in args.cell or sorted(c_elements()):
        for corner in [CORNERS[name] for name in args.corner or ("tt", "ss")]:
            landings = {}
            for run in runs(cell, corner):
                values = simulate(cell, corner, run, args.out)
                for step in steps(cell, corner, run, values, landings):
                    print(step_line(step))
                    judged.append(step)
                if "y_end" in values:
                    landings[run.name] = rail(values["y_end"], corner.vdd)
                    print(node_line(cell, corner, run, values))

    failed = [step for step in judged if not step.passed]
    print(f"cstate: {len(judged) - len(failed)} of {len(judged)} steps pass, {len(failed)} fail")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
