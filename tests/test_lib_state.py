# ==============================================================================
# test_lib_state.py  Statetable, arcs and runs of the cells that store
# ==============================================================================

from pathlib import Path

import pytest

from vorsa import facts, lib, verilog
from vorsa.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "lib"
TT = lib.CORNERS["tt"]
RBIT = lib.CELLS["rbit_x1"]
C2H = lib.CELLS["c2h_x1"]

# review case R3 with both reset pins high, and the outputs after each vector
R3 = (({"E": 1, "R": 1, "S": 0}, {"Q": 0, "QB": 1, "I": 1}),
      ({"E": 1, "R": 0, "S": 0}, {"Q": 0, "QB": 1, "I": 1}),
      ({"E": 1, "R": 0, "S": 1}, {"Q": 1, "QB": 0, "I": 1}))


# ------------------------------------------------------------------------------
# Statetable
# ------------------------------------------------------------------------------

def test_c_element_statetable_keeps_its_form():
    assert lib.CELLS["c2_x1"].statetable == ("- - L : - : L", "L L H : - : L", "H H H : - : H",
                                             "L H H : - : N", "H L H : - : N")


def test_statetable_has_rows_for_legal_inputs_only():
    rows = lib.read_table(RBIT.statetable, RBIT.inputs, RBIT.states)
    for marks, _, _ in rows:
        assert not (marks[1] in "H-" and marks[2] in "H-")


def liberty_of(cell):
    """Liberty text of one cell with stand-in tables, as the writer makes it."""
    loads = (0.001, 0.01, 0.02, 0.04, 0.08, 0.16, 0.3)
    grid = [[1.0] * 7 for _ in range(7)]
    arcs = []
    for arc in cell.arcs:
        tables = {}
        for sense in ("rise", "fall"):
            if getattr(arc, sense):
                tables.update({f"cell_{sense}": grid, f"{sense}_transition": grid, f"{sense}_power": grid})
        arcs.append((arc, tables))
    data = lib.CellData(cell.name, 10.0, loads, {pin: {"rise": 0.01, "fall": 0.01} for pin in cell.inputs}, arcs,
                        [(state.when, 1.0) for state in lib.leakage_states(cell)])
    return lib.liberty(TT, [data])


def read_back(text, name):
    library = verilog.parse(text)
    cell = next(cell for cell in library.each("cell") if cell.name == name)
    [group] = cell.each("statetable")
    inputs, states = (argument.split() for argument in group.arguments)
    rows = lib.read_table(group.attributes["table"].split(","), inputs, states)
    functions = {pin.name: pin.attributes["state_function"] for pin in cell.each("pin")
                 if "state_function" in pin.attributes}
    return inputs, states, rows, functions


@pytest.mark.parametrize("start", [0, 1, 2])
def test_r3_sequence_on_the_statetable_read_back(start):
    inputs, states, rows, functions = read_back(liberty_of(RBIT), "rbit_x1")
    assert inputs == ["E", "R", "S", "RN0", "RN1"] and states == ["IQ", "IQB"]
    state = facts.reachable(RBIT.facts)[start]
    for levels, outputs in R3:
        levels = {**levels, "RN0": 1, "RN1": 1}
        state = lib.table_step(rows, inputs, states, levels, state)
        found = {pin: facts.evaluate(text, {**levels, **state}) for pin, text in functions.items()}
        assert found == outputs
    assert state == {"IQ": 1, "IQB": 0}


def test_outputs_read_their_state_variables():
    text = liberty_of(RBIT)
    cell = text[text.index("cell (rbit_x1)"):]
    assert 'statetable ("E R S RN0 RN1", "IQ IQB")' in cell
    assert 'state_function : "IQ";\n      internal_node : "IQ";' in cell
    assert 'state_function : "IQB";\n      internal_node : "IQB";' in cell
    assert 'state_function : "IQ | IQB";\n      related_power_pin' in cell


@pytest.mark.parametrize("row, message", [
    ("H L - H : - : L L", "is not 5 inputs : 2 states : 2 next states"),
    ("H L - H H : - - L L", "is not 5 inputs"),
    ("H L Z H H : - - : L L", "unknown mark"),
    ("H L - H H : - - : L Q", "unknown mark"),
])
def test_garbled_statetable_row_fails(row, message):
    with pytest.raises(ValueError, match=message):
        lib.read_table([row], RBIT.inputs, RBIT.states)


def test_vector_without_a_row_fails():
    rows = lib.read_table(RBIT.statetable, RBIT.inputs, RBIT.states)
    illegal = {"E": 1, "R": 1, "S": 1, "RN0": 1, "RN1": 1}
    with pytest.raises(ValueError, match="0 statetable rows match E&R&S&RN0&RN1, not one"):
        lib.table_step(rows, RBIT.inputs, RBIT.states, illegal, {"IQ": 0, "IQB": 0})


