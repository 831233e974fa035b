# ==============================================================================
# c2_x1.py  Hysteresis C-element with reset, Y = C(A, B)
# ==============================================================================

from vorsa.layout import CellLayout


def draw(template):
    cell = CellLayout(template, "c2_x1", sites=17, ports=["A", "B", "RN", "Y", "VDD", "VSS"])
    cell.frame()
    t = template

    # strips
    # NMOS and PMOS networks are mirrors, so each slot holds one input on both rows;
    # the output inverter shares VSS with the reset device and breaks the PMOS strip.
    s = cell.strip(t.nmos_edge, [
        ("c", "Y", "Y"),
        ("g", "yb", "yb"),
        ("x", "VSS", ("VDD", "yb")),
        ("g", "RN", "RN"),
        ("c", "foot", "VDD"),
        ("g", "A", "A"),
        ("c", "n2", "p2"),
        ("g", "B", "B"),
        ("c", "foot", "VDD"),
        ("g", ("B", "bridged"), ("B", "bridged")),
        ("b", "b", "b"),
        ("g", "A", "A"),
        ("c", "yb", "yb"),
        ("g", "Y", "Y"),
        ("c", "n2", "p2"),
    ])
    cell.bridge("n", 7, 9, s)
    cell.bridge("p", 7, 9, s)
    n_pad, p_pad = cell.pad_span("n")[0], cell.pad_span("p")[1]

    # gate bars and drain bars across the rings
    for index, net in ((1, "yb"), (3, "RN"), (5, "A"), (7, "B"), (11, "A"), (13, "Y")):
        cell.column_metal(net, s.x(index), n_pad, p_pad)
    for index, net in ((0, "Y"), (12, "yb")):
        _, x, low, _ = s.column("n", index)
        _, _, _, high = s.column("p", index)
        cell.column_metal(net, x, low, high)

    # supplies
    _, x_vss, low, _ = s.column("n", 2)
    cell.column_metal("VSS", x_vss, 0, low)
    cell.ring_contact("VSS", x_vss)
    for index, part in ((2, 0), (4, 0), (8, 0)):
        _, x, _, high = s.column("p", index, part)
        cell.column_metal("VDD", x, high, t.height)
    cell.ring_contact("VDD", s.column("p", 4)[1])

    # more ring contacts where a column or a bare slot leaves room
    cell.ring_contact("VSS", s.x(10))
    for x in (s.column("p", 2, 0)[1], s.column("p", 8)[1], s.x(10)):
        cell.ring_contact("VDD", x)

    # foot under the NMOS row
    feet = [s.column("n", index)[1] for index in (4, 8)]
    for index in (4, 8):
        _, x, low, _ = s.column("n", index)
        cell.column_metal("foot", x, t.under_track[0], low)
    cell.metal("foot", feet[0] - t.wire // 2, t.under_track[0], feet[1] + t.wire // 2, t.under_track[1])

    # inner Metal2 joins over the band
    # Every join lies above the pin landings, so each pin leaves the cell on Metal2 downwards.
    rise = t.via_rise
    n2 = [s.column("n", index)[1] for index in (6, 14)]
    p2 = [s.column("p", index)[1] for index in (6, 14)]
    y_out, y_yb, y_n2, y_a, y_p2 = (t.band(slot) for slot in range(5))
    for index in (6, 14):
        _, x, _, high = s.column("n", index)
        cell.column_metal("n2", x, high, y_n2 + rise)
        _, x, low, _ = s.column("p", index)
        cell.column_metal("p2", x, y_p2 - rise, low)
    _, x_yb, low, _ = s.column("p", 2, 1)
    cell.column_metal("yb", x_yb, y_yb - rise, low)
    cell.track("n2", n2, y_n2)
    cell.track("Y", [s.column("n", 0)[1], s.x(13)], y_out)
    cell.track("yb", [s.x(1), x_yb, s.column("n", 12)[1]], y_yb)
    cell.track("A", [s.x(5), s.x(11)], y_a)
    cell.track("p2", p2, y_p2)

    # pins on Metal2 tracks
    for index, net, column in ((3, "RN", 4), (5, "A", 6), (7, "B", 9)):
        cell.pin_on_track(net, s.x(index), column)
    cell.pin_on_track("Y", s.column("n", 0)[1], 1, t.on_track(t.n_column[0] + t.via_rise))
    return cell.finish()
