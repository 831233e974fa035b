# ==============================================================================
# between.py  Liberty against ngspice between its grid points
# ==============================================================================

import argparse
import hashlib
import os
import re
import sys
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal, InvalidOperation
from pathlib import Path

from vorsa import compare, lib, verilog
from vorsa.spice import SimulationError
from vorsa.verilog import LibertyError

ROOT = lib.ROOT
BUILT = lib.BUILT
COMMITTED = Path("doc")
GENERATOR = "vorsa lib (vorsa/between.py)"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# Load midpoints are taken at the slowest input and slew midpoints at the
# lightest load, where the tables bend most. The point of doc/compare.md is
# added for every arc.
SLEW_INDEX = 6
LOAD_INDEX = 0
EXTRA      = ((compare.SLEW_NS, compare.LOAD_PF),)   # (ns, pF)

SHARE      = Decimal("0.05")
FLOOR_PS   = Decimal("2")
PLACES     = Decimal("0.001")                       # ps, as the report prints them
SHARE_STEP = Decimal("0.000001")

TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew"))

COLUMNS = ("Corner", "Cell", "Pin", "Output", "Timing type", "When", "Table", "Slew (ns)", "Load (pF)",
           "Liberty (ps)", "ngspice (ps)", "Error (ps)", "Allowance (ps)", "Share", "Within")
SUMMARY = ("Cell", "Points", "Misses", "Worst share", "Netlist")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Points and judgement
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    slew: float     # ns
    load: float     # pF


def midpoint(index, k):
    return float(f"{(index[k] + index[k + 1]) / 2:.6g}")


def points(slews, loads, slew_indices=(SLEW_INDEX,), load_indices=(LOAD_INDEX,), extra=EXTRA):
    """Load midpoints at each slew index, slew midpoints at each load index, then the extra points."""
    found = [Point(slews[i], midpoint(loads, k)) for i in slew_indices for k in range(len(loads) - 1)]
    found += [Point(midpoint(slews, i), loads[k]) for k in load_indices for i in range(len(slews) - 1)]
    found += [Point(slew, load) for slew, load in extra]
    unique = []
    for point in found:
        if point not in unique:
            unique.append(point)
    return unique


def picoseconds(value_ns):
    return Decimal(repr(value_ns * 1000)).quantize(PLACES)


def judge(liberty_ps, ngspice_ps):
    """Error, allowance and share of one point; within when the share is at most 1."""
    error = liberty_ps - ngspice_ps
    allowance = max(SHARE * abs(ngspice_ps), FLOOR_PS)
    return error, allowance, abs(error) / allowance


def share_text(share):
    # rounded up, so that a share just past 1 never prints as 1
    return str(share.quantize(SHARE_STEP, rounding=ROUND_CEILING))


@dataclass(frozen=True)
class Row:
    corner: str
    cell: str
    pin: str
    output: str
    kind: str
    when: str
    table: str
    slew: float
    load: float
    liberty: Decimal    # ps
    ngspice: Decimal    # ps

    @property
    def judged(self):
        return judge(self.liberty, self.ngspice)

    @property
    def share(self):
        return self.judged[2]

    @property
    def within(self):
        return self.share <= 1

    def fields(self):
        error, allowance, share = self.judged
        return [self.corner, self.cell, self.pin, self.output, self.kind, self.when or "-", self.table,
                lib.number(self.slew),
                lib.number(self.load), f"{self.liberty}", f"{self.ngspice}", f"{error}", f"{allowance.normalize():f}",
                share_text(share), "yes" if self.within else "no"]

    def label(self):
        when = f" when {self.when}" if self.when else ""
        return (f"{self.corner} {self.cell} {self.pin} to {self.output} {self.kind}{when} {self.table} at "
                f"{lib.number(self.slew)} ns, {lib.number(self.load)} pF")


def worst(rows):
    """The row with the greatest share; the first of equals."""
    if not rows:
        raise ReportError("no point to judge")
    found = rows[0]
    for row in rows[1:]:
        if row.share > found.share:
            found = row
    return found


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def timing_group(library, cell_name, arc):
    """The timing group of an arc, by output, related pin, timing type and condition."""
    cell = compare.cell_of(library, cell_name)
    pins = [pin for pin in cell.each("pin") if pin.name == arc.output]
    if not pins:
        raise LibertyError(f"{cell_name} has no pin {arc.output}")
    found = [timing for timing in pins[0].each("timing")
             if timing.attributes.get("related_pin") == arc.pin
             and timing.attributes.get("timing_type", "combinational") == arc.kind
             and timing.attributes.get("when", "") == arc.when]
    if len(found) != 1:
        raise LibertyError(f"{cell_name}: {len(found)} timing groups for {arc.pin} to {arc.output} {arc.kind} "
                           f"when '{arc.when}', not one")
    return found[0]


