"""Wires and vias on the project's routing tracks.

Metal2 runs vertically and Metal3 horizontally, both on the track pitch of
zebrabias/grid.py; Metal4 and Metal5 carry the supplies. Every block layout
draws its wiring through Router, whichever backend places its cells, so both
backends give the same geometry.
"""

from . import grid, tech
from .errors import ZebrabiasError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}
WIRE = tech.rule("Mn.a")
VIA = tech.rule("Vn.a")
HALF_VIA = VIA // 2
# wire past a via's centre: half the via and the end enclosure (Vn.c1)
WIRE_END = HALF_VIA + tech.rule("Vn.c1")
# Metal1 under a Via1 (V1.c1 on the long sides) and a wire that meets Mn.d on its own
M1_PAD = (160, 145)
SHORTEST = 800


class Router:
    """Draws wires and via stacks on a canvas, at an offset on the placement grid."""

    def __init__(self, canvas, tracks=None):
        self.canvas = canvas
        self.tracks = tracks if tracks is not None else getattr(canvas, "tracks", None) or grid.routing_tracks()

    def vertical(self, x, y0, y1, layer="Metal2", width=WIRE):
        if layer == "Metal2":
            self.tracks.check("Metal2", x)
        low, high = min(y0, y1), max(y0, y1)
        if high - low < SHORTEST:
            high = low + SHORTEST
        self.canvas.box(layer, x - width // 2, low, x + width // 2, high)

    def horizontal(self, y, x0, x1, layer="Metal3", width=WIRE):
        if layer == "Metal3":
            self.tracks.check("Metal3", y)
        low, high = min(x0, x1), max(x0, x1)
        if high - low < SHORTEST:
            high = low + SHORTEST
        self.canvas.box(layer, low, y - width // 2, high, y + width // 2)

    def via(self, x, y, lower, upper, pad=None):
        """A via stack from lower to upper metal at (x, y), with a pad on every metal in between.
        pad=(half width, half height) draws pads on the end metals too."""
        first, last = METALS.index(lower), METALS.index(upper)
        if first >= last:
            raise ZebrabiasError(f"a via goes up from {lower}, not to {upper}")
        for index in range(first, last):
            low, high = METALS[index], METALS[index + 1]
            self.canvas.box(VIAS[(low, high)], x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)
            if index > first:
                self._pad(low, x, y, None)
        if pad:
            self._pad(lower, x, y, pad)
            self._pad(upper, x, y, pad)

    def _pad(self, layer, x, y, half):
        if half is None:
            half = M1_PAD if layer == "Metal1" else (200, 200)
        self.canvas.box(layer, x - half[0], y - half[1], x + half[0], y + half[1])

    def riser(self, x, y_from, y_to):
        """Metal2 on track x from a via at y_from to a Via2 at y_to."""
        self.tracks.check("Metal3", y_to)
        low, high = sorted((y_from, y_to))
        self.vertical(x, low - WIRE_END, high + WIRE_END)
        self.canvas.box("Via2", x - HALF_VIA, y_to - HALF_VIA, x + HALF_VIA, y_to + HALF_VIA)

    def route(self, pins, track_y, reach=()):
        """Join pins ((x, y) at the top of a Metal2 stub, x on a track) on the Metal3 track at
        track_y, each pin rising to it; reach adds x positions that the track must cover."""
        if not pins and not reach:
            raise ZebrabiasError("a route needs at least one pin")
        self.tracks.check("Metal3", track_y)
        for x, y in pins:
            self.tracks.check("Metal2", x)
            if y > track_y:
                raise ZebrabiasError(f"pin at ({x}, {y}) lies above its track at {track_y}")
        xs = []
        for x, y in pins:
            self.riser(x, y, track_y)
            xs.append(x)
        xs += list(reach)
        self.horizontal(track_y, min(xs) - WIRE_END, max(xs) + WIRE_END)
