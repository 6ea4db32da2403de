"""Placement backends: laygo2 when it imports, klayout.db otherwise.

Both take the same calls (place a template at a grid point, add a box or a
label) and both write GDS through klayout.db, so a kit PCell comes out the same.
"""

import os

from ..errors import ZebrabiasError

NAMES = ("laygo2", "klayout")


def select(name=None):
    """The backend to use and the reason it was chosen."""
    wanted = name or os.environ.get("ZEBRABIAS_BACKEND", "")
    if wanted and wanted not in NAMES:
        raise ZebrabiasError(f"unknown backend '{wanted}'; known: {', '.join(NAMES)}")
    if wanted == "klayout":
        from .klayout_backend import KlayoutCanvas
        return KlayoutCanvas, "klayout asked for"
    try:
        import laygo2  # noqa: F401
    except Exception as error:  # laygo2 also fails on a missing matplotlib
        if wanted == "laygo2":
            raise ZebrabiasError(f"laygo2 asked for but it cannot be imported: {error}") from None
        from .klayout_backend import KlayoutCanvas
        return KlayoutCanvas, f"laygo2 cannot be imported ({error})"
    from .laygo2_backend import Laygo2Canvas
    return Laygo2Canvas, "laygo2 asked for" if wanted else "laygo2 imports"
