# ==============================================================================
# build.py  GDS, LEF, CDL and the template report
# ==============================================================================

import os
import re
import shutil
from pathlib import Path

from vorsa import access, facts, rules, spacing, ties, views
from vorsa.layout import Template

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sg13g2_hv.toml"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def kit_area(pdk_root, macro):
    """Area in um2 of a kit cell, read from the kit's LEF."""
    text = (Path(pdk_root) / KIT_LEF).read_text()
    match = re.search(rf"MACRO {macro}\n(?:.*\n)*?\s*SIZE ([\d.]+) BY ([\d.]+) ;", text)
    if not match:
        raise ValueError(f"kit LEF has no SIZE for {macro}")
    return float(match.group(1)) * float(match.group(2))


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def check_pairs(table, root=None):
    """Every redundant node pair names a cell folder and two storage nodes of its facts and schematic."""
    names = facts.folders(root)
    for cell, entry in table.node_pairs.items():
        if cell not in names:
            raise ValueError(f"node_pairs names {cell}, which has no cell folder")
        found = facts.load(cell, root)
        nets = views.read_nets(found.cdl, cell)
        for pair in entry.value:
            missing = [net for net in pair[:2] if net not in nets]
            if missing:
                raise ValueError(f"node_pairs of {cell}: {', '.join(missing)} not in its schematic")
            loose = [net for net in pair[:2] if net not in found.storage]
            if loose:
                raise ValueError(f"node_pairs of {cell}: {', '.join(loose)} not among its storage nodes")


def check_ties(name, figures, table):
    """Tie figures of one cell against the hardening rules; raises on the first breach."""
    limits = {"p": table["tap_distance_pwell_um"], "n": table["tap_distance_nwell_um"]}
    pitch = table["ring_contact_pitch_um"]
    for well in ("p", "n"):
        figure = figures.well(well)
        if figure.ring_contact_um > pitch + 1e-9:
            raise ValueError(f"{name}: {well} tie Activ lies {figure.ring_contact_um:.3f} um from a contact, past ring_contact_pitch_um = {pitch}")
        if figure.tap_distance_um is not None and figure.tap_distance_um > limits[well] + 1e-9:
            raise ValueError(f"{name}: {well} diffusion lies {figure.tap_distance_um:.3f} um from a tie contact, past {limits[well]}")


def check_pins(cell, ports, directions):
    """The facts file, the CDL and the layout script name the same pins, in the same order."""
    if list(cell.pins) != ports:
        raise ValueError(f"{cell.name}: facts pins {list(cell.pins)} differ from the CDL ports {ports}")
    wrong = [pin for pin, kind in cell.pins.items() if facts.CDL_DIRECTIONS[kind] != directions[pin]]
    if wrong:
        raise ValueError(f"{cell.name}: directions of {', '.join(wrong)} differ between the facts and the CDL")


def check_storage(cell):
    """Every storage node of the facts is an inner net of the CDL."""
    nets = views.read_nets(cell.cdl, cell.name)
    missing = [node for node in cell.storage if node not in nets]
    if missing:
        raise ValueError(f"{cell.name}: storage nodes {', '.join(missing)} are not nets of {cell.cdl.name}")


def build(names, out=ROOT / "build", update=False):
    table = rules.load(RULES)
    library = facts.every()
    directions = {}
    for name, cell in library.items():
        ports, directions[name] = views.read_ports(cell.cdl, name)
        check_pins(cell, ports, directions[name])
        check_storage(cell)
    check_pairs(table)
    template = Template(table)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "doc").mkdir(parents=True, exist_ok=True)

    drawn = {}
    for name in names:
        cell = facts.draw(name, template)
        if list(library[name].pins) != cell.ports:
            raise ValueError(f"{name}: layout ports {cell.ports} differ from the CDL ports {list(library[name].pins)}")
        cell.write(out / "gds" / f"{name}.gds")
        (out / "lef" / f"{name}.lef").write_text(views.cell_lef(cell, directions[name]))
        drawn[name] = cell

    # library views over every cell, drawn now or before
    (out / "lef" / "vorsa_site.lef").write_text(views.site_lef(template))
    (out / "vorsa.cdl").write_text(views.library_cdl(cell.cdl for cell in library.values()))
    # A cell not named now is drawn again and its GDS rewritten, so that the report and
    # the tie figures both come from the layout scripts as they stand.
    every = {name: drawn.get(name) or facts.draw(name, template) for name in facts.drawn()}
    figures, pins = {}, []
    limits = access.AccessRules.from_table(table)
    for name, cell in every.items():
        gds = out / "gds" / f"{name}.gds"
        if name not in drawn:
            cell.write(gds)
        figures[name] = ties.measure(gds)
        check_ties(name, figures[name], table)
        pins.append((gds, access.measure(gds, limits)))

    # Pins without access and pairs below the rule are written down, never raised, so
    # that signoff judges them.
    access.write_figures(out / "access.json", pins)
    measured = {}
    for name in table.node_pairs:
        if name not in every:
            continue
        try:
            measured[name] = spacing.measure(out / "gds" / f"{name}.gds", library[name].cdl, name)
        except spacing.SpacingError as error:
            measured[name] = error
    (out / "doc" / "template.md").write_text(
        report(table, template, every, figures, library, [found for _, found in pins], measured))

    # only the views written now, so that a LEF left in build/ by a removed folder stays out
    if update:
        for name in ["vorsa_site", *drawn]:
            shutil.copy(out / "lef" / f"{name}.lef", ROOT / "lef" / f"{name}.lef")
        shutil.copy(out / "doc" / "template.md", ROOT / "doc" / "template.md")
    return drawn


