# ==============================================================================
# pair.py  Double strikes on pairs of storage nodes
# ==============================================================================

import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from vorsa import command, facts, rules, spice, strike
from vorsa.cstate import CORNERS, rail
from vorsa.rules import EITHER, RuleError
from vorsa.spice import SimulationError
from vorsa.strike import StrikeError

ROOT  = strike.ROOT
RUNS  = Path("build") / "pair"
RULES = ROOT / "rules" / "sg13g2_hv.toml"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# share of the full strike that the second node collects
SHARE_LEAST = 1e-3                    # 0.2 fC of 200 fC
SHARE_STEPS = 6                       # bisections of ln r

# Charge sharing is taken to fall as exp(-d / lambda). No figure for SG13G2 is at hand, so
# the default is a round 1 um, and the report gives ln(1/r) as well, so that the critical
# distance scales to any other lambda.
LAMBDA_UM   = 1.0


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

def pairs_of(cell, asked="all"):
    """Every pair of storage nodes in facts order, or the pairs named as a,b;c,d."""
    if len(cell.storage) < 2:
        raise StrikeError(f"{cell.name} has fewer than two storage nodes")
    every = list(itertools.combinations(cell.storage, 2))
    if asked == "all":
        return every
    chosen = []
    for text in asked.split(";"):
        names = tuple(name for name in text.split(",") if name)
        if len(names) != 2 or names[0] == names[1]:
            raise StrikeError(f"{text!r} is not two storage nodes a,b")
        found = next((pair for pair in every if set(pair) == set(names)), None)
        if found is None:
            raise StrikeError(f"{cell.name}: {text!r} is not a pair of the storage nodes {' '.join(cell.storage)}")
        if any(set(names) == set(earlier) for earlier in chosen):
            raise StrikeError(f"{cell.name}: pair {text!r} is named twice")
        chosen.append(names)
    return chosen


def states_of(cell, asked="all"):
    if asked == "all":
        return list(cell.states)
    names = [name for name in asked.split(",") if name]
    known = {state.name: state for state in cell.states}
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise StrikeError(f"{cell.name}: unknown holding states {', '.join(unknown)} (known: {', '.join(known)})")
    return [known[name] for name in names]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class DoublePoint:
    cell: str
    corner: str
    state: str
    nodes: tuple                      # (first, second)
    junctions: tuple                  # (n or p, n or p)
    charges: tuple                    # C on each node
    survived: bool
    settled: bool
    read_at: float
    changed: tuple = ()
    search: str = "grid"

    @property
    def result(self):
        if not self.settled:
            return "unsettled"
        return "holds" if self.survived else "upset"


def double_job(arguments):
    """One transient for each charge pair of runs, both nodes struck at STRIKE_AT."""
    setup, reference, strikes, charges, folder = arguments
    cell = setup.cell
    probes = [strike.probe(cell, name) for name in strike.observed(cell)]
    runs = [(f"q{i}.txt", tuple(pair)) for i, pair in enumerate(charges)]
    title = (f"{cell.name} {setup.corner} {reference.state.name} "
             + " ".join(f"{node} {kind}" for node, kind in strikes))
    spice.run(folder, strike.deck(setup, reference.state, title, runs, probes, setup.stop, *strikes))

    points = []
    for name, pair in runs:
        time, traces = strike.read_traces(Path(folder) / name, probes, setup.stop)
        watched = {}
        for node in strike.observed(cell):
            trace = traces[strike.probe(cell, node)]
            if rail(strike.level_at(time, trace, strike.STRIKE_AT), setup.vdd) != reference.before[node]:
                raise SimulationError(f"{folder}/{name}: {node} differs from the reference before the strike")
            watched[node] = trace
        outcome = strike.judge(time, watched, reference.before, cell.outputs, setup.vdd, strike.STRIKE_AT,
                               setup.tau_fall)
        points.append(DoublePoint(cell.name, setup.corner, reference.state.name,
                                  tuple(node for node, _ in strikes), tuple(kind for _, kind in strikes), pair,
                                  outcome.survived, outcome.settled, outcome.read_at, outcome.changed))
    return points


