# ==============================================================================
# c2h_x1.py  DICE-like C-element with split reset, Y = C(A, B)
# ==============================================================================

from vorsa.layout import CellLayout

BRIDGED = ("B", "bridged")

# Stage yb0 on the left, y1, the output guard gate and y3 in the middle, stage
# yb2 mirrored on the right, so that the nodes of each redundant pair lie far apart.
SLOTS = [
    ("tie0",        ("c", "VSS", "yb0")),
    ("reset0",      ("g", "RN0", "RN0")),
    ("foot0_outer", ("c", "foot0", "VDD")),
    ("a0_outer",    ("g", "A", "A")),
    ("k0",          ("c", "k0", "m0")),
    ("b0",          ("g", "B", "B")),
    ("foot0_inner", ("c", "foot0", "VDD")),
    ("b0_series",   ("g", BRIDGED, BRIDGED)),
    ("series0",     ("b", "n0", "p0")),
    ("a0_series",   ("g", "A", "A")),
    ("yb0",         ("c", "yb0", "yb0")),
    ("keep0",       ("g", "y1", "y3")),
    ("k0_y1",       ("x", ("k0", "y1"), ("m0", "y1"))),
    ("drive_y1",    ("g", "yb2", "yb0")),
    ("out",         ("x", ("VSS", "Y"), ("VDD", "Y"))),
    ("guard0",      ("g", "yb0", "yb0")),
    ("guard",       ("b", "ny", "py")),
    ("guard2",      ("g", "yb2", "yb2")),
    ("supply",      ("c", "VSS", "VDD")),
    ("drive_y3",    ("g", "yb0", "yb2")),
    ("y3_k2",       ("x", ("y3", "k2"), ("y3", "m2"))),
    ("keep2",       ("g", "y3", "y1")),
    ("yb2",         ("c", "yb2", "yb2")),
    ("a2_series",   ("g", "A", "A")),
    ("series2",     ("b", "n2", "p2")),
    ("b2_series",   ("g", BRIDGED, BRIDGED)),
    ("foot2_inner", ("c", "foot2", "VDD")),
    ("b2",          ("g", "B", "B")),
    ("k2",          ("c", "k2", "m2")),
    ("a2_outer",    ("g", "A", "A")),
    ("foot2_outer", ("c", "foot2", "VDD")),
    ("reset2",      ("g", "RN1", "RN1")),
    ("tie2",        ("c", "VSS", "yb2")),
]
SLOT = {name: index for index, (name, _) in enumerate(SLOTS)}


