# ==============================================================================
# spacing.py  Node pair spacing from a netlist comparison
# ==============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from vorsa import command, spice
from vorsa.layout import LAYERS, nm, read_cell
from vorsa.rules import EITHER, RELATIONS, RuleError, relation_text, relations

GDS   = Path("build") / "gds"
CELLS = Path("cells")
RULES = Path("rules") / "sg13g2_hv.toml"

NEEDED    = ("Activ", "GatPoly", "Cont", "Metal1")
OPTIONAL  = ("pSD", "NWell", "ThickGateOx", "Via1", "Metal2")
COLLECTS  = {"same": (("n", "n"), ("p", "p")), "opposite": (("n", "p"), ("p", "n"))}
MATCHED   = (db.NetlistCrossReference.Match,)


class SpacingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Distance between polygons
# ------------------------------------------------------------------------------

def _turn(o, a, b):
    return (a.x - o.x) * (b.y - o.y) - (a.y - o.y) * (b.x - o.x)


def _within(p, a, b):
    return min(a.x, b.x) <= p.x <= max(a.x, b.x) and min(a.y, b.y) <= p.y <= max(a.y, b.y)


def segments_meet(a, b, c, d):
    """True when segment a-b crosses or touches segment c-d (integer coordinates)."""
    d1, d2 = _turn(c, d, a), _turn(c, d, b)
    d3, d4 = _turn(a, b, c), _turn(a, b, d)
    if ((d1 > 0 > d2) or (d1 < 0 < d2)) and ((d3 > 0 > d4) or (d3 < 0 < d4)):
        return True
    return ((d1 == 0 and _within(a, c, d)) or (d2 == 0 and _within(b, c, d))
            or (d3 == 0 and _within(c, a, b)) or (d4 == 0 and _within(d, a, b)))


def point_to_segment(p, a, b):
    dx, dy = b.x - a.x, b.y - a.y
    length = dx * dx + dy * dy
    if length == 0:
        return math.hypot(p.x - a.x, p.y - a.y)
    t = max(0.0, min(1.0, ((p.x - a.x) * dx + (p.y - a.y) * dy) / length))
    return math.hypot(p.x - a.x - t * dx, p.y - a.y - t * dy)


def segment_distance(a, b, c, d):
    if segments_meet(a, b, c, d):
        return 0.0
    return min(point_to_segment(a, c, d), point_to_segment(b, c, d),
               point_to_segment(c, a, b), point_to_segment(d, a, b))


def distance(first, second):
    """Least Euclidean distance in dbu between two db.Polygon; 0 when they touch or overlap."""
    if any(second.inside(point) for point in first.each_point_hull()):
        return 0.0
    if any(first.inside(point) for point in second.each_point_hull()):
        return 0.0
    least = math.inf
    edges = [(edge.p1, edge.p2) for edge in second.each_edge()]
    for edge in first.each_edge():
        for c, d in edges:
            least = min(least, segment_distance(edge.p1, edge.p2, c, d))
            if least == 0.0:
                return 0.0
    return least


# ------------------------------------------------------------------------------
# Extraction and comparison
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Junctions:
    """S/D polygons of one net, on NMOS (n) and PMOS (p), in dbu."""
    n: tuple
    p: tuple

    def of(self, kind):
        return self.n if kind == "n" else self.p


def kinds_of(relation):
    """Junction kinds (first, second) that collect under a node pair mark, over every relation it allows."""
    if not isinstance(relation, dict) and relation not in RELATIONS + (EITHER,):
        raise SpacingError(f"pair relation {relation!r} is not same or opposite, {EITHER}, or a table of "
                           f"holding states")
    if isinstance(relation, dict) and (not relation or any(value not in RELATIONS for value in relation.values())):
        raise SpacingError(f"pair relation {relation!r} must give each holding state same or opposite")
    return tuple(kinds for found in relations(relation) for kinds in COLLECTS[found])