def equal_bisect_job(arguments):
    """Bisection of the equal charge on both nodes, one transient a step: bracket and points."""
    setup, reference, strikes, low, high, folder = arguments
    steps = iter(range(1, strike.BISECTIONS + 1))
    points = []

    def upsets(charge):
        [point] = double_job((setup, reference, strikes, [(charge, charge)], f"{folder}_bisect{next(steps)}"))
        points.append(replace(point, search="bisection"))
        return not point.survived

    return strike.bisect(low, high, upsets), points


def share_bracket(upsets, least=SHARE_LEAST, steps=SHARE_STEPS):
    """Bracket (low, high) of the least share that upsets, given that a share of 1 upsets.

    The bisection runs on ln r, which is a bisection on the critical distance. A cell that
    upsets at the least share gives (0, least), and one that the full strike upsets alone
    gives (0, 0).
    """
    if upsets(least):
        return (0.0, 0.0) if upsets(0.0) else (0.0, least)
    low, high = strike.bisect(math.log(least), 0.0, lambda value: upsets(math.exp(value)), steps)
    return math.exp(low), math.exp(high)


def share_job(arguments):
    """Least share of a full strike on the first node that, collected by the second, upsets the cell."""
    setup, reference, strikes, full, folder = arguments
    steps = iter(range(SHARE_STEPS + 2))
    points = []

    def upsets(share):
        [point] = double_job((setup, reference, strikes, [(full, share * full)], f"{folder}_share{next(steps)}"))
        points.append(replace(point, search="share"))
        return not point.survived

    return share_bracket(upsets), points


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass
class PairResult:
    setup: strike.Setup
    charges: tuple
    pairs: list
    points: list = field(default_factory=list)
    steps: list = field(default_factory=list)         # points of the bisections and share searches
    equal: dict = field(default_factory=dict)         # (state, pair): (low, high), None when it holds at the top
    shares: dict = field(default_factory=dict)        # (state, (struck, sharing)): (low, high)
    skipped: list = field(default_factory=list)       # (state, pair, reason)
    runs: int = 0
    followers: dict = field(default_factory=dict)     # state: [(storage node, n or p, net)]
    declared: list = None                             # node_followers of the rule table, None if it has none


def strikes_of(reference, pair, setup, netlist, joined=()):
    """(node, junction) of both nodes, or None with the node that has no collecting junction.

    The junctions of a node are its own and those of the nets in joined (storage node, kind, net).
    """
    found = []
    for node in pair:
        kinds = set(netlist.junctions.get(node, set())) | {kind for owner, kind, _ in joined if owner == node}
        kind = strike.junction(reference.levels[node], setup.vdd, kinds)
        if kind is None:
            return None, node
        found.append((node, kind))
    return tuple(found), None


def relation(reference, pair, vdd):
    first, second = (reference.levels[node] > vdd / 2 for node in pair)
    return "same" if first == second else "opposite"


def check_marks(references, marks, vdd, cell, storage=None):
    """Each pair of the rule table must hold its marked relation in every holding state of references.

    A pair marked both must hold each relation in one state or another. A pair marked by a table of
    holding states must name every state of references and no other.
    """
    names = [reference.state.name for reference in references]
    if marks and not names:
        raise StrikeError(f"{cell}: no holding state to hold the node_pairs marks to")
    for first, second, marked in marks:
        strange = [node for node in (first, second) if storage is not None and node not in storage]
        if strange:
            raise StrikeError(f"{cell}: node_pairs names {', '.join(strange)}, which is not a storage node")
        found = {reference.state.name: relation(reference, (first, second), vdd) for reference in references}
        if marked == EITHER:
            if len(set(found.values())) < 2:
                raise StrikeError(f"{cell}: node_pairs marks {first}, {second} as {EITHER}, but they hold "
                                  f"{next(iter(found.values()))} values in every holding state")
            continue
        if isinstance(marked, dict):
            unknown = [name for name in marked if name not in found]
            missing = [name for name in names if name not in marked]
            if unknown or missing:
                raise StrikeError(f"{cell}: node_pairs marks {first}, {second} in holding states that are not "
                                  f"those of the cell (unknown: {', '.join(unknown) or 'none'}; "
                                  f"not marked: {', '.join(missing) or 'none'})")
        for name in names:
            expected = marked[name] if isinstance(marked, dict) else marked
            if found[name] != expected:
                place = f" in {name}" if isinstance(marked, dict) else ""
                raise StrikeError(f"{cell}: node_pairs marks {first}, {second} as {expected}{place}, but they "
                                  f"hold {found[name]} values in {name}")


