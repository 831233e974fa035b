# ==============================================================================
# layout.py  Row template and drawing helpers in klayout.db
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary":  (189, 4),
}

SUPPLIES = ("VDD", "VSS")


# ------------------------------------------------------------------------------
# Reading a built cell
# ------------------------------------------------------------------------------

def read_cell(path, error):
    """Layout and top cell of a one-cell GDS at 1 nm; error is the exception class to raise."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: not readable as a layout ({problem})") from problem
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: {len(tops)} top cells, expected one")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise error(f"{path}: database unit {layout.dbu} um, expected 0.001")
    return layout, tops[0]


def read_layer(layout, top, name, path, needed, error):
    """Every shape of one layer; a needed layer that is absent or empty raises error."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        if name in needed:
            raise error(f"{path}: no {name} layer {LAYERS[name]}")
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    if name in needed and region.is_empty():
        raise error(f"{path}: {name} layer {LAYERS[name]} is empty")
    return region


def nm(value_um):
    return int(round(value_um * 1000))


# ------------------------------------------------------------------------------
# Template stack
# ------------------------------------------------------------------------------

class Template:
    """Vertical stack and x limits of the ringed row template, in nm."""

    def __init__(self, rules):
        self.rules = rules
        r = {key: nm(value) for key, value in rules.kit_values.items()}
        t = {key: nm(entry.value) for key, entry in rules.template.items()}
        h = {key: nm(entry.value) for key, entry in rules.hardening.items()}
        self.r, self.t, self.h = r, t, h

        self.site = t["site_width_um"]
        self.height = t["height_um"]
        self.rail = t["rail_width_um"]
        self.pin_offset = t["pin_offset_um"]
        self.track_pitch = t["track_pitch_um"]
        self.wire = t["wire_width_um"]
        self.pin = t["pin_width_um"]
        self.metal2 = t["metal2_width_um"]
        self.metal2_end = t["metal2_endcap_um"]
        self.ln = h["gate_length_nmos_um"]
        self.lp = h["gate_length_pmos_um"]
        self.ring = h["ring_width_um"]
        self.side = h["ring_side_width_um"]
        self.wn = t["nmos_width_um"]
        self.wp = t["pmos_width_um"]
        self.contact = r["Cnt_a"]
        self.metal1_area = round(rules.kit_values["M1_d"] * 1e6)
        self.pad = r["Cnt_a"] + 2 * r["Cnt_d"]

        # strips centred on the rails
        self.strip_half = self.ring // 2

        # NMOS row and its gate contacts
        self.psd_low_top = self.strip_half + r["pSD_c1"]
        self.nmos_bottom = self.psd_low_top + r["pSD_j1"]
        self.nmos_top = self.nmos_bottom + self.wn
        self.gate_contact_n = self.nmos_top + r["Cnt_e"]
        self.pad_n = (self.gate_contact_n - r["Cnt_d"], self.gate_contact_n + self.contact + r["Cnt_d"])

        # inner side of the P+ ring
        self.ring_p = max(self.pad_n[1] + r["Gat_d"], self.nmos_top + r["pSD_j1"] + r["pSD_c1"])
        self.ring_p_top = self.ring_p + self.ring
        self.psd_ring = (self.ring_p - r["pSD_c1"], self.ring_p_top + r["pSD_c1"])

        # NWell edge and inner side of the N+ ring
        self.nwell_edge = max(self.ring_p_top + r["NW_f1"], self.nmos_top + r["NW_d1"])
        self.ring_n = self.nwell_edge + r["NW_e1"]
        self.ring_n_top = self.ring_n + self.ring

        # PMOS gate contacts and row
        self.pad_p = (self.ring_n_top + r["Gat_d"], self.ring_n_top + r["Gat_d"] + self.pad)
        self.gate_contact_p = self.pad_p[0] + r["Cnt_d"]
        self.psd_pmos_bottom = self.ring_n_top + r["pSD_d1"]
        self.pmos_bottom = max(self.gate_contact_p + self.contact + r["Cnt_e"], self.psd_pmos_bottom + r["pSD_i1"])
        self.pmos_top = self.pmos_bottom + self.wp
        self.psd_pmos_top = self.pmos_top + r["pSD_i1"]

        # rows that run into the N+ strip under VDD
        strip_low = self.height - self.strip_half
        top_limit = min(strip_low - r["pSD_d1"], self.height - self.contact // 2 - r["Cnt_g1"])
        if self.psd_pmos_top > top_limit:
            raise ValueError(f"height {self.height} nm leaves no room for the PMOS pSD (needs {self.psd_pmos_top} <= {top_limit})")
        if self.pmos_top + r["Gat_c"] + r["Gat_d"] > strip_low:
            raise ValueError("PMOS gate end cap runs into the N+ strip")

        # horizontal Metal1 tracks under the NMOS row and over the PMOS row
        low = self.rail // 2 + r["M1_e"]
        self.under_track = (low, low + r["M1_a"])
        high = self.height - self.rail // 2 - r["M1_e"]
        self.over_track = (high - r["M1_a"], high)
        self.n_contact_floor = self.under_track[1] + r["M1_b"] + r["M1_c1"] - r["Cnt_c"]
        self.p_contact_roof = self.over_track[0] - r["M1_b"] - r["M1_c1"] + r["Cnt_c"]

        # Metal1 of a contact column in each strip row
        self.n_column = self.column_span(self.n_contact_floor, self.nmos_top)
        self.p_column = self.column_span(self.pmos_bottom, self.p_contact_roof)

        # pin landings: a Via1 on a horizontal track, clear of the NMOS contact columns
        self.via_rise = r["V1_a"] // 2 + r["V1_c1"]
        self.landing_y = self.on_track(self.n_column[1] + r["M1_b"] + self.via_rise)

        # inner Metal2 joins; the lowest over the band clears a Metal2 exit down from a landing
        self.metal2_pitch = self.metal2 + r["Mn_b"]
        self.exit_gap = r["V1_a"] // 2 + self.metal2_end + r["Mn_b"] + self.metal2 // 2
        self.join_floor = self.landing_y + self.exit_gap

        # outer layers
        self.psd_leg = max(r["pSD_a"] // 2, self.side // 2 + r["pSD_c1"])
        self.nwell_top = self.height + self.strip_half + r["NW_e1"]
        self.nwell_side = self.side // 2 + r["NW_e1"]
        self.tgo_x = self.side // 2 + r["TGO_a"]
        self.tgo_y = self.strip_half + r["TGO_a"]

        # x limits of devices from a cell edge
        self.nmos_edge = self.psd_leg + r["pSD_d"]
        self.ngate_edge = self.psd_leg + r["pSD_j1"]
        self.pmos_edge = self.side // 2 + r["Act_b"]
        self.pgate_edge = self.side // 2 + r["pSD_d1"] + r["pSD_i1"]

    def contact_centres(self, y1, y2):
        """Centres of the contacts that fit a column between y1 and y2 (Activ edges)."""
        r = self.r
        pitch = r["Cnt_a"] + r["Cnt_b"]
        room = y2 - y1 - 2 * r["Cnt_c"]
        count = (room + r["Cnt_b"]) // pitch
        if count < 1:
            return []
        span = count * r["Cnt_a"] + (count - 1) * r["Cnt_b"]
        start = y1 + (y2 - y1 - span) // 2
        start -= start % 5
        return [start + r["Cnt_a"] // 2 + k * pitch for k in range(count)]

    def on_track(self, y):
        """Lowest horizontal routing track at or above y."""
        return -(-y // self.track_pitch) * self.track_pitch

    def column_span(self, y1, y2):
        centres = self.contact_centres(y1, y2)
        if not centres:
            raise ValueError(f"no room for a contact between {y1} and {y2}")
        end = self.r["Cnt_a"] // 2 + self.r["M1_c1"]
        return centres[0] - end, centres[-1] + end

    # inner Metal2 join heights
    def band(self, slot):
        """Join over the band between the rings; slot 0 is the lowest that clears pin exits."""
        return self.join_floor + slot * self.metal2_pitch

    def over_nmos(self, slot):
        return self._over_row(self.n_column, slot)

    def over_pmos(self, slot):
        return self._over_row(self.p_column, slot)

    def _over_row(self, column, slot):
        y = column[0] + self.via_rise + slot * self.metal2_pitch
        if y + self.via_rise > column[1]:
            raise ValueError(f"Metal2 join slot {slot} at {y} nm leaves the contact columns ({column[0]} to {column[1]})")
        return y

    def figures(self):
        """Every derived template figure in um, for the report."""
        names = [
            "strip_half", "psd_low_top", "nmos_bottom", "nmos_top", "gate_contact_n",
            "ring_p", "ring_p_top", "nwell_edge", "ring_n", "ring_n_top", "gate_contact_p",
            "psd_pmos_bottom", "pmos_bottom", "pmos_top", "psd_pmos_top", "psd_leg",
            "nwell_top", "nwell_side", "tgo_x", "tgo_y", "nmos_edge", "ngate_edge",
            "pmos_edge", "pgate_edge",
        ]
        return {name: getattr(self, name) / 1000 for name in names}


# ------------------------------------------------------------------------------
# Cell builder
# ------------------------------------------------------------------------------

@dataclass
class Wire:
    net: str
    box: db.Box
    layer: str = "Metal1"


class Strip:
    def __init__(self, edges):
        self.edges = edges
        self.gates = {}
        self.gate_nets = {}
        self.columns = {}
        self.diffusions = {}

    def x(self, index):
        return (self.edges[index] + self.edges[index + 1]) // 2

    def spacing(self, first, second, relation):
        """Least distance in nm between the drains of two nets that collect a double strike.

        Nodes that hold the same value collect through drains of one kind (both NMOS when high,
        both PMOS when low); nodes of opposite value through the NMOS drain of the high one and
        the PMOS drain of the low one.
        """
        for net in (first, second):
            if net not in self.diffusions:
                raise KeyError(f"no drawn diffusion for {net}")
        if relation == "same":
            kinds = (("n", "n"), ("p", "p"))
        elif relation == "opposite":
            kinds = (("n", "p"), ("p", "n"))
        else:
            raise ValueError(f"pair relation {relation!r} is not same or opposite")
        least = None
        for row_a, a in self.diffusions[first]:
            for row_b, b in self.diffusions[second]:
                if (row_a, row_b) not in kinds:
                    continue
                dx = max(0, b.left - a.right, a.left - b.right)
                dy = max(0, b.bottom - a.top, a.bottom - b.top)
                distance = math.hypot(dx, dy)
                least = distance if least is None else min(least, distance)
        if least is None:
            raise ValueError(f"{first} and {second} have no drains that collect as {relation}")
        return least

    def column(self, row, index, part=0):
        return self.columns[(row, index)][part]


@dataclass
class Transistor:
    kind: str
    gate: str
    width: int
    length: int


class CellLayout:
    """One row cell drawn on the template; coordinates in nm."""

    def __init__(self, template, name, sites, ports):
        self.template = template
        self.name = name
        self.sites = sites
        self.width = sites * template.site
        self.ports = list(ports)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.wires = []
        self.transistors = []
        self.labels = {}
        self.strips = []

    # primitives
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def metal(self, net, x1, y1, x2, y2, layer="Metal1"):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layers[layer]).insert(box)
        self.wires.append(Wire(net, box, layer))

    def contact_at(self, x, y):
        half = self.template.contact // 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def grid_x(self, column):
        return self.template.pin_offset + column * self.template.site

    # template frame
    def frame(self, solid_p=False, solid_n=False, pmos_psd=True):
        t, w, h = self.template, self.width, self.template.height
        side, half = t.side // 2, t.strip_half

        self.box("prBoundary", 0, 0, w, h)

        # rails with their strip contacts
        self.metal("VSS", 0, -t.rail // 2, w, t.rail // 2)
        self.metal("VDD", 0, h - t.rail // 2, w, h + t.rail // 2)
        for column in range(self.sites):
            self.contact_at(self.grid_x(column), 0)
            self.contact_at(self.grid_x(column), h)

        # P+ ring around the NMOS row
        if solid_p:
            self.box("Activ", -side, -half, w + side, t.ring_p_top)
        else:
            self.box("Activ", -side, -half, w + side, half)
            self.box("Activ", -side, t.ring_p, w + side, t.ring_p_top)
            self.box("Activ", -side, -half, side, t.ring_p_top)
            self.box("Activ", w - side, -half, w + side, t.ring_p_top)
        leg, enc = t.psd_leg, t.r["pSD_c1"]
        if solid_p:
            self.box("pSD", -leg, -half - enc, w + leg, t.psd_ring[1])
        else:
            self.box("pSD", -leg, -half - enc, w + leg, t.psd_low_top)
            self.box("pSD", -leg, t.psd_ring[0], w + leg, t.psd_ring[1])
            self.box("pSD", -leg, -half - enc, leg, t.psd_ring[1])
            self.box("pSD", w - leg, -half - enc, w + leg, t.psd_ring[1])

        # N+ ring around the PMOS row
        if solid_n:
            self.box("Activ", -side, t.ring_n, w + side, h + half)
        else:
            self.box("Activ", -side, h - half, w + side, h + half)
            self.box("Activ", -side, t.ring_n, w + side, t.ring_n_top)
            self.box("Activ", -side, t.ring_n, side, h + half)
            self.box("Activ", w - side, t.ring_n, w + side, h + half)
        if pmos_psd:
            edge = side + t.r["pSD_d1"]
            self.box("pSD", edge, t.psd_pmos_bottom, w - edge, t.psd_pmos_top)

        # wells and oxide
        self.box("NWell", -t.nwell_side, t.nwell_edge, w + t.nwell_side, t.nwell_top)
        self.box("ThickGateOx", -t.tgo_x, -t.tgo_y, w + t.tgo_x, h + t.tgo_y)

    # diffusion rows
    def contacts_along(self, x, y1, y2, skip_low=0):
        """Column of contacts inside the span y1..y2 (Activ edges); returns the Metal1 span."""
        r = self.template.r
        centres = self.template.contact_centres(y1, y2)[skip_low:]
        if not centres:
            raise ValueError(f"{self.name}: no room for a contact between {y1} and {y2}")
        for y in centres:
            self.contact_at(x, y)
        end = r["M1_c1"]
        return centres[0] - r["Cnt_a"] // 2 - end, centres[-1] + r["Cnt_a"] // 2 + end

    def row(self, kind, left, items):
        """Draw a diffusion row from its left Activ edge.

        items: ("c", net[, skip]) a contact column, ("g", net, pad_x) a gate with its pad centre,
        ("d", length) bare diffusion between two gates. Returns {net: [(x, y1, y2)]} of the
        contact columns and {gate net: pad box}.
        """
        t, r = self.template, self.template.r
        if kind == "n":
            y1, y2, length, pad = t.nmos_bottom, t.nmos_top, t.ln, t.pad_n
            contact_y = t.gate_contact_n
        else:
            y1, y2, length, pad = t.pmos_bottom, t.pmos_top, t.lp, t.pad_p
            contact_y = t.gate_contact_p
        x = left
        columns, gates = {}, {}
        for position, item in enumerate(items):
            if item[0] == "c":
                first = position == 0
                last = position == len(items) - 1
                lead = r["Cnt_c"] if first else r["Cnt_f"]
                trail = r["Cnt_c"] if last else r["Cnt_f"]
                centre = x + lead + r["Cnt_a"] // 2
                skip = item[2] if len(item) > 2 else 0
                low, high = self.contacts_along(centre, y1, y2, skip)
                columns.setdefault(item[1], []).append((centre, low, high))
                x += lead + r["Cnt_a"] + trail
            elif item[0] == "d":
                x += item[1]
            elif item[0] == "g":
                net, pad_x = item[1], item[2]
                gate_right = x + length
                if kind == "n":
                    self.box("GatPoly", x, y1 - r["Gat_c"], gate_right, pad[1])
                else:
                    self.box("GatPoly", x, pad[0], gate_right, y2 + r["Gat_c"])
                half = t.pad // 2
                self.box("GatPoly", min(x, pad_x - half), pad[0], max(gate_right, pad_x + half), pad[1])
                self.contact_at(pad_x, contact_y + r["Cnt_a"] // 2)
                gates.setdefault(net, []).append(pad_x)
                self.transistors.append(Transistor(kind, net, y2 - y1, length))
                x = gate_right
            else:
                raise ValueError(f"{self.name}: unknown row item {item!r}")
        self.box("Activ", left, y1, x, y2)
        return columns, gates

    # aligned strips
    def strip(self, left, slots):
        """Draw the NMOS and PMOS diffusion strips slot by slot from x = left.

        Each slot is (kind, nmos item, pmos item). kind "g": the items are gate nets,
        and both gates share the slot centre, so one Metal1 bar joins their pads.
        kind "c": the items are nets of a contact column. kind "b": bare diffusion
        between two gates (item "b"). kind "x": a diffusion break, item (left net,
        right net), or a plain contact net in a row that does not break there.
        None leaves the row without Activ in that slot. Returns a Strip.
        """
        t, r = self.template, self.template.r
        gate = max(t.ln, t.lp)
        inset = {"n": (gate - t.ln) // 2, "p": (gate - t.lp) // 2}
        rows = {"n": [slot[1] for slot in slots], "p": [slot[2] for slot in slots]}
        kinds = [slot[0] for slot in slots]

        def gated(row, index):
            return 0 <= index < len(slots) and kinds[index] == "g" and rows[row][index] is not None

        def need(row, index):
            item, kind = rows[row][index], kinds[index]
            if item is None or kind == "g":
                return 0
            lead = r["Cnt_f"] - inset[row] if gated(row, index - 1) else r["Cnt_c"]
            trail = r["Cnt_f"] - inset[row] if gated(row, index + 1) else r["Cnt_c"]
            if kind == "b":
                return max(r["Gat_b1"] - 2 * inset[row], 0)
            if kind == "x" and isinstance(item, tuple):
                return lead + 2 * r["Cnt_a"] + 2 * r["Cnt_c"] + r["Act_b"] + trail
            return lead + r["Cnt_a"] + trail

        widths = []
        for index, kind in enumerate(kinds):
            width = gate if kind == "g" else max(need("n", index), need("p", index))
            widths.append(-(-width // 10) * 10)
        edges = [left]
        for width in widths:
            edges.append(edges[-1] + width)

        result = Strip(edges)
        self.strips.append(result)
        for row in ("n", "p"):
            if row == "n":
                y1, y2, pad, contact_y = t.nmos_bottom, t.nmos_top, t.pad_n, t.gate_contact_n
                floor, roof = t.n_contact_floor, y2
            else:
                y1, y2, pad, contact_y = t.pmos_bottom, t.pmos_top, t.pad_p, t.gate_contact_p
                floor, roof = y1, t.p_contact_roof
            start = None
            for index, kind in enumerate(kinds):
                item = rows[row][index]
                x1, x2 = edges[index], edges[index + 1]
                if item is None:
                    if start is not None:
                        self.box("Activ", start, y1, x1, y2)
                        start = None
                    continue
                if start is None:
                    start = x1
                if kind == "g":
                    padless = isinstance(item, tuple)
                    item = item[0] if padless else item
                    length = t.ln if row == "n" else t.lp
                    g1, g2 = x1 + inset[row], x2 - inset[row]
                    if row == "n":
                        self.box("GatPoly", g1, y1 - r["Gat_c"], g2, pad[1])
                    else:
                        self.box("GatPoly", g1, pad[0], g2, y2 + r["Gat_c"])
                    centre = (x1 + x2) // 2
                    if not padless:
                        self.contact_at(centre, contact_y + r["Cnt_a"] // 2)
                        low, high = self.pad_span(row)
                        self.column_metal(item, centre, low, high)
                    self.transistors.append(Transistor(row, item, y2 - y1, length))
                    result.gates[(row, index)] = centre
                    result.gate_nets[(row, index)] = item
                    continue
                if kind == "b":
                    if item != "b":
                        result.diffusions.setdefault(item, []).append((row, db.Box(x1 - inset[row], y1, x2 + inset[row], y2)))
                    continue
                nets = item if isinstance(item, tuple) else (item,)
                xs = self._contact_xs(kind, row, nets, index, x1, x2, gated, inset, rows)
                edge = r["Cnt_a"] // 2 + r["Cnt_c"]
                for part, (net, x) in enumerate(zip(nets, xs)):
                    low, high = self.contacts_along(x, floor, roof)
                    self.column_metal(net, x, low, high)
                    result.columns.setdefault((row, index), []).append((net, x, low, high))
                    left_end = x1 - inset[row] if gated(row, index - 1) else x1
                    right_end = x2 + inset[row] if gated(row, index + 1) else x2
                    if len(nets) == 2:
                        left_end, right_end = (left_end, x + edge) if part == 0 else (x - edge, right_end)
                    result.diffusions.setdefault(net, []).append((row, db.Box(left_end, y1, right_end, y2)))
                if len(nets) == 2:
                    self.box("Activ", start, y1, xs[0] + r["Cnt_a"] // 2 + r["Cnt_c"], y2)
                    start = xs[1] - r["Cnt_a"] // 2 - r["Cnt_c"]
            if start is not None:
                self.box("Activ", start, y1, edges[-1], y2)
        return result

    def _contact_xs(self, kind, row, nets, index, x1, x2, gated, inset, rows):
        r, half = self.template.r, self.template.r["Cnt_a"] // 2

        def margins(members):
            lead = max([r["Cnt_f"] - inset[m] for m in members if gated(m, index - 1)] or [r["Cnt_c"]])
            trail = max([r["Cnt_f"] - inset[m] for m in members if gated(m, index + 1)] or [r["Cnt_c"]])
            return lead, trail

        # a break is placed for its own row; a single column lines up on both rows
        if len(nets) == 2:
            lead, trail = margins([row])
            return x1 + lead + half, x2 - trail - half
        present = [m for m in ("n", "p") if rows[m][index] is not None and not isinstance(rows[m][index], tuple)]
        lead, trail = margins(present)
        left_gate = any(gated(m, index - 1) for m in present)
        right_gate = any(gated(m, index + 1) for m in present)
        if left_gate and right_gate:
            return ((x1 + x2) // 2,)
        if left_gate:
            return (x1 + lead + half,)
        return (x2 - trail - half,)

    def bridge(self, row, first, last, strip):
        """Poly in the gate-contact row joining two gates of one net."""
        t = self.template
        pad = t.pad_n if row == "n" else t.pad_p
        self.box("GatPoly", strip.edges[first], pad[0], strip.edges[last + 1], pad[1])

    def via(self, net, x, y):
        half = self.template.r["V1_a"] // 2
        self.box("Via1", x - half, y - half, x + half, y + half)

    def track(self, net, xs, y):
        """Inner Metal2 join at height y, with a Via1 on each listed x."""
        t = self.template
        reach = t.r["V1_a"] // 2 + t.metal2_end
        self.metal(net, min(xs) - reach, y - t.metal2 // 2, max(xs) + reach, y + t.metal2 // 2, layer="Metal2")
        for x in xs:
            self.via(net, x, y)

    # wiring helpers
    def column_metal(self, net, x, y1, y2):
        half = self.template.wire // 2
        self.metal(net, x - half, y1, x + half, y2)

    def pad_span(self, kind):
        """Metal1 span over a gate contact, with end caps."""
        t = self.template
        y = t.gate_contact_n if kind == "n" else t.gate_contact_p
        cap = t.r["M1_c1"]
        return y - cap, y + t.contact + cap

    def ring_contact(self, net, x):
        """Contact on an inner ring side, strapped on Metal1 to its rail."""
        t, cap = self.template, self.template.r["M1_c1"]
        if net == "VSS":
            y = (t.ring_p + t.ring_p_top) // 2
            self.contact_at(x, y)
            self.column_metal("VSS", x, 0, y + t.contact // 2 + cap)
        else:
            y = (t.ring_n + t.ring_n_top) // 2
            self.contact_at(x, y)
            self.column_metal("VDD", x, y - t.contact // 2 - cap, t.height)

    def pin_on_track(self, net, x, column, y=None):
        """Metal1 landing from a bar at x to a Via1 at (track of column, y), with the pin on it."""
        t = self.template
        track = self.grid_x(column)
        y = t.landing_y if y is None else y
        low, high = y - t.via_rise, y + t.via_rise
        half = t.pin // 2
        self.metal(net, min(x - t.wire // 2, track - half), low, max(x + t.wire // 2, track + half), high)
        self.pin(net, track - half, low, track + half, high)

    def pin(self, net, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layers["Metal1.pin"]).insert(box)
        self.labels[net] = box.center()

    # finish
    def finish(self):
        t = self.template
        self.pin("VSS", 0, -t.rail // 2, self.width, t.rail // 2)
        self.pin("VDD", 0, t.height - t.rail // 2, self.width, t.height + t.rail // 2)
        for net, point in self.labels.items():
            self.top.shapes(self.layers["Metal1.text"]).insert(db.Text(net, db.Trans(point)))
        missing = set(self.ports) - set(self.labels)
        if missing:
            raise ValueError(f"{self.name}: ports without a pin: {sorted(missing)}")
        return self

    def write(self, path):
        # no timestamps, so that two builds of the same source give the same bytes
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
