# ==============================================================================
# __init__.py  Layout scripts of the row cells
# ==============================================================================

import importlib

NAMES = ("inv_x1", "nand2_x1", "c2_x1", "c2h_x1", "tap")


def draw(name, template):
    if name not in NAMES:
        raise KeyError(f"no layout script for cell {name!r}")
    return importlib.import_module(f"vorsa.cells.{name}").draw(template)
