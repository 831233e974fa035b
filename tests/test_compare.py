# ==============================================================================
# test_compare.py  Liberty lookup for the kit comparison
# ==============================================================================

from pathlib import Path

import pytest

from vorsa import compare, verilog

CASES = Path(__file__).parent / "cases"


def inverter_rise():
    library = verilog.parse((CASES / "verilog_lib" / "vorsa_tt_case.lib").read_text())
    cell = compare.cell_of(library, "inv_x1")
    return next(p for p in cell.each("pin") if p.name == "Y").each("timing")[0].each("cell_rise")[0]


def test_grid_point_reads_its_entry():
    # index_1[1] = 0.2, index_2[2] = 0.05 holds 1.0 + 0.1 + 0.02
    assert compare.interpolate(inverter_rise(), 0.2, 0.05) == pytest.approx(1.12)


def test_midpoint_by_hand():
    # halfway in both indices between (0.1, 0.001) and (0.2, 0.01): mean of 1.00, 1.01, 1.10, 1.11
    assert compare.interpolate(inverter_rise(), 0.15, 0.0055) == pytest.approx(1.055)


@pytest.mark.parametrize("slew, load", [(0.05, 0.01), (0.1, 0.06)])
def test_point_outside_the_table_fails(slew, load):
    with pytest.raises(verilog.LibertyError, match="outside the table index"):
        compare.interpolate(inverter_rise(), slew, load)


def test_missing_cell_fails():
    library = verilog.parse((CASES / "verilog_lib" / "vorsa_tt_case.lib").read_text())
    with pytest.raises(verilog.LibertyError, match="no cell nokit_inv"):
        compare.cell_of(library, "nokit_inv")


def test_arc_without_power_fails(monkeypatch):
    monkeypatch.setattr(compare, "SLEW_NS", 0.2)
    monkeypatch.setattr(compare, "LOAD_PF", 0.01)
    library = verilog.parse((CASES / "verilog_lib" / "vorsa_tt_case.lib").read_text())
    with pytest.raises(verilog.LibertyError, match="lacks a rise or fall table"):
        compare.figures(library, "inv_x1", "A")


# the C-element table
def test_c_elements_are_the_cells_that_store_y_from_a_and_b():
    assert compare.c_elements() == ["c2_x1", "c2h_x1"]


@pytest.mark.parametrize("cell, whens", [("c2_x1", ("B&RN", "!B&RN")), ("c2h_x1", ("B&RN0&RN1", "!B"))])
def test_arc_a_to_y_with_every_reset_pin_high(cell, whens):
    assert compare.c_element_whens(cell) == whens


def test_c_element_figures_read_the_arcs_of_their_when():
    library = verilog.parse((CASES / "verilog_lib" / "vorsa_tt_case.lib").read_text())
    with pytest.raises(verilog.LibertyError, match="lacks a rise or fall table"):
        compare.figures(library, "c2_x1", "A", when=("B&RN", "!B&RN"))
