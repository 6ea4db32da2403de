"""Write GDS cells of pairs, cascode stacks and rppd strings at every size that
the placement pitch can tell apart, for a one-off DRC run (not a test).

A row's unit at L + 0.48 um is the unit at L with 0.48 um more poly, drain and
unit box, and the PCell's source strip stays where it was, so the source bus
riser meets the first source strip in the same way every 48 lengths on the
10 nm grid. Each device runs through ten such periods from its smallest L,
so every one of the 48 cases, and every band of them, is met ten times. W
steps through five values, and 48 is prime to five, so each case meets every W.
Pairs take ABBA and cross, and cascode stacks 1 to 3 units, in turn from one
period to the next. The cascode's own row carries the bus and runs through the
lengths, and its source row runs through the same lengths backwards.

An rppd unit box is the PCell's box rounded up to the 0.48 um pitch, so strings
repeat every 48 widths in the same way: ten periods from the smallest width.
Strings without dummies keep l = 8.44 um. Strings with dummies step l through
the 42 lengths of one 0.42 um row pitch, series and parallel in turn.

    python3 tools/prim_sweep.py build/prim_sweep
    # then a configuration with layout = "build/prim_sweep/{cell}.gds" naming
    # the cells it prints, and signoff run <configuration> --only drc
"""

import functools
import os
import sys

# the package of this tree, not whichever copy is installed
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from zebrabias import grid, tech  # noqa: E402
from zebrabias.backend.canvas import Canvas, write_atomic  # noqa: E402
from zebrabias.errors import ZebrabiasError  # noqa: E402
from zebrabias.prims import CascodeStack, Pair, ResistorString  # noqa: E402

PERIOD = 48
PERIODS = 10
WIDTHS = (300, 1000, 2000, 4000, 7950)
SPACE = 6000        # between the outermost shapes of neighbouring cells
ROW_LENGTH = 1500000


class SweepCanvas(Canvas):
    """Drawn cells copied side by side into one cell, in rows of about 1.5 mm."""

    backend = "klayout"

    def __init__(self, cell_name):
        super().__init__(cell_name)
        self._items = []
        self.count = 0
        self.x = self.y = self.row_height = 0

    def add(self, prim):
        canvas, _ = prim.build("klayout")
        items = canvas.items()
        boxes = [data[1] for kind, data in items if kind == "box"]
        left, bottom = min(b[0] for b in boxes), min(b[1] for b in boxes)
        width = max(b[2] for b in boxes) - left
        height = max(b[3] for b in boxes) - bottom
        if self.x and self.x + width > ROW_LENGTH:
            self.x, self.y, self.row_height = 0, self.y + self.row_height + SPACE, 0
        dx = grid.snap_up(self.x - left, grid.PLACE_X)
        dy = grid.snap_up(self.y - bottom, grid.PLACE_Y)
        for kind, data in items:
            if kind == "pcell":
                template, (x, y) = data
                self._items.append((kind, (template, (x + dx, y + dy))))
            elif kind == "box":
                layer, (x0, y0, x1, y1) = data
                self._items.append((kind, (layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))))
            else:
                layer, text, (x, y) = data
                self._items.append((kind, (layer, text, (x + dx, y + dy))))
        self.x = dx + left + width + SPACE
        self.row_height = max(self.row_height, dy + bottom + height - self.y)
        self.count += 1

    def items(self):
        return list(self._items)


def lengths(dev):
    least = tech.DEVICES[dev]["lmin"]
    return [least + tech.FINGER_STEP * i for i in range(PERIOD * PERIODS)]


def bus_rows(kind, dev, dummies):
    """The pairs or cascode stacks of one sweep cell."""
    prims = []
    sweep = lengths(dev)
    for i, l in enumerate(sweep):
        period = i // PERIOD
        w = WIDTHS[i % len(WIDTHS)]
        if kind == "pair":
            pattern = ("ABBA", "cross")[period % 2]
            prims.append(Pair(dev=dev, w=w, l=l, units=2, pattern=pattern, dummies=dummies, name=f"p{i}"))
        else:
            prims.append(CascodeStack(dev=dev, w=w, l=sweep[-1 - i], wc=w, lc=l, units=1 + period % 3,
                                      dummies=dummies, name=f"c{i}"))
    return prims


def strings(dummies):
    prims = []
    least = tech.rule("Rppd.a")
    for i in range(PERIOD * PERIODS):
        w = least + tech.FINGER_STEP * i
        if dummies:
            l = least + tech.FINGER_STEP * (i % (grid.PLACE_Y // tech.FINGER_STEP))
            connect = ("series", "parallel")[(i // PERIOD) % 2]
            prims.append(ResistorString(w=w, l=l, units=3, connect=connect, dummies=True, name=f"r{i}"))
        else:
            prims.append(ResistorString(w=w, l=8440, units=2, dummies=False, name=f"r{i}"))
    return prims


def sweeps():
    """Name of every sweep cell, with the call that makes its primitives."""
    ends = {False: "bare", True: "dummies"}
    cells = []
    for kind in ("pair", "cascode"):
        for dev in tech.DEVICES:
            for dummies in (False, True):
                name = f"sweep_{kind}_{tech.DEVICES[dev]['polarity']}_{ends[dummies]}"
                cells.append((name, functools.partial(bus_rows, kind, dev, dummies)))
    for dummies in (False, True):
        cells.append((f"sweep_rstring_{ends[dummies]}", functools.partial(strings, dummies)))
    return cells


def main(argv):
    if len(argv) != 1:
        print("usage: python3 tools/prim_sweep.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    names = []
    for name, make in sweeps():
        canvas = SweepCanvas(name)
        try:
            for prim in make():
                canvas.add(prim)
        except ZebrabiasError as error:
            print(f"prim_sweep: {name}: {error}", file=sys.stderr)
            return 1
        layout, _ = canvas.layout()
        path = os.path.join(folder, f"{name}.gds")
        write_atomic(path, layout.write)
        print(f"{path}: {canvas.count} cells")
        names.append(name)
    print("cells = [" + ", ".join(f'"{name}"' for name in names) + "]")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
