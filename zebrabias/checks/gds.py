"""Reading a GDS for our own layout checks."""

import os

from .. import tech


class CheckError(Exception):
    """A check that cannot run: the file or the cell to check cannot be read."""


class LayoutFault(CheckError):
    """A readable layout whose fault stops the check before it has a result.

    The message says what is wrong and where, and lines holds the faults found
    before it. The command line reports it as FAIL, never as a check that
    cannot run.
    """

    def __init__(self, message, lines=()):
        super().__init__(message)
        self.lines = list(lines)


def load(path, cell_name=None):
    """The layout and the cell to check: the named cell, else the only top cell
    or the top cell named like the file.

    The cell comes back flattened, on a 1 nm database unit.
    """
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
        # our build names each file after its cell, which is checked when a stray top cell sits beside it
        named = [cell for cell in tops if cell.name == os.path.splitext(os.path.basename(path))[0]]
        if len(tops) > 1 and named:
            tops = named
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise CheckError(f"{path}: name the cell to check; top cells: {names}")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named '{cell_name}'")
    if cell.bbox().empty():
        raise CheckError(f"{path}: cell '{cell.name}' holds no shapes")

    # Positions are printed and limits compared in nm, so a file written on
    # another database unit is scaled onto 1 nm first.
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        layout.transform(db.ICplxTrans(layout.dbu / tech.DBU_UM))
        layout.dbu = tech.DBU_UM
    cell.flatten(True)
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
