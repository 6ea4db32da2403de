"""Tap rings of our own drawing, around a box on the placement grid."""

from .. import grid, tech
from ..errors import ZebrabiasError
from .base import Prim, check_name

KINDS = tuple(tech.TAPS)
# Contacts and the Metal1 edge, in from the Activ edge across the bar
# (M1.c is 0, so Metal1 stops on the contact's edge)
METAL1_INSET = {"ptap": 140, "ntap": 80}
CONTACT = tech.rule("Cnt.a")
PITCH = tech.rule("Cnt.a") + tech.rule("Cnt.b")
# The space between the contacts of a side bar and of a bottom or top bar:
# more than Cnt.b1, so that the two never read as one array of more than 4 x 4
CORNER_GAP = tech.rule("Cnt.b1") + 10
ENDCAP = tech.rule("M1.c1")
# pSD past the ptap's Activ (pSD.c1); NWell and nBuLay past the ntap's Activ (NW.e)
INWARD = {"ptap": tech.rule("pSD.c1"), "ntap": tech.rule("NW.e")}
GRID = tech.rule("grid")


def check_kind(kind):
    if kind not in tech.TAPS:
        raise ZebrabiasError(f"unknown ring kind '{kind}'; known: {', '.join(KINDS)}")
    return kind


def check_size(what, width, height):
    """Refuse a width or height that is not a positive multiple of the placement pitch."""
    for label, value, pitch in (("width", width, grid.PLACE_X), ("height", height, grid.PLACE_Y)):
        if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
            raise ZebrabiasError(f"{what} {label} must be a positive whole number of nm, got {value!r}")
        if value % pitch:
            raise ZebrabiasError(f"{what} {label} {value} nm is not a multiple of the {pitch} nm placement pitch")


def check_opening(kind, width, height):
    """Refuse an opening whose inner edge of the ring breaks pSD.l (ptap) or NBL.b (ntap)."""
    inward = INWARD[kind]
    hole = (width - 2 * inward, height - 2 * inward)
    if kind == "ptap":
        area = tech.rule("pSD.l")
        if hole[0] <= 0 or hole[1] <= 0 or hole[0] * hole[1] < area:
            raise ZebrabiasError(
                f"ptap ring opening {width} x {height} nm is too small: the pSD hole inside it must be "
                f"at least {area / 1e6:g} um2 (pSD.l)")
    else:
        notch = tech.rule("NBL.b")
        if min(hole) < notch:
            raise ZebrabiasError(
                f"ntap ring opening {width} x {height} nm is too small: the nBuLay hole inside it must be "
                f"at least {notch} nm across (NBL.b)")


def contact_line(low, high):
    """Lower edges of the contacts that fit between low and high (nm) on the
    contact pitch, the row centred on the 5 nm grid; at least one must fit."""
    count = (high - low - CONTACT) // PITCH + 1
    if count < 1:
        raise ZebrabiasError(f"no contact fits between {low} and {high} nm")
    spare = high - low - (count - 1) * PITCH - CONTACT
    first = low + (spare // 2) // GRID * GRID
    return [first + k * PITCH for k in range(count)]


def across(kind, edge):
    """Lower edges of the contacts across a bar whose outer Activ edge is at edge."""
    inset = METAL1_INSET[kind]
    found = contact_line(edge + inset, edge + tech.TAPS[kind]["width"] - inset)
    if found[0] != edge + inset:
        raise ZebrabiasError(f"{kind} bar width does not fit whole contacts between its insets")
    return found


def bars(kind, inner):
    """The outer box of the ring around inner, its two side bars and its bottom and top bars."""
    width = tech.TAPS[kind]["width"]
    x0, y0, x1, y1 = inner
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(ox0, oy0, x0, oy1), (x1, oy0, ox1, oy1)]
    ends = [(x0, oy0, x1, y0), (x0, y1, x1, oy1)]
    return (ox0, oy0, ox1, oy1), sides, ends


def bar_layers(kind, bar):
    """(layer, box) of one bar: its Activ, and its implant or wells."""
    grow = INWARD[kind]
    bx0, by0, bx1, by1 = bar
    layers = ["pSD"] if kind == "ptap" else ["NWell", "nBuLay"]
    return [("Activ", bar)] + [(layer, (bx0 - grow, by0 - grow, bx1 + grow, by1 + grow)) for layer in layers]