# ------------------------------------------------------------------------------
# Nets that follow a storage node
# ------------------------------------------------------------------------------

def bench_levels(setup, reference, netlist):
    """Level of every net in a reference run, with supplies and driven pins at their rails."""
    cell = setup.cell
    levels = {"VDD": setup.vdd, "VSS": 0.0}
    levels.update({pin: level * setup.vdd for pin, level in zip(cell.inputs, reference.state.hold)})
    levels.update({pin: level * setup.vdd for pin, level in cell.tied})
    levels.update(reference.levels)
    missing = [net for net in netlist.nets if net not in levels]
    if missing:
        raise StrikeError(f"{cell.name} {reference.state.name}: no level of {', '.join(missing)}")
    return levels


def followers(netlist, levels, node, vdd, stops):
    """Nets reached from node through transistors that conduct at levels, each on the node's side of VDD/2.

    The search passes no net of stops (supplies, ports and the other storage nodes).
    """
    high = levels[node] > vdd / 2
    found, queue = [], [node]
    while queue:
        net = queue.pop(0)
        for drain, gate, source, kind in netlist.devices:
            if net not in (drain, source) or (levels[gate] > vdd / 2) != (kind == "n"):
                continue
            other = source if net == drain else drain
            if other in stops or other == node or other in found or (levels[other] > vdd / 2) != high:
                continue
            found.append(other)
            queue.append(other)
    return found


def collecting_followers(setup, netlist, reference):
    """(storage node, kind, net) of every net that follows a storage node and has a junction that collects for it."""
    cell = setup.cell
    levels = bench_levels(setup, reference, netlist)
    stops = set(strike.SUPPLIES) | set(netlist.ports) | set(cell.storage)
    found = []
    for node in cell.storage:
        kind = "n" if levels[node] > setup.vdd / 2 else "p"
        found += [(node, kind, net) for net in followers(netlist, levels, node, setup.vdd, stops)
                  if kind in netlist.junctions.get(net, set())]
    return found


def follower_states(found):
    """Holding states of each follower: {(storage node, kind, net): [state]}, in order of appearance."""
    states = {}
    for name, entries in found.items():
        for entry in entries:
            states.setdefault(tuple(entry), []).append(name)
    return states


def check_followers(found, declared, cell):
    """Every follower found in a holding state must be listed in node_followers."""
    listed = {tuple(item) for item in declared}
    missing = [(entry, names) for entry, names in follower_states(found).items() if entry not in listed]
    if missing:
        raise StrikeError(f"{cell}: node_followers lacks " + "; ".join(
            f"{node} {kind} {net} ({', '.join(names)})" for (node, kind, net), names in missing))


def unmarked(points, marks):
    """Pairs that flip the cell at some point but are not in node_pairs."""
    return {point.nodes for point in points if not point.survived
            and not any(set(point.nodes) == set(mark[:2]) for mark in marks)}


