"""One row of single transistors in a tap ring, each terminal on a Metal2 track.

Blocks use it for the devices that belong to no matched array: cascodes, bias
diodes, switches and logic. Every drain, gate and non-rail source gets its own
Metal2 stub on a routing track, rising through the ring's top bar, so the
block routes it in the channel above. Sources on the ring's net drop to the row
rail, and stubs on the ring's net stop on the top bar.
"""

from .. import grid, tech
from ..devices import check_device, check_finger, mos_shape, mos_template, um
from ..errors import ZebrabiasError
from ..route import M1_PAD, WIRE_END, Router
from . import ring as rings
from .array import ACTIVE_BOTTOM, RAIL_TOP, RING_MARGIN
from .base import Prim, check_name

# the PCell's origin from the unit's left edge puts the source strip's centre on a track
ORIGIN_X = grid.TRACK - 150
GATE_GAP = 200
GATE_STRIP = 260
CONTACT_GAP = 250
# gate via centre above the active
GATE_VIA = CONTACT_GAP + 80
# Act.b between neighbours, from one unit's active to the next
ACTIVE_SPACE = 210


class Transistor:
    """One device: kit model, W and L in nm, and its drain, gate and source nets."""

    def __init__(self, name, dev, w, l, drain, gate, source):
        check_device(dev)
        check_finger(dev, w, l)
        self.name = name
        self.dev = dev
        self.w = w
        self.l = l
        self.drain = drain
        self.gate = gate
        self.source = source


