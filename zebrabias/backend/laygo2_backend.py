import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text
from laygo2.object.template import ParameterizedInstanceTemplate

from .. import grid, tech
from .canvas import Canvas, check_cell_origin


class Laygo2Canvas(Canvas):
    backend = "laygo2"

    def __init__(self, cell_name):
        super().__init__(cell_name)
        self.design = Design(name=cell_name, libname="zebrabias")
        self.place_grid, self.track_grids = grid.laygo2_grids()
        self._templates = {}
        self._order = []
        self._count = 0

    def _template(self, unit):
        """ParameterizedInstanceTemplate whose box and pins are the unit's, in
        the PCell's own frame."""
        key = (unit.name, tuple(sorted(unit.params.items())), unit.offset)
        if key not in self._templates:
            dx, dy = unit.offset
            x0, y0, x1, y1 = unit.bbox
            bbox = np.array([[x0 - dx, y0 - dy], [x1 - dx, y1 - dy]])

            def pins(params, unit=unit):
                return {name: Pin(xy=np.array([[b[0] - dx, b[1] - dy], [b[2] - dx, b[3] - dy]]),
                                  layer=["Metal1", "pin"], netname=name) for name, b in unit.pins.items()}

            self._templates[key] = ParameterizedInstanceTemplate(
                libname=tech.PCELL_LIBRARY, cellname=unit.name,
                bbox_func=lambda params, bbox=bbox: bbox, pins_func=pins)
        return self._templates[key]

    def _name(self, prefix):
        self._count += 1
        return f"{prefix}{self._count}"

    def place(self, template, mn):
        inst = self._template(template).generate(name=self._name("I"), params=dict(template.params))
        self.design.place(inst=inst, grid=self.place_grid, mn=list(mn))
        inst.xy = inst.xy + np.array(template.offset)
        self._order.append(("pcell", (template, inst)))
        return (int(inst.xy[0]), int(inst.xy[1]))

    def box(self, layer, x0, y0, x1, y1):
        rect = Rect(xy=np.array([[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]]),
                    layer=[layer, "drawing"], name=self._name("R"))
        self.design.append(rect)
        self._order.append(("box", rect))

    def label(self, layer, text, x, y):
        item = Text(xy=np.array([x, y]), layer=[layer, "label"], text=text, name=self._name("T"))
        self.design.append(item)
        self._order.append(("label", item))

    def cell(self, child, x, y):
        check_cell_origin(x, y)
        self._order.append(("cell", (child, (x, y))))

    def items(self):
        out = []
        for kind, item in self._order:
            if kind == "cell":
                out.append(("cell", item))
            elif kind == "pcell":
                template, inst = item
                out.append(("pcell", (template, (int(inst.xy[0]), int(inst.xy[1])))))
            elif kind == "box":
                (x0, y0), (x1, y1) = item.xy
                out.append(("box", (item.layer[0], (int(x0), int(y0), int(x1), int(y1)))))
            else:
                out.append(("label", (item.layer[0], item.text, (int(item.xy[0]), int(item.xy[1])))))
        return out