def study(setup, netlist, pairs, states, charges, folder, processes, searches=True, marks=(), declared=None):
    cell = setup.cell
    folder = Path(folder)
    missing = [node for pair in pairs for node in pair if node not in netlist.nets]
    if missing:
        raise StrikeError(f"{cell.name}: netlist has no net {', '.join(sorted(set(missing)))}")

    # every holding state is run, so that the marks and followers are held to all of them
    probed = strike.struck_nodes(cell, netlist)
    jobs = [(setup, state, probed, str(folder / f"{state.key}_reference")) for state in cell.states]
    every = strike.run_stage("pair", "reference", strike.reference_job, jobs, processes, [1] * len(jobs))
    check_marks(every, marks, setup.vdd, cell.name, cell.storage)
    result = PairResult(setup, tuple(charges), list(pairs), runs=len(jobs), declared=declared)
    result.followers = {reference.state.name: collecting_followers(setup, netlist, reference) for reference in every}
    if declared is not None:
        check_followers(result.followers, declared, cell.name)
    by_name = {reference.state.name: reference for reference in every}
    references = [by_name[state.name] for state in states]

    # equal charge over the grid
    found = []
    for reference in references:
        for pair in pairs:
            strikes, bare = strikes_of(reference, pair, setup, netlist, result.followers[reference.state.name])
            if strikes is None:
                result.skipped.append((reference.state.name, pair, f"{bare} has no collecting junction"))
            else:
                found.append((reference, pair, strikes, str(folder / f"{reference.state.key}_{'_'.join(pair)}")))
    jobs = [(setup, reference, strikes, [(q, q) for q in charges], where) for reference, _, strikes, where in found]
    for points in strike.run_stage("pair", "grid", double_job, jobs, processes, [len(job[3]) for job in jobs]):
        result.points += points
    result.runs += len(jobs) * len(charges)
    if not searches:
        return result

    # bisection inside the first failing interval
    chains = []
    for reference, pair, strikes, where in found:
        key = (reference.state.name, pair)
        row = [point for point in result.points if (point.state, point.nodes) == key]
        first = next((i for i, point in enumerate(row) if not point.survived), None)
        if first is None:
            result.equal[key] = None
        elif first == 0:
            result.equal[key] = (0.0, charges[0])
        else:
            chains.append((key, (setup, reference, strikes, charges[first - 1], charges[first], where)))
    jobs = [job for _, job in chains]
    found_brackets = strike.run_stage("pair", "bisection", equal_bisect_job, jobs, processes,
                                      [strike.BISECTIONS] * len(jobs))
    for (key, _), (bracket, points) in zip(chains, found_brackets):
        result.equal[key] = bracket
        result.steps += points
    result.runs += len(chains) * strike.BISECTIONS

    # share of a full strike, both ways round, where equal full strikes upset
    chains = []
    for reference, pair, strikes, where in found:
        top = [point for point in result.points if (point.state, point.nodes) == (reference.state.name, pair)][-1]
        if top.survived:
            continue
        for order in (strikes, strikes[::-1]):
            key = (reference.state.name, tuple(node for node, _ in order))
            chains.append((key, (setup, reference, order, charges[-1], f"{where}_{order[0][0]}_full")))
    jobs = [job for _, job in chains]
    found_brackets = strike.run_stage("pair", "share", share_job, jobs, processes, [SHARE_STEPS + 1] * len(jobs))
    for (key, _), (bracket, points) in zip(chains, found_brackets):
        result.shares[key] = bracket
        result.steps += points
        result.runs += len(points)
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def least_equal(result, pair):
    """Least equal critical charge of a pair over its states: (bracket, state), 'above', or None if never struck."""
    entries = [(bracket, state) for (state, found), bracket in result.equal.items() if found == pair]
    if not entries:
        return None
    chosen = strike.least([(bracket[1] if bracket else None, (bracket, state)) for bracket, state in entries])
    return chosen[1] if chosen else "above"


def least_share(result, pair):
    """Least share over the states and both orders: (bracket, state, struck node), or None when no state upsets."""
    entries = [(bracket[1], (bracket, state, order[0])) for (state, order), bracket in result.shares.items()
               if set(order) == set(pair)]
    chosen = strike.least(entries)
    return chosen[1] if chosen else None


def critical_distance(share, scale_um=LAMBDA_UM):
    """lambda * ln(1/r) in um; a share of 0 has no finite distance."""
    if not 0 <= share <= 1:
        raise ValueError(f"share {share} lies outside 0 to 1")
    return math.inf if share == 0 else scale_um * math.log(1 / share)


