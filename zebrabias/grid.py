"""The project's SG13G2 placement and routing grids."""

PLACE_X = 480
PLACE_Y = 420
TRACK = 480
TRACK_LAYERS = {"Metal2": "vertical", "Metal3": "horizontal"}


def snap_up(value, pitch):
    return -(-value // pitch) * pitch


def snap_down(value, pitch):
    return (value // pitch) * pitch


def to_xy(mn):
    return (mn[0] * PLACE_X, mn[1] * PLACE_Y)


def size_in_pitches(width, height):
    return (snap_up(width, PLACE_X) // PLACE_X, snap_up(height, PLACE_Y) // PLACE_Y)


def laygo2_grids():
    """PlacementGrid and the Metal2/Metal3 track grid as laygo2 objects."""
    import numpy as np
    from laygo2.object.grid import OneDimGrid, PlacementGrid

    place = PlacementGrid(
        name="zebrabias_place",
        vgrid=OneDimGrid(name="place_x", scope=[0, PLACE_X], elements=[0]),
        hgrid=OneDimGrid(name="place_y", scope=[0, PLACE_Y], elements=[0]),
    )
    tracks = (
        OneDimGrid(name="track_x", scope=[0, TRACK], elements=np.array([0])),
        OneDimGrid(name="track_y", scope=[0, TRACK], elements=np.array([0])),
    )
    return place, tracks


# Routing tracks: Metal2 vertical and Metal3 horizontal carry signals, Metal4
# and Metal5 the supplies, all on one pitch
ROUTING = {"signal": ("Metal2", "Metal3"), "supply": ("Metal4", "Metal5")}
WIRE_WIDTH = 200
WIRE_EXTENSION = 145


class Tracks:
    """On-track checks by arithmetic, for the klayout backend."""

    source = "arithmetic"

    def index(self, layer, value):
        axis = TRACK_AXES.get(layer)
        if axis is None:
            raise ValueError(f"{layer} carries no routing tracks")
        return value // TRACK if value % TRACK == 0 else None

    def check(self, layer, value):
        from .errors import ZebrabiasError

        if layer not in TRACK_AXES:
            raise ZebrabiasError(f"{layer} carries no routing tracks")
        if not isinstance(value, int) or isinstance(value, bool):
            raise ZebrabiasError(f"{layer} track position {value!r} must be a whole number of nm")
        if self.index(layer, value) is None:
            kind = "x" if TRACK_AXES[layer] == "vertical" else "y"
            raise ZebrabiasError(f"{layer} {kind} = {value} nm is off the {TRACK} nm routing tracks")
        return value


TRACK_AXES = {"Metal2": "vertical", "Metal3": "horizontal", "Metal4": "vertical", "Metal5": "horizontal"}


class Laygo2Tracks(Tracks):
    """On-track checks by laygo2 RoutingGrid objects, for the laygo2 backend."""

    source = "laygo2 RoutingGrid"

    def __init__(self):
        self.grids = laygo2_routing_grids()

    def index(self, layer, value):
        axis = TRACK_AXES.get(layer)
        if axis is None:
            raise ValueError(f"{layer} carries no routing tracks")
        grid = self.grids["signal" if layer in ROUTING["signal"] else "supply"]
        found = (grid.x == value) if axis == "vertical" else (grid.y == value)
        return None if found is None else int(found)


def routing_tracks(backend="klayout"):
    return Laygo2Tracks() if backend == "laygo2" else Tracks()


def laygo2_routing_grids():
    """laygo2 RoutingGrid objects: signal (Metal2 vertical, Metal3 horizontal) and supply
    (Metal4 vertical, Metal5 horizontal), on the TRACK pitch with the via between each pair."""
    import numpy as np
    from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, RoutingGrid
    from laygo2.object.template import NativeInstanceTemplate

    half = 95
    found = {}
    for kind, (vertical, horizontal) in ROUTING.items():
        via = NativeInstanceTemplate(libname="zebrabias", cellname=f"via_{vertical}_{horizontal}",
                                     bbox=np.array([[-half, -half], [half, half]]))
        found[kind] = RoutingGrid(
            name=f"zebrabias_{kind}",
            vgrid=OneDimGrid(name=f"{kind}_x", scope=[0, TRACK], elements=[0]),
            hgrid=OneDimGrid(name=f"{kind}_y", scope=[0, TRACK], elements=[0]),
            vwidth=CircularMapping([WIRE_WIDTH]), hwidth=CircularMapping([WIRE_WIDTH]),
            vextension=CircularMapping([WIRE_EXTENSION]), hextension=CircularMapping([WIRE_EXTENSION]),
            vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
            hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
            pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
            pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
            viamap=CircularMappingArray(elements=np.array([[via]]), dtype=object),
            primary_grid="vertical")
    return found
