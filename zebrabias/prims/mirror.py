from ..devices import check_finger, um
from ..errors import ZebrabiasError
from .array import Device, MosArray, Row
from .base import check_name
from .pattern import device_name, make_pattern, render


class Mirror(MosArray):
    """Current-mirror array: devices share gate g and the rail, each has its own drain."""

    def __init__(self, dev="sg13_hv_nmos", units=(1, 2, 4), w=2000, l=1000, rows=1,
                 pattern="centroid", dummies=True, ring=None, opening=None, name=None):
        self.setup(dev, ring, opening)
        check_finger(dev, w, l)
        self.units = list(units)
        if len(self.units) < 2:
            raise ZebrabiasError(f"units {self.units}: a mirror needs at least two devices, as in [1, 2, 4]")
        self.w = w
        self.l = l
        self.pattern_name = pattern
        self.dummies = bool(dummies)
        self.pattern = make_pattern(self.units, rows, pattern, self.dummies)
        self.drains = [device_name(i) for i in range(len(self.units))]
        self.devices = [Device("g", self.rail, drain) for drain in self.drains]
        self.rows = [Row(w, l, slots) for slots in self.pattern]
        default = f"mirror_{self.polarity}{''.join(str(u) for u in self.units)}"
        self.name = check_name(name or default)

    @property
    def ports(self):
        return self.drains + ["g", self.rail]

    def title(self):
        count = len(self.pattern)
        return (f"{self.dev} mirror {':'.join(map(str, self.units))}, "
                f"{count} row{'s' if count > 1 else ''}, {self.pattern_name}")

    def describe(self):
        return [
            f"device: {self.dev} w={um(self.w)} l={um(self.l)}",
            f"units: {':'.join(map(str, self.units))} in {len(self.pattern)} row(s), pattern {self.pattern_name}, "
            f"dummies {'yes' if self.dummies else 'no'}",
            f"ring: {self.ring_text()}",
            "placement (top row first, x is a dummy):",
        ] + ["  " + line for line in render(self.pattern).splitlines()]