def distance_range(bracket, scale_um=LAMBDA_UM):
    """Critical distance from a share bracket: (least, greatest) in um."""
    low, high = bracket
    return critical_distance(high, scale_um), critical_distance(low, scale_um)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def femto(charge):
    return f"{charge * 1e15:.1f}"


def equal_text(found, top):
    if found is None:
        return "not struck"
    if found == "above":
        return f"above {femto(top)} fC"
    (low, high), state = found
    text = f"{femto(low)} to {femto(high)} fC" if low else f"below {femto(high)} fC"
    return f"{text} ({state})"


def share_text(found, scale_um):
    if found is None:
        return "holds at r = 1", "none in range"
    (low, high), state, struck_node = found
    if high == 0:
        return f"0, single strike upsets ({state}, {struck_node} full)", "unbounded"
    near, far = distance_range((low, high), scale_um)
    share = f"{low:.3f} to {high:.3f}" if low else f"below {high:.3f}"
    distance = f"{near:.2f} to {far:.2f} um" if math.isfinite(far) else f"above {near:.2f} um"
    return f"{share} ({state}, {struck_node} full)", distance


def summary_lines(result, scale_um=LAMBDA_UM):
    setup = result.setup
    cell = setup.cell
    lines = [f"pair {cell.name} {setup.corner}: VDD {setup.vdd:g} V, tau_f {setup.tau_fall * 1e12:g} ps, "
             f"tau_r {setup.tau_rise * 1e12:g} ps, k {setup.k:g}, equal Q {femto(result.charges[0])} to "
             f"{femto(result.charges[-1])} fC in {len(result.charges)} points, full strike for the share "
             f"{femto(result.charges[-1])} fC, lambda {scale_um:g} um",
             f"{'pair':<10} {'critical charge, equal':<30} {'least share r':<32} critical distance"]
    for pair in result.pairs:
        share, distance = share_text(least_share(result, pair), scale_um)
        lines.append(f"{','.join(pair):<10} {equal_text(least_equal(result, pair), result.charges[-1]):<30} "
                     f"{share:<32} {distance}")
    for state, pair, reason in result.skipped:
        lines.append(f"skipped {','.join(pair)} in {state}: {reason}")
    listed = {tuple(item) for item in result.declared or ()}
    for (node, kind, net), names in follower_states(result.followers).items():
        note = "" if (node, kind, net) in listed else ", not in node_followers, so not spaced"
        lines.append(f"follower {net} of {node} ({'NMOS' if kind == 'n' else 'PMOS'}) in {', '.join(names)}{note}")
    upsets = [point for point in result.points if not point.survived]
    unsettled = sum(not point.settled for point in result.points + result.steps)
    lines.append(f"pair {cell.name} {setup.corner}: {len(upsets)} of {len(result.points)} grid points upset, "
                 f"{unsettled} of {len(result.points) + len(result.steps)} points unsettled, {result.runs} transients")
    return lines


def write_points(result, path):
    header = ["cell", "corner", "state", "first", "second", "junctions", "first_fC", "second_fC", "search",
              "result", "read_ns", "changed"]
    command.write_csv(path, header, (
        [point.cell, point.corner, point.state, *point.nodes, "".join(point.junctions),
         f"{point.charges[0] * 1e15:.3f}", f"{point.charges[1] * 1e15:.3f}", point.search, point.result,
         f"{point.read_at * 1e9:.2f}", " ".join(point.changed)] for point in result.points + result.steps))


def write_searches(result, path):
    """Every equal-charge and share bracket, one row each."""
    name, corner = result.setup.cell.name, result.setup.corner
    rows = []
    for (state, pair), bracket in result.equal.items():
        low, high = ("", "") if bracket is None else (femto(bracket[0]), femto(bracket[1]))
        rows.append([name, corner, state, *pair, "equal", low, high, "fC"])
    for (state, order), (low, high) in result.shares.items():
        rows.append([name, corner, state, *order, "share", f"{low:.5f}", f"{high:.5f}", "r"])
    command.write_csv(path, ["cell", "corner", "state", "first", "second", "search", "low", "high", "unit"], rows)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def length_um(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a length in um") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text!r}: lambda must be above 0 um")
    return value


