"""Rows of one-finger HV transistors in a tap ring, wired on our track grid.

The mirror, the pair and the cascode stack are all drawn here. Each device of
an array has a gate, a source and a drain net, and a row is a list of slots
holding a device index or DUMMY. Sources on the rail drop to the row's Metal1
rail. A row whose devices share another source net gets a source bus in place
of the rail, and the end dummies keep short rail pieces of their own.
"""

from .. import grid, tech
from ..devices import check_device, check_finger, mos_shape, mos_template, um
from ..errors import ZebrabiasError
from . import ring as rings
from .base import Prim
from .pattern import DUMMY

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
RING_MARGIN = {"ptap": 480, "ntap": 960}  # NBL.f: the ntap ring draws nBuLay 0.24 um into its opening
LEVEL_PITCH = GATE_STRIP + GATE_GAP


class Device:
    """The nets of one device of an array."""

    def __init__(self, gate, source, drain):
        self.gate = gate
        self.source = source
        self.drain = drain


class Row:
    """One row of slots, all of one unit W and L."""

    def __init__(self, w, l, slots):
        self.w = w
        self.l = l
        self.slots = list(slots)


def unit_template(dev, w, l):
    """The unit transistor, its drain centred on a Metal2 track."""
    shape = mos_shape(dev, w, l)
    drain_x = (shape.drain[0] + shape.drain[2]) // 2
    offset = UNIT_MARGIN - shape.active[0]
    offset += (-(offset + drain_x)) % grid.TRACK
    return mos_template(dev, w, l, (offset, ACTIVE_BOTTOM), UNIT_MARGIN)


def check_opening_size(opening):
    """None, or a ring opening (width, height) in nm on the placement grid."""
    if opening is None:
        return None
    try:
        width, height = opening
    except (TypeError, ValueError):
        raise ZebrabiasError(f"ring opening {opening!r} must be (width, height) in nm") from None
    rings.check_size("ring opening", width, height)
    return (width, height)


def _centre(box):
    return (box[0] + box[2]) // 2


