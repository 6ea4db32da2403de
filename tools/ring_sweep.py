"""Write one GDS cell per tap kind holding a ring for every pair of bar lengths
that the contact pitch can tell apart, for a one-off DRC run (not a test).

Openings step by the placement pitch: 480 nm across and 420 nm up. Both steps
come back to the same place on the 340 nm contact pitch after 17 steps
(17 x 480 = 24 x 340 and 17 x 420 = 21 x 340), so 17 widths times 17 heights
from the smallest opening the ring accepts meet every case once.

    python3 tools/ring_sweep.py build/ring_sweep
    # then a configuration naming ring_sweep_ptap and ring_sweep_ntap, and
    # signoff run <configuration> --only drc
"""

import os
import sys

from zebrabias import grid
from zebrabias.backend.canvas import write_atomic
from zebrabias.backend.klayout_backend import KlayoutCanvas
from zebrabias.errors import ZebrabiasError
from zebrabias.prims import ring as rings

STEPS = 17
SMALLEST = {"ptap": (480, 840), "ntap": (2400, 2100)}
SPACE = 6000  # between the wells of neighbouring rings


def sweep(kind):
    canvas = KlayoutCanvas(f"ring_sweep_{kind}")
    w0, h0 = SMALLEST[kind]
    widths = [w0 + i * grid.PLACE_X for i in range(STEPS)]
    heights = [h0 + j * grid.PLACE_Y for j in range(STEPS)]
    pitch_x = grid.snap_up(widths[-1] + SPACE + 2 * 1000, grid.PLACE_X)
    pitch_y = grid.snap_up(heights[-1] + SPACE + 2 * 1000, grid.PLACE_Y)
    for i, width in enumerate(widths):
        for j, height in enumerate(heights):
            x, y = i * pitch_x, j * pitch_y
            outer = rings.draw_ring(canvas, kind, (x, y, x + width, y + height))
            rings.wells(canvas, kind, outer)
            rings.ring_label(canvas, kind, outer)
    return canvas, len(widths) * len(heights)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 tools/ring_sweep.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)
    for kind in rings.KINDS:
        try:
            canvas, count = sweep(kind)
        except ZebrabiasError as error:
            print(f"ring_sweep: {error}", file=sys.stderr)
            return 1
        layout, _ = canvas.layout()
        path = os.path.join(folder, f"ring_sweep_{kind}.gds")
        write_atomic(path, layout.write)
        print(f"{path}: {count} {kind} rings")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
