"""Unit templates on the kit's SG13_dev PCells, drawn through klayout.db."""

import functools
import math
import os
import sys
import tempfile

from . import tech
from .errors import ZebrabiasError


def _kit_python_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ZebrabiasError("PDK_ROOT is not set; the SG13_dev PCells are found under $PDK_ROOT/ihp-sg13g2")
    base = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(base):
        raise ZebrabiasError(f"no SG13G2 KLayout Python folder at {base}")
    return [base, os.path.join(base, "pycell4klayout-api", "source", "python")]


@functools.lru_cache(maxsize=None)
def pcell_library():
    import klayout.db as db

    for path in reversed(_kit_python_paths()):
        if path not in sys.path:
            sys.path.insert(0, path)

    # The library writes each preprocessed module to one fixed name in the temp
    # folder and deletes it after loading, so two builds loading it at once break
    # each other. Each load gets a temp folder of its own.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="zebrabias-pycell-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            tempfile.tempdir = saved

    library = db.Library.library_by_name(tech.PCELL_LIBRARY)
    if library is None:
        raise ZebrabiasError(f"the kit's PCell library {tech.PCELL_LIBRARY} did not load")
    return library


def new_layout():
    import klayout.db as db

    pcell_library()
    layout = db.Layout()
    layout.technology_name = tech.TECHNOLOGY
    layout.dbu = tech.DBU_UM
    return layout


def um(value_nm):
    """A length in nm as the PCells want it, for example 2000 -> '2u'."""
    text = f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def check_device(dev):
    if not isinstance(dev, str) or dev not in tech.DEVICES:
        known = ", ".join(sorted(tech.DEVICES))
        raise ZebrabiasError(f"unknown device '{dev}'; known devices: {known}")
    return tech.DEVICES[dev]


