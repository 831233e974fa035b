# ==============================================================================
# test_ties.py  Tie contact and tap distances on drawn cases
# ==============================================================================

import klayout.db as db
import pytest

from vorsa import ties
from vorsa.layout import LAYERS

# one raster step, with room for rounding in the dbu scaling
NEAR = ties.GRID_UM + 1e-9


# ------------------------------------------------------------------------------
# Case drawing, in um
# ------------------------------------------------------------------------------

def write(path, shapes, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    target = path / f"{name}.gds"
    layout.write(str(target))
    return target


def merge(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def p_tie(*boxes, contacts=()):
    psd = [(x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03) for x1, y1, x2, y2 in boxes]
    return {"Activ": list(boxes), "pSD": psd, "Cont": list(contacts)}


def nmos(x1, y1, x2, y2):
    middle = (x1 + x2) / 2
    return {"Activ": [(x1, y1, x2, y2)], "GatPoly": [(middle - 0.1, y1 - 0.2, middle + 0.1, y2 + 0.2)]}


def upper(pmos=False):
    """Frame and NWell half with an N+ tie strip, optionally with one PMOS."""
    shapes = {
        "prBoundary": [(0, 0, 10, 10)],
        "NWell":      [(0, 5, 10, 10)],
        "Activ":      [(0, 9.0, 3.0, 9.3)],
        "Cont":       [(0.07, 9.07, 0.23, 9.23)],
    }
    if pmos:
        shapes = merge(shapes, {
            "Activ":   [(1.0, 7.0, 2.0, 8.0)],
            "pSD":     [(0.9, 6.9, 2.1, 8.1)],
            "GatPoly": [(1.4, 6.8, 1.6, 8.2)],
        })
    return shapes


def measure(tmp_path, *parts, pmos=False):
    return ties.measure(write(tmp_path, merge(upper(pmos), *parts)))


# ------------------------------------------------------------------------------
# Distance along a tie
# ------------------------------------------------------------------------------

def test_straight_strip_by_hand(tmp_path):
    # 3.00 um strip as wide as its contact, contact at x = 0.07 to 0.23:
    # far end 3.00 - contact edge 0.23 = 2.77 um
    figures = measure(tmp_path, p_tie((0, 1.0, 3.0, 1.16), contacts=[(0.07, 1.0, 0.23, 1.16)]))
    assert figures.p.ring_contact_um == pytest.approx(2.77, abs=NEAR)


def test_strip_counts_the_leg_across(tmp_path):
    # 0.30 um strip with the contact Cnt.c inside both long edges: the far corner
    # lies 2.77 um along and 0.07 um across, counted as 2.77 + 0.07 = 2.84 um
    figures = measure(tmp_path, p_tie((0, 1.0, 3.0, 1.3), contacts=[(0.07, 1.07, 0.23, 1.23)]))
    assert figures.p.ring_contact_um == pytest.approx(2.84, abs=NEAR)


def test_l_shaped_tie_by_hand(tmp_path):
    # legs 0.30 um wide, the bottom one 3.00 um long, the left one 3.00 um high,
    # contact at x = 2.77 to 2.93, y = 0.07 to 0.23 at the right end.
    # From the far corner (0, 3.00): 2.77 um down to the contact top and
    # 2.77 um across to its left edge, 5.54 um along the tie.
    # Straight line to the contact corner (0.23, 0.23) would be 3.92 um.
    legs = ((0, 0, 3.0, 0.3), (0, 0, 0.3, 3.0))
    figures = measure(tmp_path, p_tie(*legs, contacts=[(2.77, 0.07, 2.93, 0.23)]))
    assert figures.p.ring_contact_um == pytest.approx(5.54, abs=NEAR)


def test_u_shaped_tie_goes_round(tmp_path):
    # arms 0.30 um wide and 2.00 um high on a 3.00 um bar, contact at the top
    # of the left arm, x = 0.07 to 0.23, y = 1.77 to 1.93.
    # To the outer top corner of the right arm: 1.47 down to the bar, 2.77
    # across and 1.70 up, 5.94 um. Straight across the gap it is 2.77 um.
    # The pixel path turns half a step inside the bar, so 5.95 um is counted.
    arms = ((0, 0, 3.0, 0.3), (0, 0, 0.3, 2.0), (2.7, 0, 3.0, 2.0))
    figures = measure(tmp_path, p_tie(*arms, contacts=[(0.07, 1.77, 0.23, 1.93)]))
    assert figures.p.ring_contact_um == pytest.approx(5.94, abs=NEAR)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_two_ties(tmp_path, order):
    # 2.00 um strip gives 1.77 um, 3.00 um strip gives 2.77 um
    short = p_tie((0, 1.0, 2.0, 1.16), contacts=[(0.07, 1.0, 0.23, 1.16)])
    long = p_tie((0, 2.0, 3.0, 2.16), contacts=[(0.07, 2.0, 0.23, 2.16)])
    figures = measure(tmp_path, *[short, long][::order])
    assert figures.p.ring_contact_um == pytest.approx(2.77, abs=NEAR)


def test_tie_past_boundary_is_left_to_the_neighbour(tmp_path):
    # the strip runs 0.50 um past x = 0 without a contact there
    figures = measure(tmp_path, p_tie((-0.5, 1.0, 3.0, 1.16), contacts=[(0.07, 1.0, 0.23, 1.16)]))
    assert figures.p.ring_contact_um == pytest.approx(2.77, abs=NEAR)


def test_n_well_by_hand(tmp_path):
    # N+ strip 0.30 um wide: 2.77 along and 0.07 across, 2.84 um.
    # PMOS corner (2.00, 7.00) to the contact corner (0.23, 9.07):
    # sqrt(1.77^2 + 2.07^2) = 2.7236 um
    figures = measure(tmp_path, p_tie((0, 0, 3.0, 0.3), contacts=[(0.07, 0.07, 0.23, 0.23)]),
                      nmos(1.0, 1.0, 2.0, 1.5), pmos=True)
    assert figures.n.ring_contact_um == pytest.approx(2.84, abs=NEAR)
    assert figures.n.tap_distance_um == pytest.approx(2.7236, abs=NEAR)


def test_tie_cell_has_no_tap_distance(tmp_path):
    figures = measure(tmp_path, p_tie((0, 0, 3.0, 0.3), contacts=[(0.07, 0.07, 0.23, 0.23)]))
    assert figures.p.tap_distance_um is None
    assert figures.n.tap_distance_um is None


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_tie_without_contact_fails(tmp_path):
    with pytest.raises(ties.TieError, match="no contact on the tie"):
        measure(tmp_path, p_tie((0, 1.0, 3.0, 1.3)))


def test_second_tie_without_contact_fails(tmp_path):
    contacted = p_tie((0, 1.0, 3.0, 1.3), contacts=[(0.07, 1.07, 0.23, 1.23)])
    bare = p_tie((0, 2.0, 3.0, 2.3))
    with pytest.raises(ties.TieError, match="has no contact"):
        measure(tmp_path, contacted, bare)


def test_missing_activ_fails(tmp_path):
    shapes = {"prBoundary": [(0, 0, 10, 10)], "NWell": [(0, 5, 10, 10)],
              "pSD": [(0, 0, 3, 0.3)], "Cont": [(0.07, 0.07, 0.23, 0.23)]}
    with pytest.raises(ties.TieError, match="no Activ layer"):
        ties.measure(write(tmp_path, shapes))


def test_missing_psd_fails(tmp_path):
    with pytest.raises(ties.TieError, match="no pSD layer"):
        measure(tmp_path)


def test_empty_p_tie_fails(tmp_path):
    with pytest.raises(ties.TieError, match="p tie: no tie Activ"):
        measure(tmp_path, {"pSD": [(0, 0, 3.0, 0.3)]})


def test_missing_file_fails(tmp_path):
    with pytest.raises(ties.TieError, match="no such file"):
        ties.measure(tmp_path / "absent.gds")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(ties.TieError, match="not readable"):
        ties.measure(path)


def test_command_exits_non_zero(tmp_path, capsys):
    good = write(tmp_path, merge(upper(), p_tie((0, 0, 3.0, 0.3), contacts=[(0.07, 0.07, 0.23, 0.23)])))
    assert ties.main([str(good)]) == 0
    assert ties.main([str(good), str(tmp_path / "absent.gds")]) == 1
    printed = capsys.readouterr()
    assert printed.out.count("case ") == 4
    assert "absent.gds: no such file" in printed.err


# ------------------------------------------------------------------------------
# Distance to the own tie contacts
# ------------------------------------------------------------------------------

STRIP = p_tie((0, 0, 4.0, 0.3), contacts=[(0.07, 0.07, 0.23, 0.23)])


def test_tap_distance_by_hand(tmp_path):
    # NMOS corner (2.00, 1.50) to the contact corner (0.23, 0.23):
    # sqrt(1.77^2 + 1.27^2) = 2.1785 um
    figures = measure(tmp_path, STRIP, nmos(1.0, 1.0, 2.0, 1.5), pmos=True)
    assert figures.p.tap_distance_um == pytest.approx(2.1785, abs=NEAR)


@pytest.mark.parametrize("order", [1, -1])
def test_tap_distance_largest_of_two(tmp_path, order):
    # near box as above, 2.1785 um; far box corner (3.50, 1.50):
    # sqrt(3.27^2 + 1.27^2) = 3.5080 um
    boxes = [nmos(1.0, 1.0, 2.0, 1.5), nmos(2.5, 1.0, 3.5, 1.5)]
    figures = measure(tmp_path, STRIP, *boxes[::order], pmos=True)
    assert figures.p.tap_distance_um == pytest.approx(3.5080, abs=NEAR)


def test_tap_distance_inside_the_box(tmp_path):
    # NMOS box x = 1.50 to 6.46, y = 1.00 to 3.00. Contacts L (0.54 to 0.70,
    # 1.92 to 2.08), T and B at x = 3.90 to 4.06 with 1.60 um from y = 2.00 to
    # their near edges, R mirrors L about x = 3.98.
    # At (2.70, 2.00): L is 2.70 - 0.70 = 2.00 um away, T and B are
    # sqrt((3.90 - 2.70)^2 + 1.60^2) = 2.00 um away. This vertex is the
    # farthest point. On the outline the farthest point lies on the top edge
    # near x = 2.22, 1.78 um from L and T.
    contacts = {"L": (0.54, 1.92, 0.70, 2.08), "T": (3.90, 3.60, 4.06, 3.76),
                "B": (3.90, 0.24, 4.06, 0.40), "R": (7.26, 1.92, 7.42, 2.08)}
    islands = [p_tie((x1 - 0.07, y1 - 0.07, x2 + 0.07, y2 + 0.07), contacts=[(x1, y1, x2, y2)])
               for x1, y1, x2, y2 in contacts.values()]
    figures = measure(tmp_path, *islands, nmos(1.5, 1.0, 6.46, 3.0), pmos=True)
    assert figures.p.tap_distance_um == pytest.approx(2.00, abs=NEAR)