# ------------------------------------------------------------------------------
# Template report
# ------------------------------------------------------------------------------

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report(table, template, drawn, tie_figures, library, pin_access, measured):
    pdk_root = os.environ.get("PDK_ROOT", "")
    figures = template.figures()
    stack = [
        ("Substrate strip (P+) and VSS rail, centred on", "0"),
        ("pSD top of the substrate strip", figures["psd_low_top"]),
        ("NMOS Activ", f"{figures['nmos_bottom']} to {figures['nmos_top']}"),
        ("NMOS gate contacts, lower edge", figures["gate_contact_n"]),
        ("Via1 of the pin landings, centred on", template.landing_y / 1000),
        ("P+ ring inner side", f"{figures['ring_p']} to {figures['ring_p_top']}"),
        ("pSD of the P+ ring inner side", f"{template.psd_ring[0] / 1000} to {template.psd_ring[1] / 1000}"),
        ("Inner Metal2 joins over the band, centres",
         f"{template.join_floor / 1000} + k * {template.metal2_pitch / 1000}"),
        ("NWell edge", figures["nwell_edge"]),
        ("N+ ring inner side", f"{figures['ring_n']} to {figures['ring_n_top']}"),
        ("pSD of the PMOS row", f"{figures['psd_pmos_bottom']} to {figures['psd_pmos_top']}"),
        ("PMOS gate contacts, lower edge", figures["gate_contact_p"]),
        ("PMOS Activ", f"{figures['pmos_bottom']} to {figures['pmos_top']}"),
        ("Well strip (N+) and VDD rail, centred on", template.height / 1000),
        ("NWell top, above the cell", figures["nwell_top"]),
    ]
    edges = [
        ("Vertical ring side, half width", template.side / 2000),
        ("pSD leg over a P+ ring side, half width", figures["psd_leg"]),
        ("NWell past the cell edge", figures["nwell_side"]),
        ("ThickGateOx past the cell edge (x, y)", f"{figures['tgo_x']}, {figures['tgo_y']}"),
        ("Least distance of NMOS Activ from the cell edge", figures["nmos_edge"]),
        ("Least distance of an NMOS gate from the cell edge", figures["ngate_edge"]),
        ("Least distance of PMOS Activ from the cell edge", figures["pmos_edge"]),
        ("Least distance of a PMOS gate from the cell edge", figures["pgate_edge"]),
    ]
    chosen = [
        (name, entry.value, f"{entry.refines} = {table.kit_values[entry.refines]}" if entry.refines else "none",
         entry.sense or "", entry.reason)
        for name, entry in table.template.items()
    ]
    hardening = [
        (name, entry.value, f"{entry.refines} = {table.kit_values[entry.refines]}", entry.sense, entry.reason)
        for name, entry in table.hardening.items()
    ]
    policies = [(name, entry.value, entry.reason) for name, entry in table.policy.items()]

    cells_rows = []
    for name, cell in drawn.items():
        area = cell.width * template.height / 1e6
        peer = library[name].kit_peer
        if peer:
            kit = kit_area(pdk_root, peer)
            beside = f"{peer}, {kit:.2f} um2 ({area / kit:.2f} times)"
        else:
            beside = "none"
        count = len(cell.transistors)
        cells_rows.append((name, cell.sites, f"{cell.width / 1000:.2f}", f"{area:.2f}", count, beside))

    counts = {name: len(cell.transistors) for name, cell in drawn.items()}
    # the two-C-element bit of the paper: two c2_x1, one nor2_x1 and one inv_x1
    parts = {"c2_x1": 2, "nor2_x1": 1, "inv_x1": 1}
    undrawn = [name for name in parts if name not in counts]
    two_c = sum(number * counts.get(name, 4) for name, number in parts.items())
    reset_devices = 2 * 2
    stand_in = (f", counting four transistors for {' and '.join(undrawn)}, which "
                f"{'is' if len(undrawn) == 1 else 'are'} not drawn yet" if undrawn else "")
    # rbit_x1: foot and pull-up of each stage on its own pin, and the write gate and keeper leg on the other
    register_text = ""
    if "rbit_x1" in counts:
        register_text = (f"The hardened rbit_x1 takes {counts['rbit_x1']} transistors, of which 8 reset a half of "
                         "its storage and 8 block a write while the other half is reset. ")
    rule = table["node_spacing_um"]
    pair_rows, apart, unmeasured, undrawn = [], [], [], []
    for name, entry in table.node_pairs.items():
        if name not in drawn:
            undrawn.append(name)
            continue
        strip = drawn[name].strips[0]
        if isinstance(measured[name], Exception):
            unmeasured.append(f"{name} ({' '.join(str(measured[name]).split())})")
            for first, second, relation in entry.value:
                script = strip.spacing(first, second, relation) / 1000
                pair_rows.append((name, f"{first}, {second}", relation, f"{script:.3f}", "not measured", rule,
                                  "none", "not measured"))
            continue
        for pair in spacing.study(measured[name], entry.value, rule):
            script = strip.spacing(pair.first, pair.second, pair.relation) / 1000
            if abs(script - pair.spacing_um) > 0.001:
                apart.append(f"{pair.first} and {pair.second} of {name}")
            pair_rows.append((name, f"{pair.first}, {pair.second}", pair.relation, f"{script:.3f}",
                              f"{pair.spacing_um:.3f}", rule, f"{pair.margin_um:.3f}", "yes" if pair.flagged else "no"))
    agreement = ("The two spacings agree within 1 nm for every pair."
                 if not apart else f"The two spacings differ by more than 1 nm for {', '.join(apart)}.")
    if unmeasured:
        agreement += f" No spacing was measured for {', '.join(unmeasured)}."
    if undrawn:
        agreement += f" The pairs of {', '.join(undrawn)} are not listed, because it has no layout yet."

    def figure(value):
        return "none" if value is None else f"{value:.2f}"

    tie_rows = []
    for name, found in tie_figures.items():
        p, n = found.p, found.n
        tie_rows.append((name, figure(p.ring_contact_um), figure(n.ring_contact_um),
                         figure(p.tap_distance_um), figure(n.tap_distance_um)))

    access_rows, without = [], 0
    for found in pin_access:
        for pin in found.pins:
            places = ", ".join(f"{track.x_um:.2f} ({' and '.join(track.exits)})" for track in pin.tracks) or "none"
            access_rows.append((found.cell, pin.pin, f"{pin.offset_um:.3f}", places))
            without += not pin.tracks

    return "\n\n".join([
        "<!-- " + views.GENERATED + " -->",
        "# vorsa Row Template",
        "Every row cell of vorsa is drawn on one ringed thick-oxide template. "
        "A P+ guard ring encloses the NMOS row and an N+ guard ring encloses the PMOS row. "
        "The outer sides of both rings lie under the rails, and the vertical sides lie centred on the cell edges, "
        "so abutted cells share them in every flip. Gates are straight and split at the rings, "
        "and each input joins its NMOS and PMOS gate contacts on Metal1.",
        "These figures were made by `vorsa build --all` from rules/sg13g2_hv.toml, with the kit rule values read from "
        f"{table.values_path.name} of the {table.kit} KLayout DRC deck.",
        "## 1. Devices",
        f"The cells use sg13_hv_nmos at a gate length of {template.ln / 1000:.2f} um and sg13_hv_pmos at "
        f"{template.lp / 1000:.2f} um, under ThickGateOx, at a nominal supply of 3.3 V. "
        "The SG13G2 Process Specification (Sections 2.4 and 2.5) rates VGS = 3.3 V at gate lengths of at least "
        "0.6 um (NMOS) and 0.5 um (PMOS), so every device is drawn at its rated length. "
        "The vorsa architecture gave 0.45 um for both, which is below that rating, and the rule table replaced it "
        "(doc/design_review.rst, case S2). The loader rejects a shorter gate length. "
        "Note that the rating is stated at 27 °C. The ss corner (3.0 V, 125 °C) lies outside that condition, "
        "and the planned ff corner at 3.6 V exceeds the rated VGS at any gate length (doc/design_review.rst, case T7).",
        "## 2. Chosen Template Figures",
        "The following table lists the template figures written in the rule table, with their reasons. "
        "A figure that stands on a kit rule names it, and the loader rejects a value looser than that rule.",
        _table(["Entry", "Value (um)", "Kit rule", "Sense", "Reason"], chosen),
        "## 3. Vertical Stack",
        "The following table gives the y positions in um that the template derives from the chosen figures and the kit rules. "
        "They are the same in every cell.",
        _table(["Layer or region", "y (um)"], stack),
        "The following table gives the horizontal figures at every cell edge.",
        _table(["Figure", "um"], edges),
        "## 4. Hardening Rules",
        "The following table lists the hardening rules, each with the kit rule that it refines and the sense in which it may only be tighter.",
        _table(["Entry", "Value (um)", "Kit rule", "Sense", "Reason"], hardening),
        "## 5. Policies",
        "The following table lists the template policies.",
        _table(["Policy", "Choice", "Reason"], policies),
        "## 6. Cells",
        "The following table gives the size and transistor count of each cell, beside the kit's thin-oxide cell of the same function "
        "(area from the kit's LEF).",
        _table(["Cell", "Sites", "Width (um)", "Area (um2)", "Transistors", "Kit cell"], cells_rows),
        "Section 3.2 of the reference paper (Improving the Soft-Error Tolerance of Self-Timed Circuits) gives "
        "30 transistors for the register bit of two C-elements and 44 for the single-stage RS bit with enable. "
        f"The same two-C-element bit built from this library (two c2_x1, one nor2_x1 and one inv_x1{stand_in}) takes "
        f"{two_c} transistors, of which {reset_devices} are the reset devices that the paper's bit does not have. "
        f"{register_text}The counts are compared and not gated.",
        "## 7. Redundant Node Pairs",
        "A double strike flips a cell only through junctions that collect: the NMOS drains of a node that is high "
        "and the PMOS drains of a node that is low. The spacing of a pair is therefore the least distance between "
        "NMOS drains or between PMOS drains where its two nodes hold the same value, and between the NMOS drains "
        "of one and the PMOS drains of the other where they hold opposite values. Every NMOS diffusion of the "
        f"template lies at least {(template.pmos_bottom - template.nmos_top) / 1000:.2f} um from every PMOS diffusion. "
        "The script spacing is taken from the diffusions that the layout script draws for each net. "
        "The measured spacing is taken from the built GDS by `python3 -m vorsa.spacing CELL`, which derives the MOS "
        "layers as the kit's LVS deck does and compares the extracted netlist with the cell's CDL, so that every net "
        "is named by the comparison. The junctions of a net are its NMOS and PMOS S/D shapes, and the measured "
        "spacing is the exact distance between their polygons. The margin is the measured spacing, rounded down "
        "to whole nanometres, less the rule, "
        "a pair below the rule is flagged, and `--bench` prints the least margin of the cell as spacing_margin_um. "
        f"The following table gives both spacings for every pair of the rule table. {agreement}",
        _table(["Cell", "Pair", "Values", "Script (um)", "Measured (um)", "Rule (um)", "Margin (um)", "Below rule"],
               pair_rows),
        "## 8. Ties",
        "The following table gives the tie figures that `vorsa build` measures on each built GDS and holds to the "
        f"hardening rules: the distance along tie Activ from any point to its nearest contact (rule {table['ring_contact_pitch_um']} um), "
        "counted in 10 nm steps inside the cell boundary, and the straight distance from any MOS diffusion to a tie "
        f"contact of its own well (rules {table['tap_distance_pwell_um']} um for NMOS and {table['tap_distance_nwell_um']} um for PMOS).",
        _table(["Cell", "P+ ring to contact (um)", "N+ ring to contact (um)", "NMOS to tie (um)", "PMOS to tie (um)"], tie_rows),
        "## 9. Pin Access",
        "Signal pins are drawn on Metal1 over the Metal2 tracks (x = "
        f"{template.pin_offset / 1000} + k * {template.site / 1000} um). In the C-elements each pin is a landing "
        "beside its gate or drain bar with its Via1 on a horizontal track, and every inner Metal2 join that crosses "
        "a pin track lies beyond the landing from the cell edge that the pin leaves by. "
        "`vorsa build` measures the access of every pin on each built GDS. A track gives access when a Via1 of V1.a "
        "fits in the Metal1 of the pin's net with V1.c on every side and V1.c1 on two opposite sides, and a Metal2 wire "
        "of least width on the track runs from that Via1 to the lower or upper cell edge at Mn.b or more from the "
        "Metal2 of every other net. The following table gives the distance of each pin shape from its nearest track "
        "and the tracks that give access, with the edge that the wire reaches. "
        + ("Every signal pin offers access. " if not without else f"{without} of {len(access_rows)} signal pins offer no access. ")
        + "The bench pin_access prints the count of pins without access, and the spec row pin_access of "
        "signoff/vorsa.toml holds it at 0.",
        _table(["Cell", "Pin", "Offset from track (um)", "Tracks with access, x (um)"], access_rows),
        "",
    ])
