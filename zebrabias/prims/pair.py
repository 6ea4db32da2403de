from ..devices import check_finger, um
from ..errors import ZebrabiasError
from .array import Device, MosArray, Row
from .base import check_name
from .pattern import DUMMY, check_total, render

PATTERNS = ("ABBA", "cross")


def pair_pattern(units, pattern, dummies=True):
    """Rows of slots (0 for A, 1 for B), bottom row first.

    ABBA repeats A B B A along one row. cross puts two rows in a checkerboard,
    A B A B over B A B A, so each device sits diagonally from itself.
    """
    if pattern not in PATTERNS:
        raise ZebrabiasError(f"unknown pair pattern '{pattern}'; known: {', '.join(PATTERNS)}")
    if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units % 2:
        raise ZebrabiasError(f"pair units {units!r}: each device needs an even number of units, at least 2")
    check_total(2 * units, f"pair of {units} units a side")
    if pattern == "ABBA":
        rows = [[(0, 1, 1, 0)[k % 4] for k in range(2 * units)]]
    else:
        rows = [[k % 2 for k in range(units)], [(k + 1) % 2 for k in range(units)]]
    if dummies:
        rows = [[DUMMY] + row + [DUMMY] for row in rows]
    return rows


class Pair(MosArray):
    """Matched pair: devices A and B with their own gate and drain and a shared source s."""

    def __init__(self, dev="sg13_hv_nmos", w=2000, l=1000, units=2, pattern="ABBA", dummies=True,
                 ring=None, opening=None, name=None):
        self.setup(dev, ring, opening)
        check_finger(dev, w, l)
        self.w = w
        self.l = l
        self.units = units
        self.pattern_name = pattern
        self.dummies = bool(dummies)
        self.pattern = pair_pattern(units, pattern, self.dummies)
        self.devices = [Device("ga", "s", "da"), Device("gb", "s", "db")]
        self.rows = [Row(w, l, slots) for slots in self.pattern]
        self.name = check_name(name or f"pair_{self.polarity}_{pattern.lower()}")

    @property
    def ports(self):
        return ["da", "db", "ga", "gb", "s", self.rail]

    def title(self):
        return f"{self.dev} pair, {self.units} units each, {self.pattern_name}"

    def describe(self):
        return [
            f"device: {self.dev} w={um(self.w)} l={um(self.l)}",
            f"units: {self.units} each, pattern {self.pattern_name}, dummies {'yes' if self.dummies else 'no'}",
            f"ring: {self.ring_text()}",
            "placement (top row first, A drives da, B drives db, x is a dummy):",
        ] + ["  " + line for line in render(self.pattern).splitlines()]
