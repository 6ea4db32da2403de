"""Block layouts from ringed cells in tiers, routed in channels on the tracks.

Cells sit in tiers, bottom-aligned, and every cell brings its nets up as Metal2
stubs through the top of its ring. The channel above a tier joins them on Metal3
tracks, packed by the left-edge rule, and a net that several tiers use runs on a
Metal2 spine at the right of the block. Each ring reaches its supply through a
via stack on its bottom bar and a strap down to the supply band under its tier:
VSS on Metal4, VDD on Metal5, both joined by spines at the left of the block.
"""

from .. import grid, tech
from ..errors import ZebrabiasError
from ..prims import ring as rings
from ..prims.array import M2_END, MosArray
from ..prims.devrow import DeviceRow
from ..prims.rstring import ResistorString
from ..route import M1_PAD, WIRE_END, Router

SUPPLIES = ("VDD", "VSS")
SUPPLY_METAL = {"VSS": "Metal4", "VDD": "Metal5"}
# space between neighbouring rings: more than NBL.c between ntap rings on different nets
CELL_GAP = 4800
# the supply band under each tier: a rail of each supply, one above the other on its own metal
RAIL = 1200
BAND = 2 * grid.TRACK + RAIL
STRAPS_PER_CELL = 2


class Cell:
    """A primitive drawn as a subcell: its nets as Metal2 stubs (net, x) that end at `top`,
    in the cell's frame, and the net of its ring."""

    def __init__(self, prim, nets=None):
        self.prim = prim
        self.name = prim.name
        self.nets = dict(nets or {})
        self.box = prim.extent()
        self.ring_net = self._ring_net()
        self.stubs, self.ties = self._stubs()

    def _ring_net(self):
        if isinstance(self.prim, DeviceRow):
            return self.prim.net
        return tech.TAPS[self.prim.ring]["net"]

    def net(self, port):
        return self.nets.get(port, port)

    def _stubs(self):
        """Stubs (net, x, bottom), where the block draws the Metal2 from bottom up to the top;
        ties are stubs on the ring's net, joined to the top bar by a Via1."""
        prim = self.prim
        if isinstance(prim, DeviceRow):
            found = [(net, x, None) for net, x in prim.pins() if net != prim.net or net not in SUPPLIES]
            return found, []
        if isinstance(prim, MosArray):
            plans, trunk_x, x_start, inner = prim._place()
            found = []
            for net in prim.nets:
                top = max(plan["tracks"][net] for plan in plans) + M2_END
                found.append((self.net(net), trunk_x[net], top - 2 * M2_END))
        elif isinstance(prim, ResistorString):
            found = [(self.net(port), x, y) for port, x, y in resistor_heads(prim)]
        else:
            raise ZebrabiasError(f"{prim.name}: no stubs known for a {type(prim).__name__}")
        stubs = [stub for stub in found if stub[0] != self.ring_net]
        ties = [stub for stub in found if stub[0] == self.ring_net]
        return stubs, ties

    def pins(self):
        """(net, x) of the stubs that the block routes."""
        return [(net, x) for net, x, _ in self.stubs]


