# ==============================================================================
# test_access.py  Via1 access of signal pins on drawn cases
# ==============================================================================

import json
from pathlib import Path

import pytest

from vorsa import access, rules
from vorsa.access import AccessError, AccessRules, Track

from layouts import write_gds

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "access"

# kit values of SG13G2, in nm
KIT = AccessRules(via=190, enclosure=10, end_enclosure=50, metal2_width=200, metal2_space=210,
                  metal2_end=50, pitch=480, offset=240)
BOTH = ("bottom", "top")


# ------------------------------------------------------------------------------
# Case drawing, in um
# ------------------------------------------------------------------------------

def frame():
    return {"prBoundary": [(0, 0, 2.4, 7.56)]}


def pin(name, box, metal=True):
    """Pin shape with its label, on a Metal1 box of the same size."""
    shapes = {"Metal1.pin": [box]}
    if metal:
        shapes["Metal1"] = [box]
    x1, y1, x2, y2 = box
    return shapes, [(name, (x1 + x2) / 2, (y1 + y2) / 2)]


def bar(x, width=0.22, low=2.0, high=4.0):
    return (x - width / 2, low, x + width / 2, high)


def write(path, *parts, name="case"):
    shapes, texts = [], []
    for part in parts:
        boxes, labels = part if isinstance(part, tuple) else (part, [])
        shapes += boxes.items()
        texts += labels
    return write_gds(path / f"{name}.gds", name, shapes, texts)


def tracks(tmp_path, *parts, name="A"):
    result = access.measure(write(tmp_path, frame(), *parts), KIT)
    return {found.pin: found.tracks for found in result.pins}[name]


def test_rules_are_the_kit_values():
    table = rules.load(ROOT / "rules" / "sg13g2_hv.toml")
    assert AccessRules.from_table(table) == KIT


# ------------------------------------------------------------------------------
# Landings on a track
# ------------------------------------------------------------------------------

def test_pin_bar_on_track_has_access(tmp_path):
    assert tracks(tmp_path, pin("A", bar(1.2))) == (Track(1.2, BOTH),)


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_pin_bar_just_off_track_has_none(tmp_path, shift):
    # 0.21 um leaves V1.c on each side only when centred; 5 nm off leaves 5 nm on one side
    assert tracks(tmp_path, pin("A", bar(1.2 + shift, width=0.21))) == ()


def test_pin_bar_at_the_enclosure_on_track_has_access(tmp_path):
    assert tracks(tmp_path, pin("A", bar(1.2, width=0.21))) == (Track(1.2, BOTH),)


@pytest.mark.parametrize("width, height, found", [
    (0.29, 0.21, True),    # V1.c1 on the x sides, V1.c on the y sides, both at the limit
    (0.21, 0.29, True),    # the same turned
    (0.28, 0.21, False),   # V1.c1 short by 5 nm on the x sides
    (0.21, 0.28, False),   # and on the y sides
    (0.29, 0.20, False),   # V1.c short by 5 nm on the y sides
    (0.20, 0.29, False),   # and on the x sides
])
def test_end_enclosure_limit(tmp_path, width, height, found):
    box = (1.2 - width / 2, 3.0 - height / 2, 1.2 + width / 2, 3.0 + height / 2)
    assert tracks(tmp_path, pin("A", box)) == ((Track(1.2, BOTH),) if found else ())


@pytest.mark.parametrize("vias, found", [(True, (Track(1.68, BOTH),)), (False, ())])
def test_net_reaches_a_track_through_metal2(tmp_path, vias, found):
    # pin bar off track, joined on Metal2 to a bar on the track at 1.68; without the
    # Via1 that bar and the Metal2 belong to another net
    joined = {
        "Metal1": [bar(1.68)],
        "Metal2": [(1.15, 2.9, 1.83, 3.1)],
        "Via1":   [(1.205, 2.905, 1.395, 3.095), (1.585, 2.905, 1.775, 3.095)] if vias else [],
    }
    assert tracks(tmp_path, pin("A", bar(1.3)), joined) == found


# ------------------------------------------------------------------------------
# Metal2 exits
# ------------------------------------------------------------------------------

def test_other_net_metal2_blocks_one_side(tmp_path):
    below = {"Metal2": [(0, 1.0, 2.4, 1.2)]}
    assert tracks(tmp_path, pin("A", bar(1.2)), below) == (Track(1.2, ("top",)),)


