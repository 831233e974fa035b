# ==============================================================================
# c2h_x1.py  DICE-like C-element with reset, Y = C(A, B)
# ==============================================================================

from vorsa.layout import CellLayout

BRIDGED = ("B", "bridged")


def draw(template):
    cell = CellLayout(template, "c2h_x1", sites=38, ports=["A", "B", "RN", "Y", "VDD", "VSS"])
    cell.frame()
    t = template

    # strips
    # Stage yb0 on the left, y1, the output guard gate and y3 in the middle, stage
    # yb2 mirrored on the right, so that the nodes of each redundant pair lie far apart.
    s = cell.strip(t.nmos_edge, [
        ("c", "VSS", "yb0"),                        # 0
        ("g", "RN", "RN"),                          # 1
        ("c", "foot0", "VDD"),                      # 2
        ("g", "A", "A"),                            # 3
        ("c", "k0", "m0"),                          # 4
        ("g", "B", "B"),                            # 5
        ("c", "foot0", "VDD"),                      # 6
        ("g", BRIDGED, BRIDGED),                    # 7
        ("b", "n0", "p0"),                          # 8
        ("g", "A", "A"),                            # 9
        ("c", "yb0", "yb0"),                        # 10
        ("g", "y1", "y3"),                          # 11
        ("x", ("k0", "y1"), ("m0", "y1")),          # 12
        ("g", "yb2", "yb0"),                        # 13
        ("x", ("VSS", "Y"), ("VDD", "Y")),          # 14
        ("g", "yb0", "yb0"),                        # 15
        ("b", "ny", "py"),                          # 16
        ("g", "yb2", "yb2"),                        # 17
        ("c", "VSS", "VDD"),                        # 18
        ("g", "yb0", "yb2"),                        # 19
        ("x", ("y3", "k2"), ("y3", "m2")),          # 20
        ("g", "y3", "y1"),                          # 21
        ("c", "yb2", "yb2"),                        # 22
        ("g", "A", "A"),                            # 23
        ("b", "n2", "p2"),                          # 24
        ("g", BRIDGED, BRIDGED),                    # 25
        ("c", "foot2", "VDD"),                      # 26
        ("g", "B", "B"),                            # 27
        ("c", "k2", "m2"),                          # 28
        ("g", "A", "A"),                            # 29
        ("c", "foot2", "VDD"),                      # 30
        ("g", "RN", "RN"),                          # 31
        ("c", "VSS", "yb2"),                        # 32
    ])
    for row in ("n", "p"):
        cell.bridge(row, 5, 7, s)
        cell.bridge(row, 25, 27, s)

    # Metal2 heights: two over the NMOS row, four over the band, four over the PMOS row
    over_n = {"k0": 950, "yb2": 950, "yb0": 1360, "k2": 1360}
    band = {"y1": 2020, "y3": 2020, "A": 2430, "B": 2840, "RN": 3250}
    over_p = {"m0": 4820, "m2": 4820, "yb0": 5230, "yb2": 5230, "y3": 5640, "y1": 6050}
    rise = t.r["V1_a"] // 2 + t.r["V1_c1"]
    n_pad, p_pad = cell.pad_span("n"), cell.pad_span("p")

    def column(row, index, part=0):
        return s.column(row, index, part)[1:]

    def drain_bar(net, index, part, vias):
        """Bar over the NMOS and PMOS contact columns of one net in one slot."""
        x_n, low, _ = column("n", index, part)
        x_p, _, high = column("p", index, part)
        x = (x_n + x_p) // 2
        cell.column_metal(net, x, low, high)
        return [(x, y) for y in vias]

    joins = {}

    def add(net, y, x):
        joins.setdefault((net, y), []).append(x)

    # full gate bars
    for index, net in ((1, "RN"), (3, "A"), (5, "B"), (9, "A"), (15, "yb0"), (17, "yb2"), (23, "A"), (27, "B"), (29, "A"), (31, "RN")):
        high = p_pad[1] if net in band else over_p[net] + rise
        cell.column_metal(net, s.x(index), n_pad[0], high)
        add(net, band[net] if net in band else over_p[net], s.x(index))

    # split gates: each pad reaches its own height
    for index in (11, 13, 19, 21):
        x = s.x(index)
        n_net = cell_gate(s, "n", index)
        p_net = cell_gate(s, "p", index)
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
    for net, index, part, heights in (
        ("yb0", 10, 0, (over_n["yb0"], over_p["yb0"])),
        ("y1", 12, 1, (band["y1"], over_p["y1"])),
        ("Y", 14, 1, ()),
        ("y3", 20, 0, (band["y3"], over_p["y3"])),
        ("yb2", 22, 0, (over_n["yb2"], over_p["yb2"])),
    ):
        for x, y in drain_bar(net, index, part, heights):
            add(net, y, x)

    # diffusion-only joins on their own columns
    add("yb0", over_p["yb0"], column("p", 0)[0])
    add("yb2", over_p["yb2"], column("p", 32)[0])
    for net, row, places in (
        ("k0", "n", ((4, 0), (12, 0))), ("k2", "n", ((20, 1), (28, 0))),
        ("m0", "p", ((4, 0), (12, 0))), ("m2", "p", ((20, 1), (28, 0))),
    ):
        heights = over_n if row == "n" else over_p
        for index, part in places:
            add(net, heights[net], column(row, index, part)[0])

    for (net, y), xs in sorted(joins.items()):
        cell.track(net, sorted(set(xs)), y)

    # feet under the NMOS row
    for net, places in (("foot0", (2, 6)), ("foot2", (26, 30))):
        xs = [column("n", index)[0] for index in places]
        for index in places:
            x, low, _ = column("n", index)
            cell.column_metal(net, x, t.under_track[0], low)
        cell.metal(net, xs[0] - t.wire // 2, t.under_track[0], xs[1] + t.wire // 2, t.under_track[1])

    # supplies
    for index, part in ((0, 0), (14, 0), (18, 0), (32, 0)):
        x, low, _ = column("n", index, part)
        cell.column_metal("VSS", x, 0, low)
    for index in (0, 32):
        cell.ring_contact("VSS", column("n", index)[0])
    for index, part in ((2, 0), (6, 0), (14, 0), (18, 0), (26, 0), (30, 0)):
        x, _, high = column("p", index, part)
        cell.column_metal("VDD", x, high, t.height)
    for index in (2, 30):
        cell.ring_contact("VDD", column("p", index)[0])

    # more ring contacts at supply columns and over bare slots
    for x in (column("n", 14)[0], column("n", 18)[0], s.x(8), s.x(24)):
        cell.ring_contact("VSS", x)
    for x in (column("p", 6)[0], column("p", 14)[0], column("p", 18)[0], column("p", 26)[0], s.x(8), s.x(24)):
        cell.ring_contact("VDD", x)

    # pins
    for index, net in ((1, "RN"), (3, "A"), (5, "B"), (9, "A"), (23, "A"), (27, "B"), (29, "A"), (31, "RN")):
        cell.pin(net, s.x(index) - t.pin // 2, n_pad[0], s.x(index) + t.pin // 2, p_pad[1])
    x_n, low, _ = column("n", 14, 1)
    x_p, _, high = column("p", 14, 1)
    x = (x_n + x_p) // 2
    cell.pin("Y", x - t.pin // 2, low, x + t.pin // 2, high)
    return cell.finish()


def cell_gate(strip, row, index):
    return strip.gate_nets[(row, index)]
