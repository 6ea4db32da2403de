import os
import tempfile

from .. import grid, tech
from ..devices import new_layout


class Canvas:
    """Common part of both backends: the GDS writer."""

    backend = None

    def __init__(self, cell_name):
        self.cell_name = cell_name

    def place(self, template, mn):
        raise NotImplementedError

    def box(self, layer, x0, y0, x1, y1):
        raise NotImplementedError

    def label(self, layer, text, x, y):
        raise NotImplementedError

    def items(self):
        """(kind, data) in drawing order: ('pcell', (template, xy)), ('box', (layer, box)), ('label', (layer, text, xy))."""
        raise NotImplementedError

    def layout(self):
        import klayout.db as db

        layout = new_layout()
        top = layout.create_cell(self.cell_name)
        layers = {name: layout.layer(*spec) for name, spec in tech.LAYERS.items()}
        variants = {}
        for kind, data in self.items():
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
        return layout, top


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


def grid_xy(template, mn):
    x, y = grid.to_xy(mn)
    return (x + template.offset[0], y + template.offset[1])