def test_vector_with_two_rows_fails():
    rows = lib.read_table(["- - L : - : L", "L - L : - : L"], ("A", "B", "RN"), ("IQ",))
    with pytest.raises(ValueError, match="2 statetable rows match"):
        lib.table_step(rows, ("A", "B", "RN"), ("IQ",), {"A": 0, "B": 0, "RN": 0}, {"IQ": 1})


def test_statetable_that_disagrees_with_the_facts_fails():
    cell = lib.CELLS["c2_x1"]
    rows = list(cell.statetable)
    rows[3] = "L H H : - : L"
    with pytest.raises(ValueError, match="statetable disagrees with the facts at !A&B&RN"):
        lib.check_table(cell.facts, rows)


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def arcs_of(cell, pin, output="Y"):
    return {(arc.kind, arc.when): arc for arc in cell.arcs if arc.pin == pin and arc.output == output}


def test_c2h_arcs_name_the_side_inputs_that_let_y_move():
    assert set(arcs_of(C2H, "A")) == {("combinational_rise", "B&RN0&RN1"), ("combinational_fall", "!B")}
    assert set(arcs_of(C2H, "RN0")) == {("combinational_rise", "A&B&RN1"), ("clear", "!RN1")}
    assert set(arcs_of(C2H, "RN1")) == {("combinational_rise", "A&B&RN0"), ("clear", "!RN0")}
    assert arcs_of(C2H, "RN0")[("clear", "!RN1")].fall == ("RN0_fall_010_1", "RN0_fall_100_1", "RN0_fall_110_1")


def test_counts_of_cases_and_arcs():
    assert (len(C2H.cases), len(C2H.arcs)) == (16, 8)
    assert (len(RBIT.cases), len(RBIT.arcs)) == (54, 39)
    assert sum(len(arc.rise) + len(arc.fall) for arc in RBIT.arcs) == 108


def test_every_case_of_an_arc_moves_its_output_that_way_inside_its_when():
    for cell in (C2H, RBIT, lib.CELLS["c2_x1"]):
        for arc in cell.arcs:
            for sense in ("rise", "fall"):
                for name in getattr(arc, sense):
                    case = lib.case_named(cell, name)
                    step = lib.measured_step(cell, case, arc.pin, sense, arc.output)
                    levels = dict(case.start)
                    for earlier in case.steps[:step]:
                        levels[earlier.pin] = earlier.level
                    assert lib.allows(arc.when, {pin: level for pin, level in levels.items() if pin != arc.pin})


def test_register_bit_arcs_split_by_input_edge():
    # R rising writes a zero and R falling with E low returns to the spacer: both take Q low
    found = arcs_of(RBIT, "R", "Q")
    assert set(found) == {("combinational_fall", "E&!S&RN0&RN1"), ("combinational_fall", "!E&!S")}
    assert found[("combinational_fall", "E&!S&RN0&RN1")].sense == "negative_unate"
    assert found[("combinational_fall", "!E&!S")].sense == "positive_unate"


@pytest.mark.parametrize("kinds, cubes", [
    # two free vectors join two cases into one arc without a `when`
    ({(0, 0): "case", (0, 1): "free", (1, 0): "free", (1, 1): "case"}, [(None, None)]),
    # one of them blocked, and the cases are two arcs, each as tight as it goes
    ({(0, 0): "case", (0, 1): "free", (1, 0): "block", (1, 1): "case"}, [(0, 0), (1, 1)]),
    # a free vector is not taken where it saves no arc
    ({(0, 0): "case", (0, 1): "free", (1, 0): "free", (1, 1): "free"}, [(0, 0)]),
    # three cases and a free vector are one arc without a `when`
    ({(0, 0): "free", (0, 1): "case", (1, 0): "case", (1, 1): "case"}, [(None, None)]),
    # two cases beside each other are one arc on the pin that tells them apart
    ({(0, 0): "case", (0, 1): "block", (1, 0): "case", (1, 1): "free"}, [(None, 0)]),
])
def test_cover_at_and_past_its_limits(kinds, cubes):
    assert lib.cover(kinds) == cubes


def test_side_state_that_moves_and_holds_the_output_fails():
    cell = facts.load("and_case", CASES)
    with pytest.raises(ValueError, match="S rise moves Y from some stored states at !R&!T&!U and not from others"):
        lib.timing_model(cell)


# ------------------------------------------------------------------------------
# Several outputs in one run
# ------------------------------------------------------------------------------

