import os

from ..backend import select
from ..backend.canvas import write_atomic, write_text_atomic
from ..devices import LENGTH_LIMIT_NM
from ..errors import ZebrabiasError


def check_output(path):
    """Refuse a file path that cannot be written: one that is a folder, or whose folder cannot be made or written."""
    text = _path_text(path, "an output file")
    if os.path.isdir(text) or os.path.lexists(text) and not os.path.isfile(text):
        raise ZebrabiasError(f"output '{text}' is a folder or a special file, not a file")
    _check_parent(text, os.path.dirname(os.path.abspath(text)))
    return path


def check_folder(path):
    """Refuse an output folder that is a file, or that cannot be made or written."""
    text = _path_text(path, "an output folder")
    if os.path.lexists(text) and not os.path.isdir(text):
        raise ZebrabiasError(f"output folder '{text}' is a file")
    _check_parent(text, os.path.abspath(text))
    return path


def _path_text(path, what):
    if not isinstance(path, (str, os.PathLike)) or not os.fspath(path):
        raise ZebrabiasError(f"{what} must be a path, not {path!r}")
    return os.fspath(path)


def _check_parent(path, folder):
    # the folders that do not exist yet are made, so the nearest one that does must take them
    existing = folder
    while not os.path.lexists(existing):
        existing = os.path.dirname(existing)
    if not os.path.isdir(existing):
        raise ZebrabiasError(f"cannot write '{path}': '{existing}' is a file, not a folder")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise ZebrabiasError(f"cannot write '{path}': the folder '{existing}' is not writable")


def least_extent(prim):
    """Width and height in nm that a primitive needs at least: its units side by side, or its opening."""
    sides = [(0, 0)]
    rows = getattr(prim, "rows", None)
    if rows:
        sides.append((max(len(row.slots) * row.l for row in rows), sum(row.w for row in rows)))
    elif all(hasattr(prim, key) for key in ("units", "w", "l")):
        sides.append((prim.units * prim.w, prim.l))
    if getattr(prim, "opening", None):
        sides.append(tuple(prim.opening))
    if hasattr(prim, "width") and hasattr(prim, "height"):
        sides.append((prim.width, prim.height))
    return max(side[0] for side in sides), max(side[1] for side in sides)


def microns(value_nm):
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".")


def check_extent(prim):
    """Refuse a primitive whose drawing, ring included, would be more than the length limit on a side."""
    # the ring's contacts and the rows grow with the sides, so a huge cell takes minutes and gigabytes to draw
    limit = f"over the limit of {LENGTH_LIMIT_NM // 1000} um on a side"
    what = f"{type(prim).__name__} {prim.name}"

    # The bound is checked first because the exact box measures a unit on its
    # PCell, drawn at full size, which is slow for a finger far past the limit.
    width, height = least_extent(prim)
    if max(width, height) > LENGTH_LIMIT_NM:
        raise ZebrabiasError(f"{what} would span at least {microns(width)} x {microns(height)} um, {limit}")

    x0, y0, x1, y1 = prim.extent()
    width, height = x1 - x0, y1 - y0
    if max(width, height) > LENGTH_LIMIT_NM:
        raise ZebrabiasError(f"{what} would draw {microns(width)} x {microns(height)} um, {limit}")


def check_name(name):
    if not name or not all(ch.isalnum() or ch == "_" for ch in name) or name[0].isdigit():
        raise ZebrabiasError(f"cell name '{name}' must be letters, digits and underscores, starting with a letter")
    return name


class Prim:
    """Common part of the primitives: a netlist, a canvas, and the files."""

    def netlist(self):
        raise NotImplementedError

    def draw(self, canvas):
        raise NotImplementedError

    def extent(self):
        """The box (nm) that draw() will fill, from the same placement."""
        raise NotImplementedError

    def describe(self):
        return []

    def build(self, backend=None):
        check_extent(self)
        canvas_class, reason = select(backend)
        canvas = canvas_class(self.name)
        self.draw(canvas)
        return canvas, reason

    def report(self, canvas, reason, box):
        lines = [
            f"cell: {self.name}",
            f"backend: {canvas.backend} ({reason})",
            f"size: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um",
        ]
        lines += self.describe()
        return "\n".join(lines) + "\n"

    def layout(self, path, backend=None):
        """Write the GDS and its report (same stem, .report.txt); returns the report text."""
        if not str(path).endswith(".gds"):
            raise ZebrabiasError(f"layout path '{path}' must end in .gds")
        check_output(path)
        check_output(report_path(path))
        canvas, reason = self.build(backend)
        layout, top = canvas.layout()
        report = self.report(canvas, reason, top.bbox())
        write_atomic(path, layout.write)
        write_text_atomic(report_path(path), report)
        return report

    def write_netlist(self, path):
        check_output(path)
        check_extent(self)
        write_text_atomic(path, self.netlist())


def report_path(gds_path):
    return os.path.splitext(gds_path)[0] + ".report.txt"
