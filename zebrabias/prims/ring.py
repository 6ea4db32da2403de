from .. import grid, tech
from ..devices import tap_template
from ..errors import ZebrabiasError
from .base import Prim, check_name

KINDS = tuple(tech.TAPS)
# Metal1 inset of the tap PCells from their Activ edge, across the bar
METAL1_INSET = {"ptap": 140, "ntap": 80}


def check_kind(kind):
    if kind not in tech.TAPS:
        raise ZebrabiasError(f"unknown ring kind '{kind}'; known: {', '.join(KINDS)}")
    return kind


# How far the tap PCells draw an implant or nBuLay past their Activ, into the opening
INWARD = {"ptap": 30, "ntap": 240}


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


def draw_ring(canvas, kind, inner):
    """Four tap PCell bars around the inner box (nm, on the placement grid),
    with a closed Metal1 annulus over them; returns the outer box."""
    check_kind(kind)
    width = tech.TAPS[kind]["width"]
    x0, y0, x1, y1 = inner
    check_opening(kind, x1 - x0, y1 - y0)
    if (x0 % grid.PLACE_X or x1 % grid.PLACE_X or y0 % grid.PLACE_Y or y1 % grid.PLACE_Y):
        raise ZebrabiasError(f"ring box {inner} is off the placement grid")
    height = y1 - y0 + 2 * width
    bars = [
        ((x0 - width, y0 - width), width, height),
        ((x1, y0 - width), width, height),
        ((x0, y0 - width), x1 - x0, width),
        ((x0, y1), x1 - x0, width),
    ]
    for (x, y), bar_w, bar_l in bars:
        template = tap_template(kind, bar_w, bar_l, offset=(x % grid.PLACE_X, y % grid.PLACE_Y))
        canvas.place(template, (x // grid.PLACE_X, y // grid.PLACE_Y))
    inset = METAL1_INSET[kind]
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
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
    grow = tech.rule("TGO.a") + 30
    canvas.box("ThickGateOx", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    if kind == "ntap":
        grow = tech.rule("NW.e1")
        canvas.box("NWell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)


class Ring(Prim):
    """A tap ring on its own: ptap (VSS) or ntap (VDD) around an empty box."""

    def __init__(self, kind="ptap", width=4800, height=4200, name=None):
        self.kind = check_kind(kind)
        for label, value, pitch in (("width", width, grid.PLACE_X), ("height", height, grid.PLACE_Y)):
            if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
                raise ZebrabiasError(f"ring {label} must be a positive whole number of nm, got {value!r}")
            if value % pitch:
                raise ZebrabiasError(f"ring {label} {value} nm is not a multiple of the {pitch} nm placement pitch")
        check_opening(kind, width, height)
        self.width = width
        self.height = height
        self.name = check_name(name or f"ring_{kind}")
        self.net = tech.TAPS[kind]["net"]

    def draw(self, canvas):
        outer = draw_ring(canvas, self.kind, (0, 0, self.width, self.height))
        wells(canvas, self.kind, outer)
        ring_label(canvas, self.kind, outer)

    def netlist(self):
        return (f"* {self.name}: {self.kind} ring, {self.width / 1000:g} x {self.height / 1000:g} um inside\n"
                f".subckt {self.name} {self.net}\n.ends\n")

    def describe(self):
        return [f"ring: {self.kind} around {self.width / 1000:g} x {self.height / 1000:g} um"]