def arguments(argv):
    parser = command.Parser(prog="vorsa pair")
    parser.add_argument("cell", choices=sorted(name for name, cell in facts.every().items() if len(cell.storage) > 1))
    parser.add_argument("--pair", default="all", help="all, or pairs a,b separated by semicolons")
    parser.add_argument("--state", default="all", help="all, or holding states separated by commas")
    parser.add_argument("--q", type=strike.charge_range, default=strike.Q_RANGE,
                        help="equal charge range LOW:HIGH, e.g. 5f:200f")
    parser.add_argument("--charges", type=strike.charge_list,
                        help="these equal charges instead of the grid, with no bisection or share, e.g. 100f,110f")
    parser.add_argument("--corner", default="tt,ss", help="corners separated by commas")
    parser.add_argument("--tau-f", type=strike.quantity, default=strike.TAU_FALL)
    parser.add_argument("--tau-r", type=strike.quantity, default=strike.TAU_RISE)
    parser.add_argument("--k", type=strike.quantity, default=strike.K)
    parser.add_argument("--lambda", dest="scale", type=length_um, default=LAMBDA_UM,
                        help=f"decay length of charge sharing in um (default {LAMBDA_UM:g})")
    parser.add_argument("--netlist", type=Path, help="use this netlist instead of running signoff extract")
    parser.add_argument("--jobs", type=command.jobs,
                        help="ngspice runs at once, at least 1 (default: VORSA_JOBS, else one a core)")
    parser.add_argument("--out", type=Path, default=ROOT / RUNS)
    args = parser.parse_args(argv)
    try:
        args.jobs = command.pool_size(args.jobs)
    except ValueError as error:
        parser.error(str(error))
    return args


def main(argv=None):
    try:
        args = arguments(sys.argv[1:] if argv is None else argv)
        cell = strike.target(facts.load(args.cell))
        strike.check_pulse(args.tau_f, args.tau_r, args.k)
        pairs = pairs_of(cell, args.pair)
        states = states_of(cell, args.state)
        corners = strike.corner_names(args.corner)
        pdk_root = spice.kit_root()
        path, netlist = strike.private_netlist(cell.name, args.netlist, args.out)

        table = rules.load(RULES)
        marks = table.node_pairs[cell.name].value if cell.name in table.node_pairs else []
        declared = table.node_followers[cell.name].value if cell.name in table.node_followers else None
        unspaced = set()
        for name in corners:
            corner = CORNERS[name]
            setup = strike.Setup(cell, name, corner.vdd, strike.kit_header(corner, pdk_root), str(path.resolve()),
                                 tuple(netlist.ports), args.tau_f, args.tau_r, args.k)
            charges = args.charges or strike.grid(*args.q)
            result = study(setup, netlist, pairs, states, charges, args.out / f"{cell.name}_{name}",
                           args.jobs, searches=not args.charges, marks=marks, declared=declared)
            unspaced |= unmarked(result.points, marks)
            write_points(result, args.out / f"{cell.name}_{name}.csv")
            write_searches(result, args.out / f"{cell.name}_{name}_searches.csv")
            lines = summary_lines(result, args.scale) if not args.charges else [
                f"{point.state:<6} {','.join(point.nodes):<8} {''.join(point.junctions)}  "
                f"{femto(point.charges[0]):>6} fC  {point.result}" for point in result.points]
            for line in lines:
                print(line)
        if unspaced:
            raise StrikeError(f"{cell.name}: pairs that flip the cell but are not in node_pairs of {RULES.name}: "
                              + "; ".join(",".join(nodes) for nodes in sorted(unspaced)))
    except (StrikeError, SimulationError, facts.FactsError, RuleError, OSError, ValueError) as error:
        return command.fail("vorsa pair", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