def table_value(timing, table, point, where):
    groups = timing.each(table)
    if len(groups) != 1:
        raise LibertyError(f"{where}: {len(groups)} {table} tables, not one")
    return compare.interpolate(groups[0], point.slew, point.load)


def arc_table_keys(arc):
    return [(table, sense, quantity) for table, sense, quantity in TABLES if getattr(arc, sense)]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def netlist_digest(text, cell_name):
    """Digest of a cell's subcircuit, without comments, blank lines and spacing."""
    lines = [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell_name.lower()]]
    if len(starts) != 1:
        raise ReportError(f"{len(starts)} subcircuits {cell_name} in the netlist, not one")
    ends = [k for k in range(starts[0], len(lines)) if lines[k].lower().split()[0] == ".ends"]
    if not ends:
        raise ReportError(f"subcircuit {cell_name} has no .ends")
    block = "\n".join(lines[starts[0]:ends[0] + 1])
    return hashlib.sha256(block.encode()).hexdigest()[:16]


def netlist_cells(text):
    """Library cells whose subcircuit a netlist holds."""
    names = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")
             and len(line.split()) > 1}
    return [name for name in lib.CELLS if name.lower() in names]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def used_cases(cell):
    names = []
    for arc in cell.arcs:
        for name in arc.rise + arc.fall:
            if name not in names:
                names.append(name)
    return names


def jobs(root, corner, folder, cells, plan):
    """One timed run a case and point, as the tables have one a case, load and slew."""
    found = []
    for data in cells:
        cell = lib.CELLS[data.name]
        if not cell.outputs:
            continue
        netlist = str(root / lib.EXTRACTED / f"{cell.name}.spice")
        for case in used_cases(cell):
            for n, point in enumerate(plan[cell.name]):
                job = lib.Job(f"between_{cell.name}_{case}_p{n}", "timing", cell.name, corner.name, netlist, case,
                              (point.slew,), point.load, data.drive.settle(point.load),
                              data.drive.max_step(point.load))
                found.append((job, str(folder / job.name)))
    return found


def simulated(found, outputs):
    """Figures of each measured step, by (cell, case, slew, load) and (step, output)."""
    values = {}
    for (job, _), results in zip(found, outputs):
        for (i, step, output), figures in results.items():
            values.setdefault((job.cell, job.case, job.slews[i], job.load), {})[(step, output)] = figures
    return values


def ngspice_value(cell, arc, sense, quantity, point, values):
    """The slowest over the arc's cases, as its table is."""
    found = []
    for name in getattr(arc, sense):
        step = lib.measured_step(cell, lib.case_named(cell, name), arc.pin, sense, arc.output)
        key = (cell.name, name, point.slew, point.load)
        if key not in values or (step, arc.output) not in values[key]:
            raise SimulationError(f"{cell.name} case {name}: no {arc.output} {quantity} at {point.slew:g} ns, "
                                  f"{point.load:g} pF")
        found.append(values[key][(step, arc.output)][quantity])
    return max(found)


def rows(corner_name, library, plan, values):
    found = []
    for name, cell_points in plan.items():
        cell = lib.CELLS[name]
        for arc in cell.arcs:
            timing = timing_group(library, name, arc)
            where = f"{name} {arc.pin} to {arc.output} {arc.kind}"
            for table, sense, quantity in arc_table_keys(arc):
                for point in cell_points:
                    liberty = table_value(timing, table, point, where)
                    ngspice = ngspice_value(cell, arc, sense, quantity, point, values)
                    found.append(Row(corner_name, name, arc.pin, arc.output, arc.kind, arc.when, table, point.slew,
                                     point.load, picoseconds(liberty), picoseconds(ngspice)))
    return found


