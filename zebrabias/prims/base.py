import os

from ..backend import select
from ..backend.canvas import write_atomic, write_text_atomic
from ..errors import ZebrabiasError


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

    def describe(self):
        return []

    def build(self, backend=None):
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
        canvas, reason = self.build(backend)
        layout, top = canvas.layout()
        report = self.report(canvas, reason, top.bbox())
        write_atomic(path, layout.write)
        write_text_atomic(report_path(path), report)
        return report

    def write_netlist(self, path):
        write_text_atomic(path, self.netlist())


def report_path(gds_path):
    return os.path.splitext(gds_path)[0] + ".report.txt"
