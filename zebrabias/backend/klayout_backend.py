from .canvas import Canvas, check_cell_origin, grid_xy


class KlayoutCanvas(Canvas):
    backend = "klayout"

    def __init__(self, cell_name):
        super().__init__(cell_name)
        self._items = []

    def place(self, template, mn):
        xy = grid_xy(template, mn)
        self._items.append(("pcell", (template, xy)))
        return xy

    def box(self, layer, x0, y0, x1, y1):
        self._items.append(("box", (layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))))

    def label(self, layer, text, x, y):
        self._items.append(("label", (layer, text, (x, y))))

    def cell(self, child, x, y):
        check_cell_origin(x, y)
        self._items.append(("cell", (child, (x, y))))

    def items(self):
        return list(self._items)
