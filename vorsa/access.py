# ==============================================================================
# access.py  Via1 access of the signal pins on Metal2 tracks
# ==============================================================================

import argparse
import hashlib
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from vorsa.layout import LAYERS, SUPPLIES, nm, read_cell, read_layer
from vorsa.rules import RuleError

FIGURES  = Path("build") / "access.json"
EXITS    = ("bottom", "top")
NEEDED   = ("Metal1", "Metal1.pin", "prBoundary")
OPTIONAL = ("Via1", "Metal2")


class AccessError(Exception):
    pass


@dataclass(frozen=True)
class AccessRules:
    """Via1 landing and Metal2 exit rules, in dbu of 1 nm."""
    via: int
    enclosure: int
    end_enclosure: int
    metal2_width: int
    metal2_space: int
    metal2_end: int
    pitch: int
    offset: int

    @classmethod
    def from_table(cls, table):
        kit = {key: nm(table.kit_values[key]) for key in ("V1_a", "V1_c", "V1_c1", "Mn_a", "Mn_b", "Mn_c")}
        return cls(
            via=kit["V1_a"],
            enclosure=kit["V1_c"],
            end_enclosure=kit["V1_c1"],
            metal2_width=max(kit["Mn_a"], kit["V1_a"] + 2 * kit["Mn_c"]),
            metal2_space=kit["Mn_b"],
            metal2_end=nm(table["metal2_endcap_um"]),
            pitch=nm(table["site_width_um"]),
            offset=nm(table["pin_offset_um"]),
        )


@dataclass(frozen=True)
class Track:
    x_um: float
    exits: tuple


@dataclass(frozen=True)
class PinAccess:
    pin: str
    offset_um: float
    tracks: tuple


@dataclass(frozen=True)
class CellAccess:
    cell: str
    pins: tuple

    def without_access(self):
        return [pin.pin for pin in self.pins if not pin.tracks]


# ------------------------------------------------------------------------------
# Layout reading
# ------------------------------------------------------------------------------

def read(path):
    return read_cell(path, AccessError)


def shapes(layout, top, name, path):
    return read_layer(layout, top, name, path, NEEDED, AccessError)


def labels(layout, top, path):
    index = layout.find_layer(*LAYERS["Metal1.text"])
    if index is None:
        raise AccessError(f"{path}: no Metal1.text layer {LAYERS['Metal1.text']}")
    found = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    if not found:
        raise AccessError(f"{path}: no text on Metal1.text {LAYERS['Metal1.text']}")
    return found


def boxes(region, what):
    for polygon in region.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise AccessError(f"{what}: shape {polygon} is not a box")
        yield polygon.bbox()


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def net_of(start, metal1, via1, metal2):
    """Metal1 and Metal2 joined to the start Metal1 through Via1."""
    own1 = metal1.interacting(start)
    own2 = db.Region()
    while True:
        vias = via1.interacting(own1)
        grown2 = metal2.interacting(vias)
        grown1 = metal1.interacting(via1.interacting(grown2)) + own1
        grown1.merge()
        if grown1.count() == own1.count() and grown2.count() == own2.count():
            return own1, own2
        own1, own2 = grown1, grown2


# ------------------------------------------------------------------------------
# Landings and exits
# ------------------------------------------------------------------------------

def landings(own1, x, frame, rules, what):
    """Closed y intervals of Via1 centres on track x that the net's Metal1 encloses."""
    half = rules.via // 2
    reach = frame.height() + 4 * rules.via
    found = []
    for side, end in ((rules.end_enclosure, rules.enclosure), (rules.enclosure, rules.end_enclosure)):
        strip = db.Box(x - half - side, frame.bottom - reach, x + half + side, frame.top + reach)
        hy = half + end
        gaps = sorted((box.bottom - hy, box.top + hy) for box in boxes(db.Region(strip) - own1, what))
        low = strip.bottom
        for start, stop in gaps:
            if start >= low:
                found.append((low, start))
            low = max(low, stop)
        if low <= strip.top:
            found.append((low, strip.top))
    return sorted(set(found))


def clear(wire, others, space):
    for box in others:
        dx = max(0, box.left - wire.right, wire.left - box.right)
        dy = max(0, box.bottom - wire.top, wire.bottom - box.top)
        if dx * dx + dy * dy < space * space:
            return False
    return True