def test_other_net_metal2_on_both_sides_blocks_the_track(tmp_path):
    across = {"Metal2": [(0, 1.0, 2.4, 1.2), (0, 6.0, 2.4, 6.2)]}
    assert tracks(tmp_path, pin("A", bar(1.2)), across) == ()


def test_same_net_metal2_does_not_block(tmp_path):
    # Metal2 across the track below and above, each with a Via1 on the pin bar
    own = {
        "Metal1": [(1.09, 0.9, 1.31, 6.3)],
        "Via1":   [(1.105, 1.005, 1.295, 1.195), (1.105, 6.005, 1.295, 6.195)],
        "Metal2": [(0, 1.0, 2.4, 1.2), (0, 6.0, 2.4, 6.2)],
    }
    assert tracks(tmp_path, pin("A", bar(1.2)), own) == (Track(1.2, BOTH),)


@pytest.mark.parametrize("gap, found", [(0.21, BOTH), (0.205, ())])
def test_metal2_spacing_beside_the_track(tmp_path, gap, found):
    # least-width wire on the track spans x = 1.1 to 1.3
    beside = {"Metal2": [(1.3 + gap, 0, 1.5 + gap, 7.56)]}
    assert tracks(tmp_path, pin("A", bar(1.2)), beside) == ((Track(1.2, found),) if found else ())


@pytest.mark.parametrize("step, found", [(0.15, BOTH), (0.145, ("bottom",))])
def test_metal2_spacing_across_a_corner(tmp_path, step, found):
    # the upward wire starts at the top Via1 (3.855) less the end cap: y = 3.71;
    # a corner step of 0.15 um is 0.212 um away, one of 0.145 um is 0.205 um
    corner = {"Metal2": [(1.3 + step, 3.0, 1.6, 3.71 - step)]}
    assert tracks(tmp_path, pin("A", bar(1.2)), corner) == (Track(1.2, found),)


@pytest.mark.parametrize("order", [0, 1])
def test_lowest_and_highest_landing_are_picked_in_either_order(tmp_path, order):
    # two landings on one track joined by a neck too narrow for a Via1, Metal2 of another net between them
    pads = [(1.09, 2.0, 1.31, 2.4), (1.09, 3.6, 1.31, 4.0)]
    if order:
        pads.reverse()
    net = {"Metal1": pads + [(1.15, 2.4, 1.31, 3.6)]}
    between = {"Metal2": [(0, 2.9, 2.4, 3.1)]}
    assert tracks(tmp_path, pin("A", pads[0]), net, between) == (Track(1.2, BOTH),)


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_count_in_either_order(tmp_path, names):
    first, second = names
    path = write(tmp_path, frame(), pin(first, bar(1.2)), pin(second, bar(1.9)))
    result = access.measure(path, KIT)
    assert result.without_access() == [second]


def test_offset_from_track(tmp_path):
    result = access.measure(write(tmp_path, frame(), pin("A", bar(1.315))), KIT)
    assert result.pins[0].offset_um == pytest.approx(0.115)


# ------------------------------------------------------------------------------
# Missing or garbled layouts
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(AccessError, match="no such file"):
        access.measure(tmp_path / "none.gds", KIT)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled layout")
    with pytest.raises(AccessError, match="not readable"):
        access.measure(path, KIT)


def test_missing_boundary_fails(tmp_path):
    with pytest.raises(AccessError, match="no prBoundary"):
        access.measure(write(tmp_path, pin("A", bar(1.2))), KIT)


def test_missing_labels_fail(tmp_path):
    shapes, _ = pin("A", bar(1.2))
    with pytest.raises(AccessError, match="no Metal1.text layer"):
        access.measure(write(tmp_path, frame(), shapes), KIT)


def test_label_off_every_pin_fails(tmp_path):
    shapes, _ = pin("A", bar(1.2))
    with pytest.raises(AccessError, match="label A lies on no Metal1.pin shape"):
        access.measure(write(tmp_path, frame(), (shapes, [("A", 2.0, 6.0)])), KIT)


def test_pin_without_metal_fails(tmp_path):
    with pytest.raises(AccessError, match="pin A is not covered by Metal1"):
        access.measure(write(tmp_path, frame(), pin("A", bar(1.2), metal=False), {"Metal1": [bar(0.24)]}), KIT)


def test_unlabelled_pin_shape_fails(tmp_path):
    stray = {"Metal1": [bar(2.16)], "Metal1.pin": [bar(2.16)]}
    with pytest.raises(AccessError, match="carries no signal label"):
        access.measure(write(tmp_path, frame(), pin("A", bar(1.2)), stray), KIT)