def resistor_heads(prim):
    """(port, x, y) of the Via1 on each end head of a resistor string, x on a track."""
    unit, slots, (x_start, base), inner = prim._place()
    shape = unit.shape
    unit_w = unit.bbox[2]
    heads = {}
    actual = [c for c, slot in enumerate(slots) if slot is not None]
    first, last = actual[0], actual[-1]
    y = base + unit.offset[1]
    x0 = x_start + first * unit_w + unit.offset[0]
    heads["a"] = (x0 + shape.bottom[0], y + shape.bottom[1], x0 + shape.bottom[2], y + shape.bottom[3])
    x1 = x_start + last * unit_w + unit.offset[0]
    end = shape.top if prim.connect == "parallel" or (prim.units - 1) % 2 == 0 else shape.bottom
    heads["b"] = (x1 + end[0], y + end[1], x1 + end[2], y + end[3])
    found = []
    for port, box in heads.items():
        middle = (box[0] + box[2]) // 2
        x = (middle + grid.TRACK // 2) // grid.TRACK * grid.TRACK
        found.append((port, x, (box[1] + box[3]) // 2))
    return found


class Floorplan:
    """Tiers of cells, bottom first, with the channels and supplies between them."""

    def __init__(self, name, tiers, ports, labels=(), vdd_nets=()):
        self.name = name
        self.tiers = [list(tier) for tier in tiers]
        self.ports = list(ports)
        self.labels = list(labels)
        self.vdd_nets = set(vdd_nets) | {"VDD"}

    def supply_of(self, net):
        """The supply that shields a net: VDD for the gates and nodes that must follow VDD, else VSS."""
        return "VDD" if net in self.vdd_nets else "VSS"

    def _assign(self, spans):
        """Left-edge packing: {net: track index} and the list of track ends."""
        order = sorted(spans, key=lambda net: (min(spans[net]), net))
        ends = []
        tracks = {}
        for net in order:
            low, high = min(spans[net]), max(spans[net])
            for index, end in enumerate(ends):
                if low - end >= 2 * grid.TRACK:
                    tracks[net] = index
                    ends[index] = high
                    break
            else:
                tracks[net] = len(ends)
                ends.append(high)
        return tracks, ends

    def plan(self):
        """Everything draw() needs, in the block's frame."""
        left = 2 * grid.TRACK + RAIL
        right = left
        tiers = []
        for tier in self.tiers:
            x = left
            placed = []
            nets = {}
            for cell in tier:
                x0, y0, x1, y1 = cell.box
                origin_x = grid.snap_up(x - x0, grid.PLACE_X)
                placed.append((cell, origin_x))
                for net, pin_x in cell.pins():
                    nets.setdefault(net, []).append(origin_x + pin_x)
                x = origin_x + x1 + CELL_GAP
                right = max(right, origin_x + x1)
            tiers.append({"placed": placed, "nets": nets})

        # spines for nets in more than one channel
        used = {}
        for index, tier in enumerate(tiers):
            for net in tier["nets"]:
                used.setdefault(net, []).append(index)
        spine_nets = sorted(net for net, found in used.items() if len(found) > 1 and net not in SUPPLIES)
        x = grid.snap_up(right + CELL_GAP, grid.TRACK)
        spines = {}
        shield_spines = []
        for supply in ("VSS", "VDD"):
            own = [net for net in spine_nets if self.supply_of(net) == supply]
            if not own:
                continue
            for net in own:
                shield_spines.append((x, supply))
                spines[net] = x + grid.TRACK
                x += 2 * grid.TRACK
            shield_spines.append((x, supply))
            x += grid.TRACK
        supply_x = {net: x + (1 + 2 * k) * grid.TRACK for k, net in enumerate(SUPPLIES)}
        block_right = grid.snap_up(max(supply_x.values()) + 4 * grid.TRACK, grid.PLACE_X)

        # from the bottom up: each tier, then its channel's tracks and the band above them
        y = BAND
        for tier in tiers:
            tier["bottom"] = y
            cells = []
            top = y
            for cell, origin_x in tier["placed"]:
                origin_y = grid.snap_up(y - cell.box[1], grid.PLACE_Y)
                cells.append((cell, origin_x, origin_y))
                top = max(top, origin_y + cell.box[3])
            tier["cells"] = cells
            tier["channel"] = grid.snap_up(top + grid.TRACK, grid.TRACK)
            spans = {}
            for net, xs in tier["nets"].items():
                reach = list(xs)
                if net in spines:
                    reach.append(spines[net])
                if net in SUPPLIES:
                    reach.append(supply_x[net])
                spans[net] = reach
            tier["spans"] = spans
            tier["tracks"] = {}
            tier["shields"] = []
            slot = tier["channel"] + grid.TRACK
            for supply in ("VSS", "VDD"):
                own = {net: reach for net, reach in spans.items() if self.supply_of(net) == supply}
                if not own:
                    continue
                tracks, ends = self._assign(own)
                for k in range(len(ends) + 1):
                    tier["shields"].append((slot + 2 * k * grid.TRACK, supply))
                tier["tracks"].update({net: slot + (2 * k + 1) * grid.TRACK for net, k in tracks.items()})
                slot += (2 * len(ends) + 1) * grid.TRACK
            tier["band"] = slot
            y = tier["band"] + BAND
        return {"tiers": tiers, "spines": spines, "shield_spines": shield_spines, "supply_x": supply_x, "left": left,
                "box": (0, 0, block_right, y)}

    def draw(self, canvas, child_canvas):
        """Draw the block onto canvas; child_canvas(name) gives an empty canvas for a subcell."""
        plan = self.plan()
        router = Router(canvas)
        drawn = {}
        for tier in plan["tiers"]:
            for cell, x, y in tier["cells"]:
                if cell.name not in drawn:
                    child = child_canvas(cell.name)
                    cell.prim.draw(child)
                    drawn[cell.name] = child
                canvas.cell(drawn[cell.name], x, y)
                self._draw_stubs(canvas, router, cell, x, y)

        bands = [BAND // 2] + [tier["band"] + BAND // 2 for tier in plan["tiers"]]
        self._draw_supplies(canvas, router, plan, bands)
        self._draw_channels(canvas, router, plan)
        self._draw_labels(canvas, plan)
        return plan

    def _draw_stubs(self, canvas, router, cell, x, y):
        x0, y0, x1, y1 = cell.box
        for net, pin_x, bottom in cell.stubs + cell.ties:
            if bottom is None:
                continue
            if isinstance(cell.prim, ResistorString):
                router.via(x + pin_x, y + bottom, "Metal1", "Metal2", pad=M1_PAD)
            router.vertical(x + pin_x, y + bottom - WIRE_END, y + y1)
        inner_top = self._inner_top(cell)
        bar_y = y + inner_top + tech.TAPS[cell.prim.ring]["width"] // 2
        for net, pin_x, bottom in cell.ties:
            router.via(x + pin_x, bar_y, "Metal1", "Metal2")

    def _inner_top(self, cell):
        return cell.prim._place()[-1][3]

    def _draw_supplies(self, canvas, router, plan, bands):
        left = plan["left"]
        right = plan["box"][2]
        low, high = bands[0] - RAIL // 2, bands[-1] + RAIL // 2
        for net, metal in SUPPLY_METAL.items():
            column = left - RAIL // 2 - grid.TRACK
            canvas.box(metal, column - RAIL // 2, low, column + RAIL // 2, high)
            for band in bands:
                canvas.box(metal, column - RAIL // 2, band - RAIL // 2, right, band + RAIL // 2)

        # each ring to the band under its tier
        for index, tier in enumerate(plan["tiers"]):
            band = bands[index]
            for cell, x, y in tier["cells"]:
                net = cell.ring_net
                if net not in SUPPLIES:
                    continue
                x0, y0, x1, y1 = cell.box
                bar_y = y - tech.TAPS[cell.prim.ring]["width"] // 2
                width = x1 - x0
                for k in range(STRAPS_PER_CELL):
                    strap_x = grid.snap_up(x + x0 + (k + 1) * width // (STRAPS_PER_CELL + 1), grid.TRACK)
                    router.via(strap_x, bar_y, "Metal1", SUPPLY_METAL[net])
                    canvas.box(SUPPLY_METAL[net], strap_x - RAIL // 4, band, strap_x + RAIL // 4,
                               bar_y + 200)

    def _draw_channels(self, canvas, router, plan):
        spines = plan["spines"]
        reach = {}
        for tier in plan["tiers"]:
            for net, track_y in tier["tracks"].items():
                pins = [(x + pin_x, y + cell.box[3]) for cell, x, y in tier["cells"]
                        for pin_net, pin_x in cell.pins() if pin_net == net]
                extra = [spines[net]] if net in spines else []
                if net in SUPPLIES:
                    extra.append(plan["supply_x"][net])
                router.route(pins, track_y, reach=extra)
                if net in spines:
                    canvas.box("Via2", spines[net] - 95, track_y - 95, spines[net] + 95, track_y + 95)
                    reach.setdefault(net, []).append(track_y)
                if net in SUPPLIES:
                    self._supply_tap(canvas, router, plan, net, track_y, tier["band"] + BAND // 2)
        for net, ys in reach.items():
            router.vertical(spines[net], min(ys) - WIRE_END, max(ys) + WIRE_END)

        # shields between the tracks of every channel and between the spines, each on the supply
        # that the nets beside it follow
        shields = [shield for tier in plan["tiers"] for shield in tier["shields"]]
        for tier in plan["tiers"]:
            for y, supply in tier["shields"]:
                router.horizontal(y, plan["left"], plan["supply_x"][supply] + WIRE_END)
                self._supply_tap(canvas, router, plan, supply, y, tier["band"] + BAND // 2)
        for x, supply in plan["shield_spines"]:
            own = [y for y, net in shields if net == supply]
            router.vertical(x, min(own) - WIRE_END, max(own) + WIRE_END)
            for y in own:
                canvas.box("Via2", x - 95, y - 95, x + 95, y + 95)

    def _supply_tap(self, canvas, router, plan, net, track_y, band):
        x = plan["supply_x"][net]
        metal = SUPPLY_METAL[net]
        router.via(x, track_y, "Metal3", metal)
        # the Metal4 landing of a VDD tap spans a whole track pitch, so taps on neighbouring
        # tracks join instead of leaving a notch under Metal4's space
        if metal == "Metal5":
            canvas.box("Metal4", x - 200, track_y - grid.TRACK // 2, x + 200, track_y + grid.TRACK // 2)
        canvas.box(metal, x - RAIL // 4, track_y - 200, x + RAIL // 4, band)

    def _draw_labels(self, canvas, plan):
        left = plan["left"]
        for net in self.ports + self.labels:
            if net in SUPPLIES:
                column = left - RAIL // 2 - grid.TRACK
                canvas.label(f"{SUPPLY_METAL[net]}.label", net, column, plan["box"][3] // 2)
                continue
            for tier in plan["tiers"]:
                if net in tier["tracks"]:
                    xs = tier["spans"][net]
                    canvas.label("Metal3.label", net, min(xs), tier["tracks"][net])
                    break
            else:
                raise ZebrabiasError(f"{self.name}: net {net} to be labelled has no track")