def exits(places, x, frame, others, rules):
    """Cell edges that a least-width Metal2 wire on track x reaches from a landing."""
    if not places:
        return ()
    half, width = rules.via // 2, rules.metal2_width // 2
    cap = half + rules.metal2_end
    lowest = min(low for low, _ in places)
    highest = max(high for _, high in places)
    wires = {
        "bottom": db.Box(x - width, min(frame.bottom, lowest + cap), x + width, lowest + cap),
        "top":    db.Box(x - width, highest - cap, x + width, max(frame.top, highest - cap)),
    }
    return tuple(edge for edge in EXITS if clear(wires[edge], others, rules.metal2_space))


def tracks_of(frame, rules):
    x = frame.left + rules.offset
    while x < frame.right:
        yield x
        x += rules.pitch


def offset_from_track(x, frame, rules):
    step = (x - frame.left - rules.offset) % rules.pitch
    return min(step, rules.pitch - step)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(path, rules):
    layout, top = read(path)
    region = {name: shapes(layout, top, name, path) for name in NEEDED + OPTIONAL}
    metal1, via1, metal2 = region["Metal1"].merged(), region["Via1"].merged(), region["Metal2"].merged()
    frame = region["prBoundary"].bbox()
    pins = region["Metal1.pin"].merged()

    # labels and their pin shapes
    named, supplies = {}, db.Region()
    for name, point in labels(layout, top, path):
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        shape = pins.interacting(probe)
        if shape.is_empty():
            raise AccessError(f"{path}: label {name} lies on no Metal1.pin shape")
        if name in SUPPLIES:
            supplies += shape
        else:
            named.setdefault(name, db.Region())
            named[name] += shape

    # nets of the labelled pins; every other pin shape must sit on one of them
    nets = {}
    for name, shape in named.items():
        start = metal1.interacting(shape)
        if start.is_empty() or not (shape - metal1).is_empty():
            raise AccessError(f"{path}: pin {name} is not covered by Metal1")
        nets[name] = net_of(start, metal1, via1, metal2)
    covered = db.Region()
    for name, (own1, _) in nets.items():
        covered += own1

    # two labelled pins on one net are a short that LVS would find; access would count it twice
    for name, (own1, _) in nets.items():
        for other, shape in named.items():
            if other != name and not own1.interacting(shape).is_empty():
                raise AccessError(f"{path}: pins {min(name, other)} and {max(name, other)} share one net")
    stray = pins.not_interacting(covered) - supplies
    if not stray.is_empty():
        raise AccessError(f"{path}: pin shape {stray.bbox()} carries no signal label and joins no labelled pin")

    # tracks that give access
    found = []
    for name in sorted(nets):
        own1, own2 = nets[name]
        what = f"{path}: pin {name}"
        others = list(boxes(metal2 - own2, what))
        tracks = []
        for x in tracks_of(frame, rules):
            edges = exits(landings(own1, x, frame, rules, what), x, frame, others, rules)
            if edges:
                tracks.append(Track(round(x * layout.dbu, 4), edges))
        offset = min(offset_from_track(shape.bbox().center().x, frame, rules) for shape in named[name].each())
        found.append(PinAccess(name, round(offset * layout.dbu, 4), tuple(tracks)))
    return CellAccess(top.name, tuple(found))


# ------------------------------------------------------------------------------
# Figures file
# ------------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def relative(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def write_figures(target, results):
    """Figures that the bench reads, one entry per cell with the digest of its GDS.

    Each GDS is named relative to the figures file, so that two builds in different
    folders write the same bytes.
    """
    entries = []
    for gds, result in results:
        entries.append({
            "cell": result.cell,
            "gds": relative(gds, Path(target).parent),
            "sha256": digest(gds),
            "pins": [
                {"pin": pin.pin, "offset_um": pin.offset_um,
                 "tracks": [{"x_um": track.x_um, "exits": list(track.exits)} for track in pin.tracks]}
                for pin in result.pins
            ],
        })
    body = {"generated": "Generated by vorsa build from the built GDS; do not edit.", "cells": entries}
    Path(target).write_text(json.dumps(body, indent=1) + "\n")


