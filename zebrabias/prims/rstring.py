from .. import grid, tech
from ..devices import rppd_shape, rppd_template, um
from ..errors import ZebrabiasError
from . import ring as rings
from .base import Prim, check_name
from .pattern import check_total

CONNECTIONS = ("series", "parallel")
# Every layer of the rppd PCell lies inside its box, and SalBlock and EXTBlock
# reach its edge. Boxes kept the widest of these spaces apart hold them all,
# whatever the snap to the placement pitch adds.
UNIT_SPACE = max(tech.rule("Sal.b"), tech.rule("EXTB.b"), tech.rule("pSD.b"))
UNIT_GAP = -(-UNIT_SPACE // 2)  # each side of the PCell box
MARGIN = 480            # unit boxes to the ptap ring


class ResistorString(Prim):
    """rppd units side by side, joined in series (a zigzag of head straps) or in
    parallel, with a dummy at each end whose heads are tied to the ring."""

    def __init__(self, w=1000, l=5000, units=6, connect="series", dummies=True, ring="ptap", name=None):
        rppd_shape(w, l)
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise ZebrabiasError(f"resistor units {units!r}: must be a positive whole number")
        check_total(units, f"resistor string of {units} units")
        if connect not in CONNECTIONS:
            raise ZebrabiasError(f"unknown connection '{connect}'; known: {', '.join(CONNECTIONS)}")
        self.ring = rings.check_kind(ring)
        if self.ring != "ptap":
            raise ZebrabiasError(f"rppd sits on the substrate, so its ring is ptap, not {self.ring}")
        self.w = w
        self.l = l
        self.units = units
        self.connect = connect
        self.dummies = bool(dummies)
        self.name = check_name(name or f"rstring_{units}")

    @property
    def ports(self):
        return ["a", "b", "VSS"]

    def _ends(self):
        """The two nets of each unit, in the order of its lower and upper head."""
        if self.connect == "parallel":
            return [("a", "b")] * self.units
        nodes = ["a"] + [f"n{k}" for k in range(1, self.units)] + ["b"]
        ends = []
        for k in range(self.units):
            # even units run upwards, odd units downwards
            ends.append((nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]))
        return ends

    def netlist(self):
        size = f"w={um(self.w)} l={um(self.l)} b=0"
        lines = [
            f"* {self.name}: rppd string, {self.units} units of w={um(self.w)} l={um(self.l)} in {self.connect}",
            f".subckt {self.name} {' '.join(self.ports)}",
        ]
        dummy = ["XD1 VSS VSS VSS rppd " + size] if self.dummies else []
        lines += dummy
        for k, (low, high) in enumerate(self._ends(), 1):
            lines.append(f"XR{k} {low} {high} VSS rppd {size}")
        if self.dummies:
            lines.append("XD2 VSS VSS VSS rppd " + size)
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def describe(self):
        return [
            f"device: rppd w={um(self.w)} l={um(self.l)} b=0",
            f"units: {self.units} in {self.connect}, dummies {'yes' if self.dummies else 'no'}",
            f"ring: {self.ring}",
        ]

    def _place(self):
        """Unit template, slots (None for a dummy), the first unit's corner and the ring opening, in nm."""
        unit = rppd_template(self.w, self.l, UNIT_GAP)
        unit_w, unit_h = unit.bbox[2], unit.bbox[3]
        slots = ([None] if self.dummies else []) + list(range(self.units)) + ([None] if self.dummies else [])
        x_start = grid.snap_up(MARGIN, grid.PLACE_X)
        base = grid.snap_up(MARGIN, grid.PLACE_Y)
        inner = (0, 0, grid.snap_up(x_start + len(slots) * unit_w + MARGIN, grid.PLACE_X),
                 grid.snap_up(base + unit_h + MARGIN, grid.PLACE_Y))
        return unit, slots, (x_start, base), inner

    def extent(self):
        # draw() lays no thick oxide or well over this ring
        return rings.drawn_box(self.ring, self._place()[3], covered=False)

    def draw(self, canvas):
        unit, slots, (x_start, base), inner = self._place()
        shape = unit.shape
        unit_w = unit.bbox[2]
        outer = rings.draw_ring(canvas, self.ring, inner)

        heads = []
        for c, slot in enumerate(slots):
            x, y = canvas.place(unit, ((x_start + c * unit_w) // grid.PLACE_X, base // grid.PLACE_Y))
            low = (x + shape.bottom[0], y + shape.bottom[1], x + shape.bottom[2], y + shape.bottom[3])
            high = (x + shape.top[0], y + shape.top[1], x + shape.top[2], y + shape.top[3])
            heads.append((slot, low, high))

        # dummy heads to the ring's Metal1
        inset = rings.METAL1_INSET[self.ring]
        if self.dummies:
            for (_, low, high), left in ((heads[0], True), (heads[-1], False)):
                for head in (low, high):
                    if left:
                        canvas.box("Metal1", inner[0] - inset, head[1], head[0], head[3])
                    else:
                        canvas.box("Metal1", head[2], head[1], inner[2] + inset, head[3])

        units = [(low, high) for slot, low, high in heads if slot is not None]
        if self.connect == "parallel":
            for side in (0, 1):
                first, last = units[0][side], units[-1][side]
                canvas.box("Metal1", first[0], first[1], last[2], last[3])
            out = units[-1][1]
        else:
            for k in range(self.units - 1):
                side = 1 if k % 2 == 0 else 0
                here, there = units[k][side], units[k + 1][side]
                canvas.box("Metal1", here[2], here[1], there[0], here[3])
            out = units[-1][1] if (self.units - 1) % 2 == 0 else units[-1][0]
        for net, head in (("a", units[0][0]), ("b", out)):
            canvas.label("Metal1.label", net, (head[0] + head[2]) // 2, (head[1] + head[3]) // 2)
        rings.ring_label(canvas, self.ring, outer)
