"""Reading a GDS for our own layout checks."""

import os

from .. import tech


class CheckError(Exception):
    """A check that cannot run: the message says what is missing or not understood."""


def load(path, cell_name=None):
    """The layout and the cell to check: the named cell, or the only top cell."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    if cell_name is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise CheckError(f"{path}: name the cell to check; top cells: {names}")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path}: no cell named '{cell_name}'")
    return layout, cell


def region(layout, cell, name):
    """Every shape of one layer under the cell, flattened and merged."""
    import klayout.db as db

    layer, datatype = tech.LAYERS[name]
    index = layout.find_layer(db.LayerInfo(layer, datatype))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


class Result:
    """What a check found: ok, and the lines it prints."""

    def __init__(self, ok, lines):
        self.ok = bool(ok)
        self.lines = list(lines)