def draw(template):
    cell = CellLayout(template, "c2h_x1", sites=38, ports=["A", "B", "RN0", "RN1", "Y", "VDD", "VSS"])
    cell.frame()
    t = template

    # strips
    s = cell.strip(t.nmos_edge, [item for _, item in SLOTS])
    for row in ("n", "p"):
        cell.bridge(row, SLOT["b0"], SLOT["b0_series"], s)
        cell.bridge(row, SLOT["b2_series"], SLOT["b2"], s)

    # Metal2 heights
    # Two heights over the NMOS row, four over the band and four over the PMOS row. The
    # pins leave downwards from their landings, so every band join that crosses a pin
    # track lies at band slot 0 or above, and k0 rises into the band to clear the B pin.
    over_n = {"yb2": t.over_nmos(0), "yb0": t.over_nmos(1), "k2": t.over_nmos(1)}
    band = {"y1": t.band(-1), "y3": t.band(-1), "k0": t.band(0), "A": t.band(1), "B": t.band(2)}
    over_p = {"m0": t.over_pmos(0), "m2": t.over_pmos(0), "yb0": t.over_pmos(1), "yb2": t.over_pmos(1),
              "y3": t.over_pmos(2), "y1": t.over_pmos(3)}
    rise = t.via_rise
    n_pad, p_pad = cell.pad_span("n"), cell.pad_span("p")

    def x_of(name):
        return s.x(SLOT[name])

    def column(row, name, part=0):
        return s.column(row, SLOT[name], part)[1:]

    def drain_bar(net, name, part, vias):
        """Bar over the NMOS and PMOS contact columns of one net in one slot."""
        x_n, low, _ = column("n", name, part)
        x_p, _, high = column("p", name, part)
        x = (x_n + x_p) // 2
        cell.column_metal(net, x, low, high)
        return [(x, y) for y in vias]

    joins = {}

    def add(net, y, x):
        joins.setdefault((net, y), []).append(x)

    # Each reset gate keeps its own bar and pin. A join would let one glitch on a
    # reset net reach both halves.
    for name in ("reset0", "reset2"):
        cell.column_metal(s.gate_nets[("n", SLOT[name])], x_of(name), n_pad[0], p_pad[1])

    # full gate bars
    for name in ("a0_outer", "b0", "a0_series", "guard0", "guard2", "a2_series", "b2", "a2_outer"):
        net = s.gate_nets[("n", SLOT[name])]
        high = p_pad[1] if net in band else over_p[net] + rise
        cell.column_metal(net, x_of(name), n_pad[0], high)
        add(net, band[net] if net in band else over_p[net], x_of(name))

    # split gates: each pad reaches its own height
    for name in ("keep0", "drive_y1", "drive_y3", "keep2"):
        x = x_of(name)
        n_net = s.gate_nets[("n", SLOT[name])]
        p_net = s.gate_nets[("p", SLOT[name])]
        if n_net in band:
            # short stub: lengthened over the gate to the Metal1 area rule
            top = band[n_net] + rise
            least = -(-t.metal1_area // t.wire)
            cell.column_metal(n_net, x, min(n_pad[0], top - least), top)
            add(n_net, band[n_net], x)
        else:
            cell.column_metal(n_net, x, over_n[n_net] - rise, n_pad[1])
            add(n_net, over_n[n_net], x)
        cell.column_metal(p_net, x, p_pad[0], over_p[p_net] + rise)
        add(p_net, over_p[p_net], x)

    # drains across the rings
    for net, name, part, heights in (
        ("yb0", "yb0", 0, (over_n["yb0"], over_p["yb0"])),
        ("y1", "k0_y1", 1, (band["y1"], over_p["y1"])),
        ("Y", "out", 1, ()),
        ("y3", "y3_k2", 0, (band["y3"], over_p["y3"])),
        ("yb2", "yb2", 0, (over_n["yb2"], over_p["yb2"])),
    ):
        for x, y in drain_bar(net, name, part, heights):
            add(net, y, x)

    # diffusion-only joins on their own columns
    add("yb0", over_p["yb0"], column("p", "tie0")[0])
    add("yb2", over_p["yb2"], column("p", "tie2")[0])
    for net, row, places in (
        ("k0", "n", (("k0", 0), ("k0_y1", 0))), ("k2", "n", (("y3_k2", 1), ("k2", 0))),
        ("m0", "p", (("k0", 0), ("k0_y1", 0))), ("m2", "p", (("y3_k2", 1), ("k2", 0))),
    ):
        for name, part in places:
            x, _, high = column(row, name, part)
            if net in band:
                cell.column_metal(net, x, high, band[net] + rise)
                add(net, band[net], x)
            else:
                add(net, (over_n if row == "n" else over_p)[net], x)

    for (net, y), xs in sorted(joins.items()):
        cell.track(net, sorted(set(xs)), y)

    # feet under the NMOS row
    for net, places in (("foot0", ("foot0_outer", "foot0_inner")), ("foot2", ("foot2_inner", "foot2_outer"))):
        xs = [column("n", name)[0] for name in places]
        for name in places:
            x, low, _ = column("n", name)
            cell.column_metal(net, x, t.under_track[0], low)
        cell.metal(net, xs[0] - t.wire // 2, t.under_track[0], xs[1] + t.wire // 2, t.under_track[1])

    # supplies
    for name in ("tie0", "out", "supply", "tie2"):
        x, low, _ = column("n", name)
        cell.column_metal("VSS", x, 0, low)
    for name in ("tie0", "tie2"):
        cell.ring_contact("VSS", column("n", name)[0])
    for name in ("foot0_outer", "foot0_inner", "out", "supply", "foot2_inner", "foot2_outer"):
        x, _, high = column("p", name)
        cell.column_metal("VDD", x, high, t.height)
    for name in ("foot0_outer", "foot2_outer"):
        cell.ring_contact("VDD", column("p", name)[0])

    # more ring contacts at supply columns and over bare slots
    for x in (column("n", "out")[0], column("n", "supply")[0], x_of("series0"), x_of("series2")):
        cell.ring_contact("VSS", x)
    for name in ("foot0_inner", "out", "supply", "foot2_inner"):
        cell.ring_contact("VDD", column("p", name)[0])
    for name in ("series0", "series2"):
        cell.ring_contact("VDD", x_of(name))

    # pins on Metal2 tracks; Y leaves upwards over the highest join of the PMOS row
    cell.pin_on_track("RN0", x_of("reset0"), 2)
    cell.pin_on_track("RN1", x_of("reset2"), 34)
    cell.pin_on_track("A", x_of("a0_outer"), 3)
    cell.pin_on_track("B", x_of("b0"), 6)
    x_n, _, _ = column("n", "out", 1)
    x_p, _, _ = column("p", "out", 1)
    cell.pin_on_track("Y", (x_n + x_p) // 2, 17, t.on_track(over_p["y1"] + t.exit_gap))
    return cell.finish()
