"""The locked sign-off corners and specification rows, as the sizing reads them."""

import functools
import tomllib

from .. import paths
from ..errors import ZebrabiasError

LIMITS = paths.path("signoff", "zebrabias.limits.toml")


class Corner:
    def __init__(self, entry, path):
        try:
            self.name = entry["name"]
            self.process = entry["process"]
            self.vdd = float(entry["vdd"])
            self.temp = float(entry["temp"])
        except (KeyError, TypeError, ValueError) as error:
            raise ZebrabiasError(f"{path}: a [[corner]] lacks a usable {error}") from None
        self.res = entry.get("res", "typ")

    def __repr__(self):
        return f"Corner({self.name}: {self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res})"


@functools.lru_cache(maxsize=None)
def load(path=LIMITS):
    """(corners by name, spec rows by name) of the locked limits file."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ZebrabiasError(f"cannot read the locked limits {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ZebrabiasError(f"{path} is garbled: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        corner = Corner(entry, path)
        corners[corner.name] = corner
    rows = {row["name"]: row for row in data.get("spec", []) if "name" in row}
    if not corners or not rows:
        raise ZebrabiasError(f"{path} holds no corners or no specification rows")
    return corners, rows


def row(name, bound, path=LIMITS):
    """The min or max of one specification row."""
    _, rows = load(path)
    if name not in rows or bound not in rows[name]:
        raise ZebrabiasError(f"the locked limits have no {bound} for the row {name}")
    return float(rows[name][bound])


def corners(path=LIMITS):
    return load(path)[0]
