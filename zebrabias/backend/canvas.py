import os
import tempfile

from .. import grid, tech
from ..devices import new_layout


class Canvas:
    """Common part of both backends: the GDS writer."""

    backend = None

    def __init__(self, cell_name):
        self.cell_name = cell_name
        self.tracks = grid.routing_tracks(self.backend)

    def place(self, template, mn):
        raise NotImplementedError

    def box(self, layer, x0, y0, x1, y1):
        raise NotImplementedError

    def label(self, layer, text, x, y):
        raise NotImplementedError

    def cell(self, child, x, y):
        """Place another canvas of the same backend as a subcell, its origin at (x, y) on the placement grid."""
        raise NotImplementedError

    def items(self):
        """(kind, data) in drawing order: ('pcell', (template, xy)), ('box', (layer, box)),
        ('label', (layer, text, xy)), ('cell', (canvas, xy))."""
        raise NotImplementedError

    def layout(self):
        layout = new_layout()
        top = self._write(layout, {}, {})
        return layout, top

    def _write(self, layout, variants, written):
        import klayout.db as db

        top = layout.create_cell(self.cell_name)
        written[self.cell_name] = top
        layers = {name: layout.layer(*spec) for name, spec in tech.LAYERS.items()}
        for kind, data in self.items():
            if kind == "cell":
                child, (x, y) = data
                if child.cell_name not in written:
                    child._write(layout, variants, written)
                top.insert(db.CellInstArray(written[child.cell_name].cell_index(), db.Trans(int(x), int(y))))
                continue
            if kind == "pcell":
                template, (x, y) = data
                key = (template.name, tuple(sorted(template.params.items())))
                if key not in variants:
                    variants[key] = layout.create_cell(template.name, tech.PCELL_LIBRARY, template.params)
                top.insert(db.CellInstArray(variants[key].cell_index(), db.Trans(int(x), int(y))))
            elif kind == "box":
                layer, (x0, y0, x1, y1) = data
                top.shapes(layers[layer]).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))
            else:
                layer, text, (x, y) = data
                top.shapes(layers[layer]).insert(db.Text(text, db.Trans(int(x), int(y))))
        return top


def write_atomic(path, writer):
    """Write through a temporary file in the same folder, then rename."""
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, tmp = tempfile.mkstemp(dir=folder, prefix=".tmp-", suffix=os.path.splitext(path)[1])
    os.close(handle)
    try:
        writer(tmp)
        # mkstemp makes the file 0600; give it the mode any other new file would get
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def write_text_atomic(path, text):
    def writer(tmp):
        with open(tmp, "w") as handle:
            handle.write(text)
    write_atomic(path, writer)


def check_cell_origin(x, y):
    from ..errors import ZebrabiasError

    if x % grid.PLACE_X or y % grid.PLACE_Y:
        raise ZebrabiasError(f"a subcell at ({x}, {y}) nm is off the placement grid")


def grid_xy(template, mn):
    x, y = grid.to_xy(mn)
    return (x + template.offset[0], y + template.offset[1])
