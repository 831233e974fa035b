# ==============================================================================
# inv_x1.py  Inverter, Y = !A
# ==============================================================================

from vorsa.layout import CellLayout


def draw(template):
    cell = CellLayout(template, "inv_x1", sites=5, ports=["A", "Y", "VDD", "VSS"])
    cell.frame()
    pin_a, pin_y = cell.grid_x(2), cell.grid_x(3)

    # rows
    nmos, _ = cell.row("n", 550, [("c", "VSS"), ("g", "A", pin_a), ("c", "Y")])
    pmos, _ = cell.row("p", 610, [("c", "VDD"), ("g", "A", pin_a), ("d", 40), ("c", "Y")])

    # supplies
    (source_n, _, _), = nmos["VSS"]
    (source_p, _, _), = pmos["VDD"]
    cell.ring_contact("VSS", source_n)
    cell.ring_contact("VDD", source_p)

    # input
    low, _ = cell.pad_span("n")
    _, high = cell.pad_span("p")
    cell.column_metal("A", pin_a, low, high)
    cell.pin("A", pin_a - 100, low, pin_a + 100, high)

    # output
    (drain_n, low, _), = nmos["Y"]
    (drain_p, _, high), = pmos["Y"]
    assert drain_n == drain_p == pin_y
    cell.column_metal("Y", pin_y, low, high)
    cell.pin("Y", pin_y - 100, low, pin_y + 100, high)
    return cell.finish()