def cover_layers(kind, outer):
    """(layer, box) of the thick oxide and the well over the whole ring."""
    grow = tech.rule("TGO.a") + 30
    found = [("ThickGateOx", (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow))]
    if kind == "ntap":
        grow = tech.rule("NW.e1")
        found.append(("NWell", (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)))
    return found


def drawn_box(kind, inner, covered=True):
    """The box around every shape of the ring around inner, with the cover of
    wells() when covered. Each cell draws inside its ring, so this is the cell's box too."""
    check_kind(kind)
    outer, sides, ends = bars(kind, inner)
    boxes = [box for bar in sides + ends for _, box in bar_layers(kind, bar)]
    if covered:
        boxes += [box for _, box in cover_layers(kind, outer)]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def draw_ring(canvas, kind, inner):
    """The tap ring around the inner box (nm, on the placement grid): Activ,
    contacts, a closed Metal1 annulus and the implant or wells; returns the outer box."""
    check_kind(kind)
    x0, y0, x1, y1 = inner
    check_opening(kind, x1 - x0, y1 - y0)
    if (x0 % grid.PLACE_X or x1 % grid.PLACE_X or y0 % grid.PLACE_Y or y1 % grid.PLACE_Y):
        raise ZebrabiasError(f"ring box {inner} is off the placement grid")
    inset = METAL1_INSET[kind]
    (ox0, oy0, ox1, oy1), sides, ends = bars(kind, inner)
    for bar in sides + ends:
        for layer, box in bar_layers(kind, bar):
            canvas.box(layer, *box)

    # The side bars own the corners, and the end bars keep CORNER_GAP from their
    # contacts at any length. The kit's tap PCells centre contacts on each bar, so
    # an ntap ring of four of them broke Cnt.b at the corners for some lengths.

    # side bars
    along = contact_line(oy0 + inset + ENDCAP, oy1 - inset - ENDCAP)
    for bx0, _, _, _ in sides:
        for x in across(kind, bx0):
            for y in along:
                canvas.box("Cont", x, y, x + CONTACT, y + CONTACT)
    # bottom and top bars
    gap = CORNER_GAP - inset
    along = contact_line(x0 + gap, x1 - gap)
    for _, by0, _, _ in ends:
        for y in across(kind, by0):
            for x in along:
                canvas.box("Cont", x, y, x + CONTACT, y + CONTACT)

    canvas.box("Metal1", ox0 + inset, oy0 + inset, ox1 - inset, y0 - inset)
    canvas.box("Metal1", ox0 + inset, y1 + inset, ox1 - inset, oy1 - inset)
    canvas.box("Metal1", ox0 + inset, oy0 + inset, x0 - inset, oy1 - inset)
    canvas.box("Metal1", x1 + inset, oy0 + inset, ox1 - inset, oy1 - inset)
    return (ox0, oy0, ox1, oy1)


def ring_label(canvas, kind, outer):
    width = tech.TAPS[kind]["width"]
    x = outer[0] + width // 2
    y = (outer[1] + outer[3]) // 2
    canvas.label("Metal1.label", tech.TAPS[kind]["net"], x, y)


def wells(canvas, kind, outer):
    """Thick-oxide and well layers that cover the whole ring."""
    for layer, box in cover_layers(kind, outer):
        canvas.box(layer, *box)


class Ring(Prim):
    """A tap ring on its own: ptap (VSS) or ntap (VDD) around an empty box."""

    def __init__(self, kind="ptap", width=4800, height=4200, name=None):
        self.kind = check_kind(kind)
        check_size("ring", width, height)
        check_opening(kind, width, height)
        self.width = width
        self.height = height
        self.name = check_name(name or f"ring_{kind}")
        self.net = tech.TAPS[kind]["net"]

    def extent(self):
        return drawn_box(self.kind, (0, 0, self.width, self.height))

    def draw(self, canvas):
        outer = draw_ring(canvas, self.kind, (0, 0, self.width, self.height))
        wells(canvas, self.kind, outer)
        ring_label(canvas, self.kind, outer)

    def netlist(self):
        return (f"* {self.name}: {self.kind} ring, {self.width / 1000:g} x {self.height / 1000:g} um inside\n"
                f".subckt {self.name} {self.net}\n.ends\n")

    def describe(self):
        return [f"ring: {self.kind} around {self.width / 1000:g} x {self.height / 1000:g} um"]