class Measured:
    """Junctions of every matched schematic net of one cell."""

    def __init__(self, cell, junctions, dbu, ambiguous=()):
        self.cell = cell
        self.dbu = dbu
        self._junctions = {name.upper(): found for name, found in junctions.items()}
        self._ambiguous = set(ambiguous)

    def junctions(self, net):
        if net.upper() in self._ambiguous:
            raise SpacingError(f"{self.cell}: schematic net {net} matches a layout net only ambiguously")
        if net.upper() not in self._junctions:
            raise SpacingError(f"{self.cell}: schematic net {net} has no matched layout net")
        return self._junctions[net.upper()]

    def collecting(self, net, kind, followers=()):
        """Junctions of one kind that collect for a net: its own and those of the nets that follow it."""
        found = list(self.junctions(net).of(kind))
        for node, follower_kind, follower in followers:
            if node == net and follower_kind == kind:
                found += self.junctions(follower).of(kind)
        return found

    def spacing_nm(self, first, second, relation, followers=()):
        kinds = kinds_of(relation)
        least = math.inf
        for kind_a, kind_b in kinds:
            for polygon_a in self.collecting(first, kind_a, followers):
                for polygon_b in self.collecting(second, kind_b, followers):
                    least = min(least, distance(polygon_a, polygon_b))
        if least == math.inf:
            raise SpacingError(f"{self.cell}: {first} and {second} have no junctions that collect as "
                               f"{relation_text(relation)}")
        return least * (self.dbu * 1000)

    def spacing(self, first, second, relation, followers=()):
        """Least distance in um between the junctions of two nets that collect a double strike."""
        return self.spacing_nm(first, second, relation, followers) / 1000


def net_cases(cdl):
    """Upper-case net name to its spelling in the CDL, since the SPICE reader folds case."""
    words = re.findall(r"[^\s=()]+", Path(cdl).read_text())
    return {word.upper(): word for word in words}


def _layers(layout, top, path):
    found = {}
    for name in NEEDED + OPTIONAL:
        index = layout.find_layer(*LAYERS[name])
        if index is None or top.begin_shapes_rec(index).at_end():
            if name in NEEDED:
                raise SpacingError(f"{path}: no {name} shapes on {LAYERS[name]}")
            index = layout.insert_layer(db.LayerInfo(*LAYERS[name])) if index is None else index
        found[name] = index
    texts = layout.find_layer(*LAYERS["Metal1.text"])
    found["Metal1.text"] = texts if texts is not None else layout.insert_layer(db.LayerInfo(*LAYERS["Metal1.text"]))

    # the kit takes the p-well as the layout extent less NWell
    extent = layout.insert_layer(db.LayerInfo())
    top.shapes(extent).insert(top.bbox().enlarged(1000, 1000))
    found["extent"] = extent
    return found