@pytest.mark.parametrize("second", [bar(1.42, low=4.0, high=6.0), bar(1.2, low=3.98, high=6.0),
                                    (1.31, 4.0, 1.53, 6.0)])
def test_two_pins_on_one_net_fail(tmp_path, second):
    # B touches, overlaps or meets at a corner the Metal1 of A
    with pytest.raises(AccessError, match="pins A and B share one net"):
        access.measure(write(tmp_path, frame(), pin("A", bar(1.2)), pin("B", second)), KIT)


def test_two_pins_apart_pass(tmp_path):
    found = access.measure(write(tmp_path, frame(), pin("A", bar(1.2)), pin("B", bar(1.68))), KIT)
    assert [pin.pin for pin in found.pins] == ["A", "B"]


# ------------------------------------------------------------------------------
# Figures file and bench
# ------------------------------------------------------------------------------

def figures(tmp_path, names=("A", "B"), gap_pin="B"):
    """A built case with pins on and off a track, its figures file and the expected pins."""
    on_track = iter((0.72, 1.68))
    parts = [pin(name, bar(1.9 if name == gap_pin else next(on_track))) for name in names]
    gds = write(tmp_path, frame(), *parts, name="cell_a")
    target = tmp_path / "access.json"
    access.write_figures(target, [(gds, access.measure(gds, KIT))])
    return target, {"cell_a": list(names)}


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_bench_counts_pins_without_access(tmp_path, capsys, names):
    target, expected = figures(tmp_path, names)
    access.bench(target, expected)
    assert capsys.readouterr().out.splitlines()[-1] == "pins_without_access = 1"


def test_bench_counts_zero(tmp_path, capsys):
    target, expected = figures(tmp_path, gap_pin=None)
    access.bench(target, expected)
    assert capsys.readouterr().out.splitlines()[-1] == "pins_without_access = 0"


def test_bench_without_figures_fails(tmp_path):
    with pytest.raises(AccessError, match="no such file"):
        access.bench(tmp_path / "access.json", {"cell_a": ["A"]})


def test_bench_on_garbled_figures_fails(tmp_path):
    with pytest.raises(AccessError, match="not a figures file"):
        access.bench(CASES / "garbled.json", {"cell_a": ["A"]})


def test_bench_on_garbled_track_fails(tmp_path):
    target, expected = figures(tmp_path)
    body = json.loads(target.read_text())
    body["cells"][0]["pins"][0]["tracks"][0]["exits"] = ["sideways"]
    target.write_text(json.dumps(body))
    with pytest.raises(AccessError, match="garbled cell entry"):
        access.bench(target, expected)


def test_bench_on_stale_figures_fails(tmp_path):
    target, expected = figures(tmp_path)
    write(tmp_path, frame(), pin("A", bar(1.2)), pin("B", bar(1.68)), name="cell_a")
    with pytest.raises(AccessError, match="changed since the figures were written"):
        access.bench(target, expected)


def test_bench_with_a_cell_left_out_fails(tmp_path):
    target, expected = figures(tmp_path)
    with pytest.raises(AccessError, match="no figures for cell cell_b"):
        access.bench(target, {**expected, "cell_b": ["A"]})


def test_bench_with_a_pin_left_out_fails(tmp_path):
    target, _ = figures(tmp_path)
    with pytest.raises(AccessError, match="its schematic has"):
        access.bench(target, {"cell_a": ["A", "B", "RN"]})


def test_bench_netlist_with_the_same_ports_passes(tmp_path, capsys):
    target, expected = figures(tmp_path)
    access.bench(target, expected, CASES / "cell_a.spice")
    assert capsys.readouterr().out.splitlines()[-1] == "pins_without_access = 1"


@pytest.mark.parametrize("case, message", [
    ("cell_a_extra_port.spice", "has ports"),
    ("cell_b.spice", "cell cell_b has no pin access figures"),
    ("garbled.spice", "no .subckt"),
    ("none.spice", "no such netlist"),
])
def test_bench_netlist_that_disagrees_fails(tmp_path, case, message):
    target, expected = figures(tmp_path)
    with pytest.raises(AccessError, match=message):
        access.bench(target, expected, CASES / case)


def test_command_fails_when_it_cannot_run(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert access.main(["--bench", "--figures", str(tmp_path / "access.json")]) == 1
    assert "no such file" in capsys.readouterr().err
