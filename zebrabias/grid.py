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
