# ==============================================================================
# tap.py  Substrate and well tie, one site
# ==============================================================================

from vorsa.layout import CellLayout


def draw(template):
    cell = CellLayout(template, "tap", sites=1, ports=["VDD", "VSS"])
    cell.frame(solid_p=True, solid_n=True, pmos_psd=False)
    x = cell.grid_x(0)
    r = template.r

    # columns of tie contacts above and below the rail contacts
    clear = template.contact // 2 + r["Cnt_b"] - r["Cnt_c"]
    _, high = cell.contacts_along(x, clear, template.ring_p_top)
    cell.column_metal("VSS", x, 0, high)
    low, _ = cell.contacts_along(x, template.ring_n, template.height - clear)
    cell.column_metal("VDD", x, low, template.height)
    return cell.finish()
