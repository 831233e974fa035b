# ==============================================================================
# layouts.py  Small test layouts written as GDS
# ==============================================================================

import klayout.db as db

from vorsa.layout import LAYERS


def write_gds(target, name, shapes, texts=()):
    """One top cell of boxes in um by layer name, with Metal1 labels (text, x, y); returns target."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, boxes in shapes:
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    index = layout.layer(*LAYERS["Metal1.text"])
    for text, x, y in texts:
        top.shapes(index).insert(db.DText(text, db.DTrans(db.DPoint(x, y))))
    layout.write(str(target))
    return target
