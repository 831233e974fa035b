# ==============================================================================
# netlists.py  Schematic netlists of the cells for the strike tests
# ==============================================================================

from pathlib import Path

from vorsa import cstate, facts


# Until a cell's layout is drawn, the studies run on its CDL with every device as
# an X instance of the kit. Such a netlist has no junction areas and no wiring.
def schematic(cell, folder):
    """The CDL of a cell written as a netlist that ngspice and the studies read; returns its path."""
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell} schematic, written by tests/netlists.py\n"
                    + cstate.subcircuit(facts.load(cell).cdl, cell) + "\n")
    return path