def read_figures(path, expected):
    """Per-cell pin lists of the figures file, checked against the GDS and the expected pins.

    expected maps each cell to its signal pins. A missing, stale or garbled file raises.
    """
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no such file; run vorsa build first")
    try:
        body = json.loads(path.read_text())
        entries = body["cells"]
        if not isinstance(entries, list):
            raise TypeError("cells is not a list")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise AccessError(f"{path}: not a figures file ({error})") from error

    found = {}
    for entry in entries:
        try:
            cell, gds, sha = entry["cell"], entry["gds"], entry["sha256"]
            pins = {}
            for pin in entry["pins"]:
                tracks = pin["tracks"]
                for track in tracks:
                    if not isinstance(track["x_um"], (int, float)) or isinstance(track["x_um"], bool):
                        raise TypeError(f"track x {track['x_um']!r} is not a number")
                    if not track["exits"] or set(track["exits"]) - set(EXITS):
                        raise ValueError(f"track exits {track['exits']!r} are not bottom or top")
                if pin["pin"] in pins:
                    raise ValueError(f"pin {pin['pin']} listed twice")
                pins[pin["pin"]] = tracks
        except (KeyError, TypeError, ValueError) as error:
            raise AccessError(f"{path}: garbled cell entry ({error!r})") from error
        if cell in found:
            raise AccessError(f"{path}: cell {cell} listed twice")
        layout = path.parent / gds
        if not layout.is_file():
            raise AccessError(f"{path}: {cell} names {gds}, which does not exist")
        if digest(layout) != sha:
            raise AccessError(f"{path}: {gds} changed since the figures were written; run vorsa build")
        found[cell] = pins

    for cell, names in expected.items():
        if cell not in found:
            raise AccessError(f"{path}: no figures for cell {cell}")
        if set(found[cell]) != set(names):
            raise AccessError(f"{path}: {cell} lists pins {sorted(found[cell])}, its schematic has {sorted(names)}")
    return {cell: found[cell] for cell in expected}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def signal_pins(root):
    from vorsa import facts, views

    expected = {}
    folder = Path(root) / "cells"
    for name in facts.drawn(folder):
        try:
            ports, _ = views.read_ports(folder / name / f"{name}.cdl", name)
        except (OSError, ValueError) as error:
            raise AccessError(f"pins of {name}: {error}") from error
        expected[name] = [port for port in ports if port not in SUPPLIES]
    return expected


def netlist_ports(path):
    """Signal ports of every subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            found[fields[1]] = [port for port in fields[2:] if "=" not in port and port not in SUPPLIES]
    if not found:
        raise AccessError(f"{path}: no .subckt")
    return found


def bench(path, expected, netlist=None):
    """Print the pins without access; the extracted netlist, when given, must list the same pins."""
    figures = read_figures(path, expected)
    if netlist:
        for cell, ports in netlist_ports(netlist).items():
            if cell not in figures:
                raise AccessError(f"{netlist}: cell {cell} has no pin access figures")
            if set(ports) != set(figures[cell]):
                raise AccessError(f"{netlist}: {cell} has ports {sorted(ports)}, the figures list {sorted(figures[cell])}")
    missing = 0
    for cell, pins in figures.items():
        for pin, tracks in sorted(pins.items()):
            places = " ".join(f"{track['x_um']:.2f}:{'+'.join(track['exits'])}" for track in tracks) or "none"
            print(f"{cell:<10} {pin:<4} {places}")
            missing += not tracks
    print(f"pins_without_access = {missing}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vorsa.access")
    parser.add_argument("gds", nargs="*", type=Path, help="measure these GDS files")
    parser.add_argument("--bench", action="store_true",
                        help="signoff command bench: read the figures that vorsa build wrote")
    parser.add_argument("--figures", type=Path, default=FIGURES)
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST") or None,
                        help="extracted netlist whose ports the figures must cover (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    root = Path.cwd()

    try:
        if args.bench:
            bench(args.figures, signal_pins(root), args.netlist)
            return 0
        if not args.gds:
            parser.error("name GDS files or give --bench")
        from vorsa import rules
        from vorsa.build import RULES

        limits = AccessRules.from_table(rules.load(RULES))
        for path in args.gds:
            result = measure(path, limits)
            for pin in result.pins:
                places = " ".join(f"{t.x_um:.2f}:{'+'.join(t.exits)}" for t in pin.tracks) or "none"
                print(f"{result.cell:<10} {pin.pin:<4} offset {pin.offset_um:.3f}  {places}")
    except (AccessError, RuleError) as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