def check_finger(dev, w, l):
    """Refuse a finger that the PCell would draw broken, and an L under the device's minimum."""
    info = check_device(dev)
    for name, value in (("W", w), ("L", l)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise ZebrabiasError(f"{name} must be a whole number of nm, got {value!r}")
    if w < tech.FINGER_MIN or w % tech.FINGER_STEP:
        raise ZebrabiasError(
            f"finger W = {w} nm: the {info['pcell']} PCell draws it without contacts; "
            f"use at least {tech.FINGER_MIN} nm in steps of {tech.FINGER_STEP} nm")
    if l < info["lmin"] or l % tech.FINGER_STEP:
        raise ZebrabiasError(
            f"L = {l} nm is not drawable for {dev}; use at least {info['lmin']} nm in steps of {tech.FINGER_STEP} nm")


# no primitive needs a length near 1 mm, and a ring or row that long takes minutes to draw
LENGTH_LIMIT_NM = 1_000_000


def parse_length(text):
    """'2u', '2um', '0.45' (um) or '450n' to nm."""
    value = str(text).strip().lower()
    scale = 1000.0
    for suffix, factor in (("um", 1000.0), ("u", 1000.0), ("nm", 1.0), ("n", 1.0)):
        if value.endswith(suffix):
            value, scale = value[: -len(suffix)], factor
            break
    try:
        number = float(value)
    except ValueError:
        raise ZebrabiasError(f"'{text}' is not a length (examples: 2u, 450n)") from None
    if not math.isfinite(number):
        raise ZebrabiasError(f"'{text}' is not a length (examples: 2u, 450n)")
    nm = number * scale
    if abs(nm) > LENGTH_LIMIT_NM:
        raise ZebrabiasError(f"'{text}' is over the limit of {LENGTH_LIMIT_NM // 1000} um for any length")
    if abs(nm - round(nm)) > 1e-6:
        raise ZebrabiasError(f"'{text}' is finer than 1 nm")
    return int(round(nm))


class PCellShape:
    """Boxes of one PCell variant, read from the PCell's own geometry."""

    def __init__(self, pcell, params):
        import klayout.db as db

        self.pcell = pcell
        self.params = dict(params)
        layout = new_layout()
        cell = layout.create_cell(pcell, tech.PCELL_LIBRARY, self.params)
        if cell is None:
            raise ZebrabiasError(f"PCell {pcell} could not be drawn with {self.params}")
        self.bbox = _box(cell.bbox())
        self.boxes = {}
        for name, (layer, datatype) in tech.LAYERS.items():
            index = layout.find_layer(db.LayerInfo(layer, datatype))
            if index is None:
                continue
            found = [_box(s.shape().bbox().transformed(s.trans()))
                     for s in cell.begin_shapes_rec(index) if not s.shape().is_text()]
            if found:
                self.boxes[name] = sorted(found)
        pin_index = layout.find_layer(db.LayerInfo(8, 2))
        self.metal1_pins = sorted(_box(s.shape().bbox()) for s in cell.begin_shapes_rec(pin_index)) if pin_index is not None else []

    def extent(self, layer):
        boxes = self.boxes[layer]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _box(box):
    return (box.left, box.bottom, box.right, box.top)


@functools.lru_cache(maxsize=None)
def mos_shape(dev, w, l):
    check_finger(dev, w, l)
    info = tech.DEVICES[dev]
    shape = PCellShape(info["pcell"], {"w": um(w), "l": um(l), "ng": 1})
    pins = shape.metal1_pins
    if len(pins) != 2:
        raise ZebrabiasError(f"{info['pcell']} w={um(w)} l={um(l)}: expected two Metal1 pins, found {len(pins)}")
    shape.source, shape.drain = pins
    shape.active = shape.extent("Activ")
    shape.poly = shape.extent("GatPoly")
    return shape




class UnitTemplate:
    """A kit PCell as a placeable unit: its parameters, named pins (boxes in nm
    from the template's corner) and a bounding box snapped to the placement grid.

    offset is where the PCell origin sits inside the template, chosen by the
    caller (the mirror puts each drain on a Metal2 track).
    """

    def __init__(self, pcell, params, shape, pins, offset, size):
        self.name = pcell
        self.params = dict(params)
        self.shape = shape
        self.offset = tuple(offset)
        self.pins = {name: _shift(box, offset) for name, box in pins.items()}
        self.bbox = (0, 0, size[0], size[1])


def _shift(box, offset):
    return (box[0] + offset[0], box[1] + offset[1], box[2] + offset[0], box[3] + offset[1])


def mos_template(dev, w, l, offset, margin):
    """Unit transistor with pins S, D (Metal1) and G (poly), its box grown by
    margin around Activ and rounded up to the placement grid."""
    from . import grid

    shape = mos_shape(dev, w, l)
    pins = {"S": shape.source, "D": shape.drain, "G": shape.poly}
    width = grid.snap_up(offset[0] + shape.active[2] + margin, grid.PLACE_X)
    height = grid.snap_up(offset[1] + shape.active[3] + margin, grid.PLACE_Y)
    params = {"w": um(w), "l": um(l), "ng": 1}
    return UnitTemplate(tech.DEVICES[dev]["pcell"], params, shape, pins, offset, (width, height))


@functools.lru_cache(maxsize=None)
def rppd_shape(w, l):
    if not all(isinstance(v, int) and not isinstance(v, bool) for v in (w, l)):
        raise ZebrabiasError(f"rppd w and l must be whole numbers of nm, got {w!r} and {l!r}")
    least = tech.rule("Rppd.a")
    if w < least or l < least or w % tech.FINGER_STEP or l % tech.FINGER_STEP:
        raise ZebrabiasError(
            f"rppd w = {w} nm, l = {l} nm: use at least {least} nm (Rppd.a) in steps of {tech.FINGER_STEP} nm")
    # b = 0 keeps the body straight, so the kit's LVS reads its l as drawn
    shape = PCellShape("rppd", {"w": um(w), "l": um(l), "b": 0})
    pins = shape.metal1_pins
    if len(pins) != 2:
        raise ZebrabiasError(f"rppd w={um(w)} l={um(l)}: expected two Metal1 heads, found {len(pins)}")
    shape.bottom, shape.top = pins
    return shape


def rppd_template(w, l, gap):
    """rppd unit with pins A (lower head) and B (upper head), its PCell box
    grown by gap on the left and right and rounded up to the placement grid."""
    from . import grid

    shape = rppd_shape(w, l)
    x0, y0, x1, y1 = shape.bbox
    offset = (gap - x0, -y0)
    size = (grid.snap_up(x1 - x0 + 2 * gap, grid.PLACE_X), grid.snap_up(y1 - y0, grid.PLACE_Y))
    params = {"w": um(w), "l": um(l), "b": 0}
    return UnitTemplate("rppd", params, shape, {"A": shape.bottom, "B": shape.top}, offset, size)