def check(corner_name, cells, liberty_path, processes, root=ROOT, update=False):
    """Simulate the points between grid points of every arc and write the report."""
    corner = lib.CORNERS[corner_name]
    target = root / report_path(corner_name)
    if target.exists():
        target.unlink()

    plan = {data.name: points(lib.SLEWS, data.loads) for data in cells if lib.CELLS[data.name].outputs}
    found = jobs(root, corner, root / lib.RUNS / corner_name, cells, plan)
    values = simulated(found, lib.run_all(found, processes or os.cpu_count() or 1))
    library = verilog.parse(Path(liberty_path).read_text())
    table = rows(corner_name, library, plan, values)
    digests = {name: netlist_digest((root / lib.EXTRACTED / f"{name}.spice").read_text(), name) for name in plan}

    text = report(corner_name, Path(liberty_path).relative_to(root), table, digests)
    written = []
    for path in [target] + ([root / COMMITTED / target.name] if update else []):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written, len(found)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report_path(corner_name):
    return BUILT / f"between_{corner_name}.md"


def markdown_row(cells):
    return "| " + " | ".join(cells) + " |"


def report(corner_name, liberty_name, table, digests):
    header = (f"<!-- Generated by {GENERATOR} from {liberty_name} and ngspice on the netlists of signoff "
              f"extract; do not edit. -->")
    names = list(dict.fromkeys(row.cell for row in table))
    summary = [markdown_row(SUMMARY), "|" + "---|" * len(SUMMARY)]
    for name in names:
        own = [row for row in table if row.cell == name]
        summary.append(markdown_row((name, str(len(own)), str(sum(not row.within for row in own)),
                                     share_text(worst(own).share), digests[name])))
    listing = [markdown_row(COLUMNS), "|" + "---|" * len(COLUMNS)]
    listing += [markdown_row(row.fields()) for row in table]
    misses = sum(not row.within for row in table)
    return "\n\n".join([
        header,
        f"# Liberty Between Grid Points at {corner_name}",
        f"Every delay and transition table of {liberty_name} is read by bilinear interpolation at points between "
        "its grid points and set beside ngspice on the same extracted netlist, with the same driver, thresholds "
        "and run set-up as the tables. The load midpoints are taken at the slowest input (slew index "
        f"{SLEW_INDEX}) and the slew midpoints at the lightest load (load index {LOAD_INDEX}), where the tables "
        f"bend most, and the point of doc/compare.md ({compare.SLEW_NS:g} ns, {compare.LOAD_PF:g} pF) is added. "
        "Where an arc's table is the slowest of several cases, ngspice gives the slowest of their runs at the "
        "point.",
        "The error is the Liberty value less the ngspice value. The allowance is the greater of "
        f"{float(SHARE) * 100:g} % of the ngspice value and {FLOOR_PS:g} ps, and the share is the size of the "
        "error over the allowance. A point is within the limit when its share is at most 1, and the bench "
        "lib_between of signoff/vorsa.toml prints the worst share of both corners as worst_share.",
        "## 1. Summary",
        f"Points: {len(table)}. Misses: {misses}. Worst share: {share_text(worst(table).share)}.",
        "The following table gives the points of each cell and the digest of the extracted subcircuit that was "
        "simulated, without its comments, against which the bench holds the netlist of signoff extract.",
        "\n".join(summary),
        "## 2. Points",
        "The following table lists every point.",
        "\n".join(listing),
        "",
    ])


# ------------------------------------------------------------------------------
# Reading a report
# ------------------------------------------------------------------------------

def decimal(text, where):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not value.is_finite():
        raise ReportError(f"{where}: {text!r} is not a number")
    return value


def table_lines(lines, heading, path):
    """The rows below a table heading, up to the first blank line."""
    text = markdown_row(heading)
    if text not in lines:
        raise ReportError(f"{path}: no table headed {text}")
    start = lines.index(text) + 2
    found = []
    for number, line in enumerate(lines[start:], start + 1):
        if not line.strip():
            break
        cells = [cell.strip() for cell in line.strip().removeprefix("|").removesuffix("|").split("|")]
        if not line.startswith("| ") or not line.endswith(" |") or len(cells) != len(heading):
            raise ReportError(f"{path}:{number}: not a row of {len(heading)} columns")
        found.append((f"{path}:{number}", cells))
    return found