def _extract(layout, top, path):
    index = _layers(layout, top, path)
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: lvs.make_layer(index[name], name) for name in NEEDED + OPTIONAL + ("extent",)}
    labels = lvs.make_text_layer(index["Metal1.text"], "Metal1.text")
    activ, psd, poly = layer["Activ"], layer["pSD"], layer["GatPoly"]
    nwell, oxide = layer["NWell"], layer["ThickGateOx"]

    # MOS derivations after the kit's LVS deck
    nactiv = activ - psd
    pactiv = activ & psd
    gate = poly & activ
    ngate = nactiv & gate & oxide
    pgate = pactiv & gate & oxide
    nsd = (nactiv - nwell).interacting(ngate) - ngate
    psd_fet = (pactiv & nwell).interacting(pgate) - pgate
    pwell = layer["extent"] - nwell
    ntap = (nactiv & nwell) - poly
    ptap = (pactiv & pwell) - poly
    derived = {"ngate": ngate, "pgate": pgate, "nsd": nsd, "psd_fet": psd_fet,
               "pwell": pwell, "ntap": ntap, "ptap": ptap}
    for name, region in derived.items():
        lvs.register(region, name)

    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_nmos"),
                        {"SD": nsd, "G": ngate, "tS": nsd, "tD": nsd, "tG": poly, "W": pwell, "tB": pwell})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor("sg13_hv_pmos"),
                        {"SD": psd_fet, "G": pgate, "tS": psd_fet, "tD": psd_fet, "tG": poly, "W": nwell, "tB": nwell})

    # Every conductor is also joined to itself. Without that the Python API leaves gate
    # and bulk terminals unconnected, which the deck's DSL does implicitly.
    metal1, via1, metal2, cont = layer["Metal1"], layer["Via1"], layer["Metal2"], layer["Cont"]
    for region in (pwell, nwell, ptap, ntap, poly, nsd, psd_fet, cont, metal1, via1, metal2):
        lvs.connect(region)
    for a, b in ((pwell, ptap), (nwell, ntap), (ptap, cont), (ntap, cont), (poly, cont), (nsd, cont),
                 (psd_fet, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
        lvs.connect(a, b)
    lvs.connect(metal1, labels)
    lvs.extract_netlist()
    return lvs, nsd, psd_fet


def _reference(cdl, cell):
    cdl = Path(cdl)
    if not cdl.is_file():
        raise SpacingError(f"{cdl}: no such CDL file")
    reference = db.Netlist()
    try:
        reference.read(str(cdl), db.NetlistSpiceReader())
    except RuntimeError as problem:
        raise SpacingError(f"{cdl}: not readable as a netlist ({problem})") from problem
    if reference.circuit_by_name(cell) is None:
        raise SpacingError(f"{cdl}: no .SUBCKT {cell}")
    return reference


def _first_miss(xref, pair, cases, cell, cdl):
    """One-line account of the first object that the comparison left unmatched."""
    for net in xref.each_net_pair(pair):
        if net.status() not in MATCHED:
            schematic, layout = net.second(), net.first()
            if schematic is not None:
                return f"{cell}: layout does not match {cdl} at schematic net {cases.get(schematic.name, schematic.name)}"
            return f"{cell}: layout net {layout.expanded_name()} matches no net of {cdl}"
    for device in xref.each_device_pair(pair):
        if device.status() not in MATCHED:
            found = device.second() or device.first()
            return f"{cell}: layout does not match {cdl} at device {found.expanded_name()}"
    for pin in xref.each_pin_pair(pair):
        if pin.status() not in MATCHED:
            found = pin.second() or pin.first()
            return f"{cell}: layout does not match {cdl} at pin {found.expanded_name()}"
    return f"{cell}: layout does not match {cdl}"


def measure(gds, cdl, cell):
    """Junctions of every schematic net of a cell, named by comparing its GDS with its CDL."""
    layout, top = read_cell(gds, SpacingError)
    if top.name != cell:
        raise SpacingError(f"{gds}: top cell {top.name}, expected {cell}")
    reference = _reference(cdl, cell)
    cases = net_cases(cdl)
    try:
        lvs, nsd, psd = _extract(layout, top, gds)
    except RuntimeError as problem:
        raise SpacingError(f"{gds}: extraction failed ({problem})") from problem
    lvs.netlist().simplify()
    reference.simplify()
    lvs.reference = reference
    matched = lvs.compare(db.NetlistComparer())

    xref = lvs.xref()
    pairs = [pair for pair in xref.each_circuit_pair()
             if pair.second() is not None and pair.second().name.upper() == cell.upper()]
    if not pairs or pairs[0].first() is None:
        raise SpacingError(f"{cell}: no layout circuit was compared with the .SUBCKT {cell} of {cdl}")
    pair = pairs[0]
    if not matched or pair.status() not in MATCHED:
        raise SpacingError(_first_miss(xref, pair, cases, cell, cdl))

    # A label names a layout net, and the comparison must agree with it, so that a swapped
    # label is never measured as the node it names.
    junctions, ambiguous = {}, set()
    for net in xref.each_net_pair(pair):
        schematic, found = net.second(), net.first()
        if schematic is None or found is None:
            continue
        name = cases.get(schematic.name, schematic.name)
        if found.name and found.name.upper() != schematic.name.upper():
            raise SpacingError(f"{cell}: layout net labelled {found.name} matches schematic net {name}")
        if net.status() not in MATCHED:
            ambiguous.add(name.upper())
            continue
        n = lvs.shapes_of_net(found, nsd, True).merged()
        p = lvs.shapes_of_net(found, psd, True).merged()
        junctions[name] = Junctions(tuple(n.each()), tuple(p.each()))
    return Measured(cell, junctions, layout.dbu, ambiguous)


# ------------------------------------------------------------------------------
# Pair study
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    first: str
    second: str
    relation: object                  # same, opposite, both, or holding state: same or opposite
    spacing_nm: float
    rule_um: float

    @property
    def spacing_um(self):
        return self.spacing_nm / 1000

    # The margin counts whole nanometres of spacing, rounded down, so that a pair a fraction of
    # a nanometre below the rule prints -0.001 and never -0.000.
    @property
    def margin_um(self):
        return (math.floor(self.spacing_nm + 1e-6) - nm(self.rule_um)) / 1000

    @property
    def flagged(self):
        return self.margin_um < 0


def pairs_of(table, cell):
    if cell not in table.node_pairs:
        raise SpacingError(f"{table.path}: no node_pairs for {cell}")
    return table.node_pairs[cell].value


def followers_of(table, cell):
    return table.node_followers[cell].value if cell in table.node_followers else []


def study(measured, pairs, rule_um, followers=()):
    return [Pair(first, second, relation, measured.spacing_nm(first, second, relation, followers), rule_um)
            for first, second, relation in pairs]


def least(found):
    """Pair of least margin; the first listed of equal ones."""
    if not found:
        raise SpacingError("no pairs to measure")
    return min(found, key=lambda pair: pair.margin_um)


# ------------------------------------------------------------------------------
# Junction areas against an extracted netlist
# ------------------------------------------------------------------------------

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MODELS   = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


def area_um2(text):
    """ad and as are in m2, so 0.816p is 0.816 um2."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([munpf]?)", text.strip().lower())
    if not match:
        raise SpacingError(f"junction area {text!r} is not a number")
    try:
        return float(match.group(1)) * PREFIXES[match.group(2)] * 1e12
    except ValueError:
        raise SpacingError(f"junction area {text!r} is not a number") from None


def netlist_areas(path, cell):
    """Drain and source area of every net of a cell in an extracted netlist: (net, n or p): um2."""
    path = Path(path)
    _, body = spice.subckt(path, cell, SpacingError)

    areas = {}
    for line in body:
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        if len(words) < 6 or words[5] not in MODELS:
            raise SpacingError(f"{path}: not a MOS device of the kit: {line.strip()}")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for net, key in ((words[1], "ad"), (words[3], "as")):
            if key not in values:
                raise SpacingError(f"{path}: device without {key}: {line.strip()}")
            entry = (net, MODELS[words[5]])
            areas[entry] = areas.get(entry, 0.0) + area_um2(values[key])
    if not areas:
        raise SpacingError(f"{path}: .subckt {cell} holds no MOS device")
    return areas


def check_areas(measured, areas, nets, source):
    """The junctions measured here must be those of the netlist that signoff extracted from the same GDS."""
    for net in nets:
        found = measured.junctions(net)
        for kind in ("n", "p"):
            here = sum(polygon.area() for polygon in found.of(kind)) * measured.dbu ** 2
            there = areas.get((net, kind), 0.0)
            if abs(here - there) > max(0.001, 0.01 * there):
                device = "NMOS" if kind == "n" else "PMOS"
                raise SpacingError(f"{measured.cell}: {net} has {here:.3f} um2 of {device} S/D here and "
                                   f"{there:.3f} um2 in {source}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _row(cell, pair):
    return (f"{cell:<10} {pair.first:<5} {pair.second:<5} {relation_text(pair.relation):<8} {pair.spacing_um:8.3f} "
            f"{pair.rule_um:6.3f} {pair.margin_um:8.3f}{'  flagged' if pair.flagged else ''}")


def main(argv=None):
    parser = command.Parser(prog="python3 -m vorsa.spacing")
    parser.add_argument("cell")
    parser.add_argument("--bench", action="store_true", help="signoff command bench: print spacing_margin_um")
    parser.add_argument("--gds", type=Path, help="default: build/gds/CELL.gds")
    parser.add_argument("--cdl", type=Path, help="default: cells/CELL/CELL.cdl")
    parser.add_argument("--rules", type=Path, default=RULES)
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST") or None,
                        help="extracted netlist whose junction areas must equal the measured ones "
                             "(default: $SIGNOFF_NETLIST; needed with --bench)")
    args = parser.parse_args(argv)
    gds = args.gds or GDS / f"{args.cell}.gds"
    cdl = args.cdl or CELLS / args.cell / f"{args.cell}.cdl"

    from vorsa import rules

    try:
        if args.bench and not args.netlist:
            raise SpacingError("--bench needs the extracted netlist of the cell ($SIGNOFF_NETLIST or --netlist)")
        table = rules.load(args.rules)
        pairs = pairs_of(table, args.cell)
        followers = followers_of(table, args.cell)
        measured = measure(gds, cdl, args.cell)
        nets = list(dict.fromkeys([net for pair in pairs for net in pair[:2]] + [item[2] for item in followers]))
        if args.netlist:
            check_areas(measured, netlist_areas(args.netlist, args.cell), nets, args.netlist)
        found = study(measured, pairs, table["node_spacing_um"], followers)
        worst = least(found)
    except (SpacingError, RuleError, OSError) as error:
        return command.fail("vorsa spacing", error)

    if args.bench:
        print(f"junction areas of {len(nets)} nets equal those of {args.netlist}")
        for pair in found:
            print(_row(args.cell, pair))
        print(f"spacing_margin_um = {worst.margin_um:.3f}")
        return 0
    print(f"{'Cell':<10} {'Pair':<11} {'Values':<8} {'Spacing':>8} {'Rule':>6} {'Margin':>8}   (um)")
    for pair in found:
        print(_row(args.cell, pair))
    print(f"Least margin {worst.margin_um:.3f} um, pair {worst.first}, {worst.second}; "
          f"{sum(pair.flagged for pair in found)} of {len(found)} pairs below the rule")
    return 0


if __name__ == "__main__":
    sys.exit(main())