class MosArray(Prim):
    """Common part of the transistor primitives: netlist and layout from
    self.devices (a list of Device) and self.rows (a list of Row)."""

    # pitch of the Metal3 tracks over each row and of the Metal2 trunks; a wider pitch keeps
    # neighbouring nets' long parallel wires further apart
    track_pitch = grid.TRACK

    def setup(self, dev, ring, opening=None):
        info = check_device(dev)
        self.opening = check_opening_size(opening)
        self.dev = dev
        self.ring = rings.check_kind(ring or info["tap"])
        if self.ring != info["tap"]:
            raise ZebrabiasError(f"{dev} sits in a {info['tap']} ring, not {self.ring}: the ring ties its body")
        self.rail = info["rail"]
        self.pcell = info["pcell"]
        self.polarity = info["polarity"]

    def title(self):
        raise NotImplementedError

    def ring_text(self):
        if not self.opening:
            return self.ring
        return f"{self.ring} around {self.opening[0] / 1000:g} x {self.opening[1] / 1000:g} um"

    @property
    def ports(self):
        raise NotImplementedError

    @property
    def nets(self):
        """Track order: gates, then source buses, then drains."""
        found = []
        for kind in ("gate", "source", "drain"):
            for device in self.devices:
                net = getattr(device, kind)
                if net != self.rail and net not in found:
                    found.append(net)
        return found

    def netlist(self):
        lines = [f"* {self.name}: {self.title()}", f".subckt {self.name} {' '.join(self.ports)}"]
        count = 0
        dummy = 0
        for row in self.rows:
            size = f"w={um(row.w)} l={um(row.l)} ng=1"
            for slot in row.slots:
                if slot is DUMMY:
                    dummy += 1
                    lines.append(f"XD{dummy} {self.rail} {self.rail} {self.rail} {self.rail} {self.dev} {size}")
                else:
                    device = self.devices[slot]
                    count += 1
                    lines.append(f"XM{count} {device.drain} {device.gate} {device.source} {self.rail} "
                                 f"{self.dev} {size}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    # layout

    def _row_plan(self, row):
        """Unit template, gate levels and source bus of one row."""
        check_finger(self.dev, row.w, row.l)
        active = [slot for slot in row.slots if slot is not DUMMY]
        if not active:
            raise ZebrabiasError(f"{self.name}: a row holds only dummies")
        if DUMMY in row.slots[1:-1]:
            raise ZebrabiasError(f"{self.name}: dummies may only stand at the ends of a row")
        gates = [net for net in self.nets if any(self.devices[slot].gate == net for slot in active)]
        sources = {self.devices[slot].source for slot in active}
        if len(sources) > 1:
            raise ZebrabiasError(f"{self.name}: the units of one row must share their source net")
        bus = sources.pop()
        plan = {
            "row": row,
            "unit": unit_template(self.dev, row.w, row.l),
            "levels": {net: level for level, net in enumerate(gates)},
            "bus": None if bus == self.rail else bus,
            "active_top": ACTIVE_BOTTOM + row.w,
        }
        plan["strip_top"] = plan["active_top"] + GATE_GAP + (len(gates) - 1) * LEVEL_PITCH + GATE_STRIP
        # the bus riser takes the slot left of the first unit, so a row without dummies starts one slot later
        plan["lead"] = plan["unit"].bbox[2] if plan["bus"] and row.slots[0] is not DUMMY else 0
        return plan

    def _place(self):
        """Row plans with their bases and tracks, the trunk of each net, the first
        unit's x and the ring opening, all in nm."""
        plans = [self._row_plan(row) for row in self.rows]
        nets = self.nets
        margin = RING_MARGIN[self.ring]
        x_start = grid.snap_up(margin, grid.PLACE_X)
        array_right = max(x_start + p["lead"] + len(p["row"].slots) * p["unit"].bbox[2] for p in plans)
        trunk_x = {net: array_right + self.track_pitch * (k + 1) for k, net in enumerate(nets)}

        # Tracks keep the first row's offset from each row's base, so rows of one
        # geometry repeat at one pitch and a multi-row centroid stays exact.
        first_base = base = grid.snap_up(margin, grid.PLACE_Y)
        for plan in plans:
            offset = grid.snap_up(first_base + plan["strip_top"] + 100 + VIA_HALF, grid.TRACK) - first_base
            plan["base"] = base
            plan["tracks"] = {net: base + offset + k * self.track_pitch for k, net in enumerate(nets)}
            base = grid.snap_up(plan["tracks"][nets[-1]] + grid.TRACK, grid.PLACE_Y)
        top = grid.snap_up(base + margin - grid.PLACE_Y, grid.PLACE_Y)
        inner = (0, 0, grid.snap_up(trunk_x[nets[-1]] + margin, grid.PLACE_X), top)
        if self.opening:
            if self.opening[0] < inner[2] or self.opening[1] < inner[3]:
                raise ZebrabiasError(
                    f"{self.name}: ring opening {self.opening[0]} x {self.opening[1]} nm is smaller than the "
                    f"{inner[2]} x {inner[3]} nm that the array needs")
            inner = (0, 0) + self.opening
        return plans, trunk_x, x_start, inner

    def extent(self):
        return rings.drawn_box(self.ring, self._place()[3])

    def draw(self, canvas):
        plans, trunk_x, x_start, inner = self._place()
        nets = self.nets
        outer = rings.draw_ring(canvas, self.ring, inner)
        rings.wells(canvas, self.ring, outer)
        tap = tech.TAPS[self.ring]["width"]
        rail_x = (outer[0] + tap // 2, outer[2] - tap // 2)

        for plan in plans:
            self._draw_row(canvas, plan, x_start + plan["lead"], rail_x, trunk_x)

        for net in nets:
            low = min(p["tracks"][net] for p in plans) - M2_END
            high = max(p["tracks"][net] for p in plans) + M2_END
            low = min(low, high - TRUNK_MIN)
            canvas.box("Metal2", trunk_x[net] - 100, low, trunk_x[net] + 100, high)
            if net in self.ports:
                canvas.label("Metal2.label", net, trunk_x[net], (low + high) // 2)
        rings.ring_label(canvas, self.ring, outer)

    def _draw_row(self, canvas, plan, x_row, rail_x, trunk_x):
        unit, row, base, tracks = plan["unit"], plan["row"], plan["base"], plan["tracks"]
        shape, unit_w = unit.shape, unit.bbox[2]
        drain_x = _centre(shape.drain)
        places = []
        for c, slot in enumerate(row.slots):
            x = x_row + c * unit_w
            xy = canvas.place(unit, (x // grid.PLACE_X, base // grid.PLACE_Y))
            self._draw_unit(canvas, plan, xy, slot)
            places.append((xy, slot))
        active = [(xy, slot) for xy, slot in places if slot is not DUMMY]

        # rail, or source bus with rail pieces for the end dummies
        if plan["bus"] is None:
            canvas.box("Metal1", rail_x[0], base, rail_x[1], base + RAIL_TOP)
        else:
            riser_x = active[0][0][0] + drain_x - unit_w + grid.TRACK
            bus_right = active[-1][0][0] + shape.source[2]
            canvas.box("Metal1", riser_x - M1_PATCH[0], base, bus_right, base + RAIL_TOP)
            # The riser's Via1 lands on the bus itself. A pad of its own would stand
            # 15 nm above the bus and leave a notch to the first source strip (M1.b)
            # at every L that puts the strip less than 0.18 um to its right.
            self._via_stack(canvas, riser_x, base + RAIL_TOP // 2, tracks[plan["bus"]], pad=False)
            if places[0][1] is DUMMY:
                canvas.box("Metal1", rail_x[0], base, places[0][0][0] + shape.drain[2], base + RAIL_TOP)
            if places[-1][1] is DUMMY:
                canvas.box("Metal1", places[-1][0][0] + shape.source[0], base, rail_x[1], base + RAIL_TOP)

        # gate strips, one level for each gate net
        for net, level in plan["levels"].items():
            own = [xy for xy, slot in active if self.devices[slot].gate == net]
            low = base + plan["active_top"] + GATE_GAP + level * LEVEL_PITCH
            canvas.box("Metal1", own[0][0] + shape.poly[0], low, own[-1][0] + shape.poly[2], low + GATE_STRIP)
            self._via_stack(canvas, own[0][0] + drain_x - grid.TRACK, low + GATE_STRIP // 2, tracks[net])

        if self.pcell == "pmosHV":
            canvas.box("pSD", places[0][0][0] + shape.active[0] - 180, base + ACTIVE_BOTTOM - 400,
                       places[-1][0][0] + shape.active[2] + 180, base + plan["active_top"] + 400)
        for net, y in tracks.items():
            canvas.box("Metal3", x_row - plan["lead"], y - 100, trunk_x[net] + M2_END, y + 100)
            canvas.box("Via2", trunk_x[net] - VIA_HALF, y - VIA_HALF, trunk_x[net] + VIA_HALF, y + VIA_HALF)

    def _draw_unit(self, canvas, plan, xy, slot):
        shape = plan["unit"].shape
        base = plan["base"]
        x, y = xy
        poly_x0, poly_x1 = x + shape.poly[0], x + shape.poly[2]
        poly_mid = (poly_x0 + poly_x1) // 2
        half = tech.rule("Cnt.a") // 2
        level = 0 if slot is DUMMY else plan["levels"][self.devices[slot].gate]
        contact_y = base + plan["active_top"] + CONTACT_GAP + level * LEVEL_PITCH
        poly_top = base + plan["active_top"] + CONTACT_GAP + (len(plan["levels"]) - 1) * LEVEL_PITCH
        canvas.box("GatPoly", poly_x0, y + shape.poly[3] - 10, poly_x1, poly_top + 2 * half + tech.rule("Cnt.d"))
        canvas.box("Cont", poly_mid - half, contact_y, poly_mid + half, contact_y + 2 * half)
        source = (x + shape.source[0], x + shape.source[2])
        drain = (x + shape.drain[0], x + shape.drain[2])
        strip_low = base + plan["active_top"] + GATE_GAP
        if slot is DUMMY:
            for x0, x1 in (source, drain):
                canvas.box("Metal1", x0, base, x1, strip_low + GATE_STRIP)
            canvas.box("Metal1", source[0], strip_low, drain[1], strip_low + GATE_STRIP)
            return
        canvas.box("Metal1", source[0], base, source[1], y)
        device = self.devices[slot]
        self._via_stack(canvas, (drain[0] + drain[1]) // 2, y + plan["row"].w // 2, plan["tracks"][device.drain])

    def _via_stack(self, canvas, x, y_m1, y_track, pad=True):
        """Metal1 pad (unless the Via1 sits on a wider strip), Via1, a Metal2 riser
        up to a Metal3 track, Via2."""
        px, py = M1_PATCH
        if pad:
            canvas.box("Metal1", x - px, y_m1 - py, x + px, y_m1 + py)
        canvas.box("Via1", x - VIA_HALF, y_m1 - VIA_HALF, x + VIA_HALF, y_m1 + VIA_HALF)
        top = y_track + M2_END
        canvas.box("Metal2", x - 100, min(y_m1 - M2_END, top - RISER_MIN), x + 100, top)
        canvas.box("Via2", x - VIA_HALF, y_track - VIA_HALF, x + VIA_HALF, y_track + VIA_HALF)
