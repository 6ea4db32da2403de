from .. import grid, tech
from ..devices import check_device, check_finger, mos_shape, mos_template, um
from ..errors import ZebrabiasError
from . import ring as rings
from .base import Prim, check_name
from .pattern import DUMMY, device_name, make_pattern, render

# Row section, in nm from the row's base
RAIL_TOP = 260
ACTIVE_BOTTOM = 560
GATE_GAP = 200          # active top to the gate strip, M1.b to the source and drain strips
GATE_STRIP = 260
CONTACT_GAP = 250       # active top to the gate contact, more than Cnt.e
UNIT_MARGIN = 120       # each side of a unit's Activ, so neighbours keep Act.b
VIA_HALF = 95
M1_PATCH = (160, 145)   # half sizes of the Metal1 pad under a Via1: V1.c1, and M1.d on its own
M2_END = 145            # Metal2 past a via centre: half a via plus the endcap
TRUNK_MIN = 800         # Mn.d on a trunk with one via
RISER_MIN = 720         # Mn.d on a 0.2 um riser
RING_MARGIN = {"ptap": 480, "ntap": 960}  # NBL.f: the ntap PCell draws nBuLay into the ring


class Mirror(Prim):
    """Current-mirror array: devices share gate g and the rail, each has its own drain."""

    def __init__(self, dev="sg13_hv_nmos", units=(1, 2, 4), w=2000, l=1000, rows=1,
                 pattern="centroid", dummies=True, ring=None, name=None):
        info = check_device(dev)
        check_finger(dev, w, l)
        self.dev = dev
        self.units = list(units)
        self.w = w
        self.l = l
        self.rows = rows
        self.pattern_name = pattern
        self.dummies = bool(dummies)
        self.ring = rings.check_kind(ring or info["tap"])
        if self.ring != info["tap"]:
            raise ZebrabiasError(f"{dev} sits in a {info['tap']} ring, not {self.ring}: the ring ties its body")
        self.pattern = make_pattern(self.units, rows, pattern, self.dummies)
        self.rail = info["rail"]
        self.pcell = info["pcell"]
        self.drains = [device_name(i) for i in range(len(self.units))]
        default = f"mirror_{info['polarity']}{''.join(str(u) for u in self.units)}"
        self.name = check_name(name or default)

    @property
    def ports(self):
        return self.drains + ["g", self.rail]

    def netlist(self):
        size = f"w={um(self.w)} l={um(self.l)} ng=1"
        lines = [
            f"* {self.name}: {self.dev} mirror {':'.join(map(str, self.units))}, "
            f"{self.rows} row{'s' if self.rows > 1 else ''}, {self.pattern_name}",
            f".subckt {self.name} {' '.join(self.ports)}",
        ]
        count = 0
        dummy = 0
        for r, row in enumerate(self.pattern):
            for c, device in enumerate(row):
                if device is DUMMY:
                    dummy += 1
                    lines.append(f"XD{dummy} {self.rail} {self.rail} {self.rail} {self.rail} {self.dev} {size}")
                else:
                    count += 1
                    lines.append(f"XM{count} {self.drains[device]} g {self.rail} {self.rail} {self.dev} {size}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def describe(self):
        return [
            f"device: {self.dev} w={um(self.w)} l={um(self.l)}",
            f"units: {':'.join(map(str, self.units))} in {self.rows} row(s), pattern {self.pattern_name}, "
            f"dummies {'yes' if self.dummies else 'no'}",
            f"ring: {self.ring}",
            "placement (top row first, x is a dummy):",
        ] + ["  " + line for line in render(self.pattern).splitlines()]

    # layout

    def unit_template(self):
        """The unit transistor, its drain centred on a Metal2 track."""
        shape = mos_shape(self.dev, self.w, self.l)
        drain_x = (shape.drain[0] + shape.drain[2]) // 2
        offset = UNIT_MARGIN - shape.active[0]
        offset += (-(offset + drain_x)) % grid.TRACK
        return mos_template(self.dev, self.w, self.l, (offset, ACTIVE_BOTTOM), UNIT_MARGIN)

    def draw(self, canvas):
        unit = self.unit_template()
        shape, offset, unit_w = unit.shape, unit.offset[0], unit.bbox[2]
        nets = ["g"] + self.drains
        margin = RING_MARGIN[self.ring]
        cols = len(self.pattern[0])
        x_start = grid.snap_up(margin, grid.PLACE_X)
        array_right = x_start + cols * unit_w
        trunk_x = {net: array_right + grid.TRACK * (k + 1) for k, net in enumerate(nets)}
        active_top = ACTIVE_BOTTOM + self.w
        strip = (active_top + GATE_GAP, active_top + GATE_GAP + GATE_STRIP)

        base = grid.snap_up(margin, grid.PLACE_Y)
        rows = []
        for row in self.pattern:
            first_track = grid.snap_up(base + strip[1] + 100 + VIA_HALF, grid.TRACK)
            tracks = {net: first_track + k * grid.TRACK for k, net in enumerate(nets)}
            rows.append((base, tracks, row))
            base = grid.snap_up(tracks[nets[-1]] + grid.TRACK, grid.PLACE_Y)
        top = grid.snap_up(base + margin - grid.PLACE_Y, grid.PLACE_Y)
        inner = (0, 0, grid.snap_up(trunk_x[nets[-1]] + margin, grid.PLACE_X), top)
        outer = rings.draw_ring(canvas, self.ring, inner)
        rings.wells(canvas, self.ring, outer)
        rail_x = (outer[0] + tech.TAPS[self.ring]["width"] // 2, outer[2] - tech.TAPS[self.ring]["width"] // 2)

        for row_base, tracks, row in rows:
            canvas.box("Metal1", rail_x[0], row_base, rail_x[1], row_base + RAIL_TOP)
            actives = []
            for c, device in enumerate(row):
                x = x_start + c * unit_w
                mn = (x // grid.PLACE_X, row_base // grid.PLACE_Y)
                xy = canvas.place(unit, mn)
                self._draw_unit(canvas, shape, xy, row_base, strip, device, tracks)
                if device is not DUMMY:
                    actives.append(xy)
            if actives:
                left = actives[0][0] + shape.poly[0]
                right = actives[-1][0] + shape.poly[2]
                canvas.box("Metal1", left, row_base + strip[0], right, row_base + strip[1])
                stub = actives[0][0] + (shape.drain[0] + shape.drain[2]) // 2 - grid.TRACK
                self._via_stack(canvas, stub, row_base + (strip[0] + strip[1]) // 2, tracks["g"])
            if self.pcell == "pmosHV":
                canvas.box("pSD", x_start + offset + shape.active[0] - 180, row_base + ACTIVE_BOTTOM - 400,
                           x_start + (cols - 1) * unit_w + offset + shape.active[2] + 180,
                           row_base + active_top + 400)
            for net in nets:
                canvas.box("Metal3", x_start, tracks[net] - 100, trunk_x[net] + M2_END, tracks[net] + 100)
                canvas.box("Via2", trunk_x[net] - VIA_HALF, tracks[net] - VIA_HALF,
                           trunk_x[net] + VIA_HALF, tracks[net] + VIA_HALF)

        for net in nets:
            low = min(t[net] for _, t, _ in rows) - M2_END
            high = max(t[net] for _, t, _ in rows) + M2_END
            low = min(low, high - TRUNK_MIN)
            canvas.box("Metal2", trunk_x[net] - 100, low, trunk_x[net] + 100, high)
            canvas.label("Metal2.label", net, trunk_x[net], (low + high) // 2)
        rings.ring_label(canvas, self.ring, outer)

    def _draw_unit(self, canvas, shape, xy, row_base, strip, device, tracks):
        x, y = xy
        poly_x0, poly_x1 = x + shape.poly[0], x + shape.poly[2]
        poly_mid = (poly_x0 + poly_x1) // 2
        active_top = y + self.w
        half = tech.rule("Cnt.a") // 2
        contact_y = active_top + CONTACT_GAP
        canvas.box("GatPoly", poly_x0, y + shape.poly[3] - 10, poly_x1, contact_y + 2 * half + tech.rule("Cnt.d"))
        canvas.box("Cont", poly_mid - half, contact_y, poly_mid + half, contact_y + 2 * half)
        source = (x + shape.source[0], x + shape.source[2])
        drain = (x + shape.drain[0], x + shape.drain[2])
        strip_low, strip_high = row_base + strip[0], row_base + strip[1]
        if device is DUMMY:
            for x0, x1 in (source, drain):
                canvas.box("Metal1", x0, row_base, x1, strip_high)
            canvas.box("Metal1", source[0], strip_low, drain[1], strip_high)
            return
        canvas.box("Metal1", source[0], row_base, source[1], y)
        drain_x = (drain[0] + drain[1]) // 2
        self._via_stack(canvas, drain_x, y + self.w // 2, tracks[self.drains[device]])

    def _via_stack(self, canvas, x, y_m1, y_track):
        """Metal1 pad, Via1, a Metal2 riser up to a Metal3 track, Via2."""
        px, py = M1_PATCH
        canvas.box("Metal1", x - px, y_m1 - py, x + px, y_m1 + py)
        canvas.box("Via1", x - VIA_HALF, y_m1 - VIA_HALF, x + VIA_HALF, y_m1 + VIA_HALF)
        top = y_track + M2_END
        canvas.box("Metal2", x - 100, min(y_m1 - M2_END, top - RISER_MIN), x + 100, top)
        canvas.box("Via2", x - VIA_HALF, y_track - VIA_HALF, x + VIA_HALF, y_track + VIA_HALF)
