from ..devices import check_finger, um
from ..errors import ZebrabiasError
from .array import Device, MosArray, Row
from .pattern import check_total
from .base import check_name
from .pattern import DUMMY


class CascodeStack(MosArray):
    """A source device under its cascode: gs drives the lower row, gc the upper,
    and the cascode's drain d is the output. The node between them stays inside."""

    def __init__(self, dev="sg13_hv_nmos", w=2000, l=2000, wc=2000, lc=1000, units=2, dummies=True,
                 ring=None, opening=None, name=None):
        self.setup(dev, ring, opening)
        check_finger(dev, w, l)
        check_finger(dev, wc, lc)
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise ZebrabiasError(f"cascode units {units!r}: must be a positive whole number")
        check_total(2 * units, f"cascode stack of {units} units")
        self.w, self.l, self.wc, self.lc = w, l, wc, lc
        self.units = units
        self.dummies = bool(dummies)
        self.devices = [Device("gs", self.rail, "x"), Device("gc", "x", "d")]
        ends = [DUMMY] if self.dummies else []
        self.rows = [Row(w, l, ends + [0] * units + ends), Row(wc, lc, ends + [1] * units + ends)]
        self.name = check_name(name or f"cascode_{self.polarity}")

    @property
    def ports(self):
        return ["d", "gc", "gs", self.rail]

    def title(self):
        return (f"{self.dev} cascode stack, {self.units} units, source device w={um(self.w)} l={um(self.l)}, "
                f"cascode w={um(self.wc)} l={um(self.lc)}")

    def describe(self):
        return [
            f"device: {self.dev}",
            f"source device: {self.units} units of w={um(self.w)} l={um(self.l)}",
            f"cascode: {self.units} units of w={um(self.wc)} l={um(self.lc)}",
            f"dummies {'yes' if self.dummies else 'no'}, ring: {self.ring_text()}",
        ]