def rbit_job(tmp_path, case="E_rise_0111_01", load=0.05):
    netlist = tmp_path / "rbit_x1.spice"
    netlist.write_text(".subckt rbit_x1 E R S RN0 RN1 Q QB I VDD VSS\n.ends rbit_x1\n")
    return lib.Job(f"rbit_x1_{case}", "timing", "rbit_x1", "tt", str(netlist), case, (0.22,), load, 5.0, 0.05)


def test_deck_loads_every_output_and_measures_those_that_move(tmp_path):
    text, edges = lib.timing_deck(rbit_job(tmp_path), TT, "/kit")
    lines = text.splitlines()
    assert "XDUT e r s rn0 rn1 q qb i vdd vss rbit_x1" in lines
    assert {"CLOADQ q 0 0.05p", "CLOADQB qb 0 0.05p", "CLOADI i 0 0.05p"} <= set(lines)
    measured = [n for n, edge in enumerate(edges) if edge.measured]
    assert measured == [len(edges) - 1] and edges[-1].moved == ["Q", "QB"]
    n = measured[0]
    assert any(line.startswith(f"meas tran cross_{n}_q when v(q)=1.65 rise=1") for line in lines)
    assert any(line.startswith(f"meas tran cross_{n}_qb when v(qb)=1.65 fall=1") for line in lines)
    assert not any(line.startswith(f"meas tran cross_{n}_i ") for line in lines)
    assert all(f"meas tran level_{k}_i find v(i)" in text for k in range(len(edges)))


def synthetic_log(cell, edges, vdd, energy=1e-12):
    """A printed log that every check accepts: levels at their rails and crossings inside each step."""
    values = {"tend": (lib.stop_time(edges)) * 1e-9}
    for n, edge in enumerate(edges):
        for pin in cell.outputs:
            values[f"level_{n}_{pin.lower()}"] = edge.after[pin] * vdd
        if edge.measured:
            start = edge.start * 1e-9
            for pin in edge.moved:
                rising = edge.after[pin] > edge.before[pin]
                values[f"cross_{n}_{pin.lower()}"] = start + 1e-9
                values[f"low_{n}_{pin.lower()}"] = start + (0.9e-9 if rising else 1.1e-9)
                values[f"high_{n}_{pin.lower()}"] = start + (1.1e-9 if rising else 0.9e-9)
            values.update({f"charge_{n}": -energy / vdd, f"input_{n}": 2e-14, f"quiet_{n}": 0.0, f"prior_{n}": 0.0})
    return "".join(f"{name} = {value:.9e}\n" for name, value in values.items())


def test_energy_of_a_step_is_shared_among_the_outputs_it_moves(tmp_path):
    job = rbit_job(tmp_path)
    _, edges = lib.timing_deck(job, TT, "/kit")
    found = lib.timing_results(job, TT, edges, synthetic_log(RBIT, edges, TT.vdd))
    step = edges[-1].step
    assert set(found) == {(0, step, "Q"), (0, step, "QB")}

    # Q rises and charges its load, QB falls
    expected = (1e-12 - job.load * 1e-12 * TT.vdd ** 2) / 2 * 1e12
    assert found[(0, step, "Q")]["energy"] == pytest.approx(expected)
    assert found[(0, step, "QB")]["energy"] == pytest.approx(expected)
    assert found[(0, step, "Q")]["delay"] == pytest.approx(1.0 - edges[-1].ramp / 2)


def test_output_that_does_not_settle_fails_by_name(tmp_path):
    job = rbit_job(tmp_path)
    _, edges = lib.timing_deck(job, TT, "/kit")
    text = synthetic_log(RBIT, edges, TT.vdd).replace("level_0_i = 3.300000000e+00", "level_0_i = 1.650000000e+00")
    with pytest.raises(SimulationError, match="I is 1.65 V at the next edge"):
        lib.timing_results(job, TT, edges, text)


def test_missing_output_figure_fails(tmp_path):
    job = rbit_job(tmp_path)
    _, edges = lib.timing_deck(job, TT, "/kit")
    n = len(edges) - 1
    text = "".join(line + "\n" for line in synthetic_log(RBIT, edges, TT.vdd).splitlines()
                   if not line.startswith(f"low_{n}_qb "))
    with pytest.raises(SimulationError, match=f"no value for low_{n}_qb"):
        lib.timing_results(job, TT, edges, text)


# ------------------------------------------------------------------------------
# Leakage of states that only dynamic storage holds
# ------------------------------------------------------------------------------

SPLIT = "!A&B&RN0&!RN1&Y"


