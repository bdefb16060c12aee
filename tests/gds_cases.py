from pathlib import Path

import klayout.db as db

from jambit.views.gds import LAYER_NUMBERS


def write_gds(folder, shapes, name="case"):
    """GDS with one top cell holding (layer, (left, bottom, right, top)) boxes in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYER_NUMBERS[layer])).insert(db.Box(*box))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path
