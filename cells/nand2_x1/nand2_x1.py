# ==============================================================================
# nand2_x1.py  Two-input NAND, Y = !(A & B)
# ==============================================================================

from vorsa.layout import CellLayout


def draw(template):
    cell = CellLayout(template, "nand2_x1", sites=8, ports=["A", "B", "Y", "VDD", "VSS"])
    cell.frame()
    pin_a, pin_b = cell.grid_x(2), cell.grid_x(6)

    # rows
    # B's pads sit right of the NMOS drain so that Y and B never cross on Metal1;
    # the poly of the NMOS B gate runs under the Y column to reach its pad.
    nmos, _ = cell.row("n", 375, [("c", "VSS"), ("g", "A", pin_a), ("d", 250), ("g", "B", pin_b), ("c", "Y")])
    pmos, _ = cell.row("p", 960, [("c", "VDD", 1), ("g", "A", pin_a), ("c", "Y"), ("g", "B", pin_b), ("c", "VDD", 1)])

    # supplies
    (source_n, _, _), = nmos["VSS"]
    cell.ring_contact("VSS", source_n)
    cell.ring_contact("VDD", 520)
    for net in ("VSS", "VDD"):
        cell.ring_contact(net, cell.width - 290)
    for x, low, _ in pmos["VDD"]:
        cell.column_metal("VDD", x, low, template.height)

    # inputs
    low, _ = cell.pad_span("n")
    _, high = cell.pad_span("p")
    for net, x in (("A", pin_a), ("B", pin_b)):
        cell.column_metal(net, x, low, high)
        cell.pin(net, x - 100, low, x + 100, high)

    # output, jogged in the band between the rings
    (drain_n, low, _), = nmos["Y"]
    (drain_p, _, high), = pmos["Y"]
    jog = (template.ring_p_top + template.ring_n) // 2
    half, edge = 140, template.wire // 2
    cell.column_metal("Y", drain_n, low, jog + half)
    cell.column_metal("Y", drain_p, jog - half, high)
    cell.metal("Y", drain_p - edge, jog - half, drain_n + edge, jog + half)
    cell.pin("Y", drain_p - edge, jog - half, drain_n + edge, jog + half)
    return cell.finish()