def split_job(tmp_path):
    netlist = tmp_path / "c2h_x1.spice"
    netlist.write_text(".subckt c2h_x1 A B RN0 RN1 Y VDD VSS\n.ends c2h_x1\n")
    k = next(k for k, state in enumerate(lib.leakage_states(C2H)) if state.when == SPLIT)
    return lib.Job(f"c2h_x1_leakage_{k}", "leakage", "c2h_x1", "tt", str(netlist), str(k))


def transient_log(stop, early, late, level=3.3):
    return f"tend = {stop * 1e-9:.9e}\nearly = {early:.6e}\nlate = {late:.6e}\nlevel_y = {level:.6e}\n"


def test_transient_deck_walks_the_path_and_reads_two_windows(tmp_path):
    text, stop = lib.transient_leakage_deck(split_job(tmp_path), TT, "/kit")
    # from A = B = RN0 = RN1 = 1, A falls and then RN1 falls, each LEAK_STEP apart
    assert stop == 2 * lib.LEAK_STEP + lib.LEAK_SETTLE
    assert "VA a 0 PWL(0 3.3 2e-08 3.3 2.0031e-08 0)" in text
    assert "VRN1 rn1 0 PWL(0 3.3 4e-08 3.3 4.0031e-08 0)" in text
    assert f"meas tran late avg i(vvdd) from={stop - lib.LEAK_WINDOW:g}n to={stop:g}n" in text
    assert "CLOADY y 0 0.004p" in text


def test_settled_crowbar_current_is_the_leakage(tmp_path):
    job = split_job(tmp_path)
    _, stop = lib.transient_leakage_deck(job, TT, "/kit")
    when, value = lib.transient_leakage_results(job, TT, transient_log(stop, -4.2464e-4, -4.2464e-4), stop)
    assert when == SPLIT and value == pytest.approx(3.3 * 4.2464e-4 * 1e12)


@pytest.mark.parametrize("late, passes", [(-1.01e-4, True), (-1.0102e-4, False)])
def test_supply_current_may_drift_by_its_limit(tmp_path, late, passes):
    # the early window at -1e-4 A: a drift of 1 % of the late value passes and one past it fails
    job = split_job(tmp_path)
    _, stop = lib.transient_leakage_deck(job, TT, "/kit")
    text = transient_log(stop, -1e-4, late)
    if passes:
        lib.transient_leakage_results(job, TT, text, stop)
    else:
        with pytest.raises(SimulationError, match="has no settled leakage"):
            lib.transient_leakage_results(job, TT, text, stop)


def test_transient_that_loses_the_state_or_stops_early_fails(tmp_path):
    job = split_job(tmp_path)
    _, stop = lib.transient_leakage_deck(job, TT, "/kit")
    with pytest.raises(SimulationError, match=f"state {SPLIT}: Y is 0 V"):
        lib.transient_leakage_results(job, TT, transient_log(stop, -4e-4, -4e-4, level=0.0), stop)
    with pytest.raises(SimulationError, match="transient stopped"):
        lib.transient_leakage_results(job, TT, transient_log(stop / 2, -4e-4, -4e-4), stop)


def fake_runs(monkeypatch, outputs):
    decks = []

    def run(folder, text):
        decks.append((folder, text))
        return outputs[len(decks) - 1]

    monkeypatch.setattr(lib.spice, "kit_root", lambda: "/kit")
    monkeypatch.setattr(lib.spice, "run", run)
    return decks


def test_state_that_the_dc_run_loses_is_read_from_a_transient(tmp_path, monkeypatch):
    job = split_job(tmp_path)
    _, stop = lib.transient_leakage_deck(job, TT, "/kit")
    decks = fake_runs(monkeypatch, ["leak = 2.2e-12\nlevel_y = 1.08e-05\n", transient_log(stop, -4.2e-4, -4.2e-4)])
    when, value = lib.run_job((job, str(tmp_path / "run")))
    assert [folder for folder, _ in decks] == [str(tmp_path / "run"), str(tmp_path / "run") + "_transient"]
    assert "dc vpath" in decks[0][1] and "tran " in decks[1][1]
    assert value == pytest.approx(3.3 * 4.2e-4 * 1e12)


def test_garbled_dc_run_is_not_repeated_as_a_transient(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, ["leak = 2.2e-1x2\nlevel_y = 3.3\n"])
    with pytest.raises(SimulationError, match="is not a number"):
        lib.run_job((split_job(tmp_path), str(tmp_path / "run")))
    assert len(decks) == 1


def test_when_allows_levels_by_its_literals():
    assert lib.allows("!B&RN0", {"B": 0, "RN0": 1, "A": 1})
    assert not lib.allows("!B&RN0", {"B": 0, "RN0": 0})
    assert not lib.allows("!B&RN0", {"B": 1, "RN0": 1})
    assert lib.allows("", {"B": 1})
    assert lib.allows("!B&RN0", {"B": 0})
