# ==============================================================================
# compare.py  Library cells beside the kit's, from Liberty
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

from vorsa import facts
from vorsa.verilog import LibertyError, numbers, parse

ROOT = Path(__file__).resolve().parent.parent
OURS = ROOT / "lib" / "vorsa_tt_3p30V_25C.lib"
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SLEW_NS = 0.0966
LOAD_PF = 0.010


def interpolate(group, slew, load):
    """Bilinear value of a 2-D table at (slew, load), inside its index range."""
    index_1 = numbers(group.attributes.get("index_1", []))
    index_2 = numbers(group.attributes.get("index_2", []))
    rows = [numbers(row) for row in group.attributes.get("values", [])]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{group.kind} table does not match its indices")

    def bracket(index, value):
        if not index[0] <= value <= index[-1]:
            raise LibertyError(f"{value} lies outside the table index {index[0]} to {index[-1]}")
        for k in range(len(index) - 1):
            if index[k] <= value <= index[k + 1]:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        return len(index) - 2, 1.0

    i, u = bracket(index_1, slew)
    j, v = bracket(index_2, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def cell_of(library, name):
    for cell in library.each("cell"):
        if cell.name == name:
            return cell
    raise LibertyError(f"no cell {name} in {library.name}")


def figures(library, name, pin, output="Y", when=None):
    """Area, delay, energy and leakage of one arc at the stated point."""
    cell = cell_of(library, name)
    out = next((p for p in cell.each("pin") if p.name == output), None)
    if out is None:
        raise LibertyError(f"{name} has no pin {output}")
    delays, energies = {}, []
    for timing in out.each("timing"):
        if timing.attributes.get("related_pin") != pin:
            continue
        if when is not None and timing.attributes.get("when", "") not in when:
            continue
        for edge in ("cell_rise", "cell_fall"):
            for group in timing.each(edge):
                delays[edge] = interpolate(group, SLEW_NS, LOAD_PF)
    for power in out.each("internal_power"):
        if power.attributes.get("related_pin") != pin:
            continue
        if when is not None and power.attributes.get("when", "") not in when:
            continue
        for edge in ("rise_power", "fall_power"):
            for group in power.each(edge):
                energies.append(interpolate(group, SLEW_NS, LOAD_PF))
    if set(delays) != {"cell_rise", "cell_fall"} or len(energies) != 2:
        raise LibertyError(f"{name}: arc {pin} -> {output} lacks a rise or fall table")
    return {
        "area": float(cell.attributes["area"]),
        "rise": delays["cell_rise"],
        "fall": delays["cell_fall"],
        "energy": sum(energies) / 2,
        "leakage": float(cell.attributes["cell_leakage_power"]),
    }


def c_elements():
    """Cells that store one output Y from the inputs A and B."""
    return [cell.name for cell in facts.every().values()
            if cell.sequential and cell.outputs == ("Y",) and {"A", "B"} <= set(cell.inputs)]


def c_element_whens(name):
    """The `when` of the arcs A to Y that hold B at the level that lets Y move and every reset pin high."""
    from vorsa import lib

    cell = lib.CELLS[name]
    found = []
    for sense, level in (("rise", 1), ("fall", 0)):
        side = {pin: 1 for pin in lib.reset_pins(cell)} | {"B": level}
        arcs = [arc for arc in cell.arcs if arc.pin == "A" and arc.output == "Y" and getattr(arc, sense)
                and lib.allows(arc.when, side)]
        if len(arcs) != 1:
            raise LibertyError(f"{name}: {len(arcs)} arcs A to Y {sense} allow {side}, not one")
        found.append(arcs[0].when)
    return tuple(found)


def row(label, values):
    return (f"| {label} | {values['area']:.2f} | {values['rise'] * 1000:.1f} | {values['fall'] * 1000:.1f} "
            f"| {values['energy'] * 1000:.2f} | {values['leakage']:.3g} |")


def report(ours_path=OURS, kit_path=None):
    kit_path = kit_path or Path(os.environ.get("PDK_ROOT", "")) / KIT
    ours, kit = parse(Path(ours_path).read_text()), parse(Path(kit_path).read_text())
    header = ("| Cell | Area (um2) | Rise delay (ps) | Fall delay (ps) | Internal energy (fJ) | Leakage (pW) |\n"
              "|---|---|---|---|---|---|")
    peers = [header]
    peered = [cell for cell in facts.every().values() if cell.kit_peer]
    for cell in peered:
        name, peer, pin = cell.name, cell.kit_peer, cell.inputs[0]
        peers.append(row(f"{name} (3.3 V)", figures(ours, name, pin)))
        peers.append(row(f"{peer} (1.2 V)", figures(kit, peer, pin)))
    c_rows = [header]
    for name in c_elements():
        c_rows.append(row(name, figures(ours, name, "A", when=c_element_whens(name))))
    return "\n\n".join([
        "<!-- Generated by python3 -m vorsa.compare from lib/vorsa_tt_3p30V_25C.lib and the kit's Liberty; do not edit. -->",
        "# vorsa Cells Beside the Kit's",
        "The vorsa cells are thick-oxide cells at 3.3 V, and the kit's sg13g2 standard cells are thin-oxide cells at "
        "1.2 V, so the comparison shows what the hardened template costs and is not a like-for-like race. "
        "Every figure is read from Liberty by bilinear interpolation at an input slew of "
        f"{SLEW_NS} ns and an output load of {LOAD_PF * 1000:.0f} fF. The vorsa figures come from "
        "lib/vorsa_tt_3p30V_25C.lib, written by `vorsa lib --corner tt --update` on the netlists of "
        "`signoff extract`, and the kit's from its sg13g2_stdcell_typ_1p20V_25C.lib. Internal energy is the mean "
        "of the rise and fall internal energy of the arc and leaves out the energy that charges the load. "
        "Leakage is the cell's mean leakage over its states, leaving out those with one of two reset pins low alone.",
        "## 1. Combinational Cells",
        f"The following table sets {' and '.join(cell.name for cell in peered)} (arc A to Y) beside the kit's "
        "cells of the same function at their own typical corner.",
        "\n".join(peers),
        "## 2. C-Elements",
        "The following table sets the DICE-like c2h_x1 beside the classic c2_x1, for the arc A to Y with the side "
        "input B in the state that lets Y move and every reset pin high.",
        "\n".join(c_rows),
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vorsa.compare")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "compare.md")
    args = parser.parse_args(argv)
    args.out.write_text(report())
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