class DeviceRow(Prim):
    """Transistors of one polarity side by side in one ring. net is the ring's net: VSS for a
    ptap ring and VDD for an ntap ring unless a well of its own is tied elsewhere."""

    def __init__(self, devices, name, net=None, spread=1):
        self.name = check_name(name)
        if spread not in (1, 2):
            raise ZebrabiasError(f"{name}: a device row spreads its stubs 1 or 2 tracks apart, not {spread!r}")
        # analog rows leave an empty track between a device's stubs, which cuts the coupling of
        # its gate to its source and drain along their run up to the channel
        self.spread = spread
        self.devices = list(devices)
        if not self.devices:
            raise ZebrabiasError(f"{name}: a device row needs at least one device")
        polarities = {tech.DEVICES[d.dev]["polarity"] for d in self.devices}
        if len(polarities) != 1:
            raise ZebrabiasError(f"{name}: NMOS and PMOS cannot share one ring")
        info = tech.DEVICES[self.devices[0].dev]
        self.dev = self.devices[0].dev
        self.ring = info["tap"]
        self.net = net or info["rail"]

    @property
    def ports(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        return found if self.net in found else found + [self.net]

    def netlist(self):
        lines = [f"* {self.name}: {len(self.devices)} devices in a {self.ring} ring on {self.net}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {self.net} {device.dev} "
                         f"w={um(device.w)} l={um(device.l)} ng=1")
        return "\n".join(lines + [".ends"]) + "\n"

    def describe(self):
        return [f"devices: {len(self.devices)} {self.dev} in a {self.ring} ring on {self.net}"]

    # placement

    def _units(self):
        """(device, template, left edge, drain track, gate track) of each unit, and the row's right end."""
        margin = RING_MARGIN[self.ring]
        x = grid.snap_up(margin, grid.TRACK)
        units = []
        for device in self.devices:
            template = mos_template(device.dev, device.w, device.l, (ORIGIN_X, ACTIVE_BOTTOM), 0)
            shape = template.shape
            drain_x = x + ORIGIN_X + (shape.drain[0] + shape.drain[2]) // 2
            step = self.spread * grid.TRACK
            drain_track = max(grid.snap_up(drain_x, grid.TRACK), x + grid.TRACK + 2 * step)
            poly_middle = x + ORIGIN_X + (shape.poly[0] + shape.poly[2]) // 2
            nearest = (poly_middle + grid.TRACK // 2) // grid.TRACK * grid.TRACK
            gate_track = min(max(nearest, x + grid.TRACK + step), drain_track - step)
            if gate_track < x + grid.TRACK + step:
                raise ZebrabiasError(f"{self.name}: no gate track between source and drain of {device.name}")
            units.append((device, template, x, drain_track, gate_track))
            active_right = x + ORIGIN_X + shape.active[2]
            x = max(grid.snap_up(active_right + ACTIVE_SPACE - ORIGIN_X, grid.TRACK), drain_track + step - grid.TRACK)
        return units, x

    def _place(self):
        units, right = self._units()
        margin = RING_MARGIN[self.ring]
        tallest = max(device.w for device in self.devices)
        top = ACTIVE_BOTTOM + tallest + GATE_VIA + M1_PAD[1]
        base = grid.snap_up(margin, grid.PLACE_Y)
        inner = (0, 0, grid.snap_up(right + margin, grid.PLACE_X), grid.snap_up(base + top + margin, grid.PLACE_Y))
        rings.check_opening(self.ring, inner[2], inner[3])
        return units, base, inner

    def extent(self):
        return rings.drawn_box(self.ring, self._place()[2])

    def pins(self):
        """(net, x) of every Metal2 stub, ring's net included, in the order drawn; the stubs end at
        the top of extent()."""
        units, base, inner = self._place()
        found = [(self.net, units[0][2])]
        for device, template, x, drain_track, gate_track in units:
            if device.source != self.net:
                found.append((device.source, x + grid.TRACK))
            found.append((device.gate, gate_track))
            found.append((device.drain, drain_track))
        return found

    def draw(self, canvas):
        units, base, inner = self._place()
        router = Router(canvas)
        outer = rings.draw_ring(canvas, self.ring, inner)
        rings.wells(canvas, self.ring, outer)
        top = self.extent()[3]
        bar_y = (inner[3] + outer[3]) // 2
        canvas.box("Metal1", outer[0] + rings.METAL1_INSET[self.ring], base,
                   outer[2] - rings.METAL1_INSET[self.ring], base + RAIL_TOP)

        # stubs on the ring's net stop on its top bar
        router.vertical(units[0][2], bar_y - WIRE_END, top)
        labelled = set()
        for net, x in self.pins():
            if net == self.net:
                router.via(x, bar_y, "Metal1", "Metal2")
            if net not in labelled:
                canvas.label("Metal2.label", net, x, top - WIRE_END)
                labelled.add(net)

        for device, template, x, drain_track, gate_track in units:
            self._draw_unit(canvas, router, device, template, x, base, drain_track, gate_track, top)

        if tech.DEVICES[self.dev]["pcell"] == "pmosHV":
            first, last = units[0], units[-1]
            canvas.box("pSD", first[2] + ORIGIN_X + first[1].shape.active[0] - 180, base + ACTIVE_BOTTOM - 400,
                       last[2] + ORIGIN_X + last[1].shape.active[2] + 180,
                       base + ACTIVE_BOTTOM + max(d.w for d in self.devices) + 400)

    def _draw_unit(self, canvas, router, device, template, x, base, drain_track, gate_track, top):
        shape = template.shape
        xy = canvas.place(template, (x // grid.PLACE_X, base // grid.PLACE_Y))
        ox, oy = xy
        active_top = oy + shape.active[3]
        middle = oy + device.w // 2

        # source to the rail, or up on its own track
        source = (ox + shape.source[0], ox + shape.source[2])
        if device.source == self.net:
            canvas.box("Metal1", source[0], base, source[1], oy)
        else:
            source_x = x + grid.TRACK
            router.via(source_x, middle, "Metal1", "Metal2", pad=(M1_PAD[0], M1_PAD[1]))
            router.vertical(source_x, middle - WIRE_END, top)

        # drain, with a Metal2 jog to its track
        drain_x = ox + (shape.drain[0] + shape.drain[2]) // 2
        router.via(drain_x, middle, "Metal1", "Metal2", pad=M1_PAD)
        if drain_x != drain_track:
            canvas.box("Metal2", drain_x - WIRE_END, middle - 100, drain_track + 100, middle + 100)
        router.vertical(drain_track, middle - WIRE_END, top)

        # gate contact, a strip over the poly out to the gate track
        poly = (ox + shape.poly[0], ox + shape.poly[2])
        half = tech.rule("Cnt.a") // 2
        contact_x = min(max(gate_track, poly[0] + half + 70), poly[1] - half - 70)
        contact_y = active_top + CONTACT_GAP
        canvas.box("GatPoly", poly[0], oy + shape.poly[3] - 10, poly[1], contact_y + 2 * half + tech.rule("Cnt.d"))
        canvas.box("Cont", contact_x - half, contact_y, contact_x + half, contact_y + 2 * half)
        strip_low = active_top + GATE_GAP
        canvas.box("Metal1", min(poly[0], gate_track - M1_PAD[0]), strip_low,
                   max(poly[1], gate_track + M1_PAD[0]), strip_low + GATE_STRIP)
        router.via(gate_track, active_top + GATE_VIA, "Metal1", "Metal2", pad=M1_PAD)
        router.vertical(gate_track, active_top + GATE_VIA - WIRE_END, top)