def read_report(path, corner_name):
    """Liberty name, rows and netlist digests of a report, each row checked against its own figures."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith(f"<!-- Generated by {GENERATOR} from "):
        raise ReportError(f"{path}: no generated header")
    match = re.search(r"^Points: (\d+)\. Misses: (\d+)\. Worst share: (\S+)\.$", text, re.M)
    if not match:
        raise ReportError(f"{path}: no summary line")
    liberty_name = lines[0].removeprefix(f"<!-- Generated by {GENERATOR} from ").split(" and ngspice ")[0]

    digests = {}
    for where, cells in table_lines(lines, SUMMARY, path):
        if not re.fullmatch(r"[0-9a-f]{16}", cells[4]):
            raise ReportError(f"{where}: netlist digest {cells[4]!r} is not 16 hex digits")
        digests[cells[0]] = cells[4]

    found = []
    for where, cells in table_lines(lines, COLUMNS, path):
        corner, cell, pin, output, kind, when, table, slew, load, liberty, ngspice = cells[:11]
        if corner != corner_name:
            raise ReportError(f"{where}: corner {corner}, not {corner_name}")
        if table not in [name for name, _, _ in TABLES]:
            raise ReportError(f"{where}: unknown table {table!r}")
        row = Row(corner, cell, pin, output, kind, "" if when == "-" else when, table, float(decimal(slew, where)),
                  float(decimal(load, where)), decimal(liberty, where), decimal(ngspice, where))
        if row.fields() != cells:
            raise ReportError(f"{where}: error, allowance, share or verdict do not follow from the values")
        found.append(row)
    if not found:
        raise ReportError(f"{path}: no points")
    if int(match.group(1)) != len(found) or int(match.group(2)) != sum(not row.within for row in found):
        raise ReportError(f"{path}: summary line does not match the {len(found)} points listed")
    if set(digests) != {row.cell for row in found}:
        raise ReportError(f"{path}: the summary and the points name different cells")
    return liberty_name, found, digests


def verify_liberty(root, liberty_name, found):
    """Every Liberty value of a report read again from the Liberty it names."""
    path = root / liberty_name
    try:
        library = verilog.parse(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    for row in found:
        if row.cell not in lib.CELLS:
            raise ReportError(f"{row.label()}: no cell {row.cell} in the library")
        arc = lib.Arc(row.pin, "", row.kind, row.when, output=row.output)
        timing = timing_group(library, row.cell, arc)
        value = picoseconds(table_value(timing, row.table, Point(row.slew, row.load), row.cell))
        if value != row.liberty:
            raise ReportError(f"{row.label()}: the report gives {row.liberty} ps and {liberty_name} "
                              f"{value} ps, so the report is stale")


def verify_netlist(netlist_path, corner_name, digests):
    """The netlist that signoff extracted now against the one the report simulated."""
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise ReportError(f"{netlist_path}: {error.strerror}") from None
    names = netlist_cells(text)
    if not names:
        raise ReportError(f"{netlist_path}: no subcircuit of a library cell")
    for name in names:
        if name not in digests:
            raise ReportError(f"{corner_name} report: no points of {name}, whose netlist signoff gives")
        if netlist_digest(text, name) != digests[name]:
            raise ReportError(f"{corner_name} report: {name} was simulated on another netlist than {netlist_path}, "
                              "so the report is stale")
    return names


def bench(corner_names, netlist_path, root=None):
    """Figures of the reports just built, for signoff."""
    root = root or ROOT
    every = []
    for name in corner_names:
        liberty_name, found, digests = read_report(root / report_path(name), name)
        verify_liberty(root, liberty_name, found)
        verify_netlist(netlist_path, name, digests)
        misses = [row for row in found if not row.within]
        print(f"between {name}: {len(found)} points, {len(misses)} misses, from {liberty_name}")
        for row in misses:
            print(f"  miss {row.label()}: Liberty {row.liberty} ps, ngspice {row.ngspice} ps, "
                  f"share {share_text(row.share)}")
        every += found
    top = worst(every)
    print(f"worst: {top.label()}")
    print(f"worst_share = {share_text(top.share)}")
    print(f"misses = {sum(not row.within for row in every)}")
    print(f"points = {len(every)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vorsa.between",
                                     description="print the figures of the between-point reports in build/lib")
    parser.add_argument("--corner", choices=sorted(lib.CORNERS), action="append", required=True)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist to hold the reports against (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise ReportError("needs --netlist or $SIGNOFF_NETLIST")
        bench(args.corner, args.netlist)
    except (ReportError, LibertyError) as error:
        print(f"between: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
