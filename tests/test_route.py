import klayout.db as db
import pytest

from zebrabias import grid
from zebrabias.backend.klayout_backend import KlayoutCanvas
from zebrabias.cells import blocks
from zebrabias.errors import ZebrabiasError
from zebrabias.grid import Laygo2Tracks, Tracks
from zebrabias.route import HALF_VIA, Router

BACKENDS = ("klayout", "laygo2")
LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
ON_PITCH = [0, 480, 960, 2400, 48000, 480 * 600, -480, -4800]
OFF_PITCH = [1, 240, 479, 481, 961, 2401, 48001, -1, -961]
# biasgen layers that are never empty: Activ, GatPoly, Metal1 to Metal5 and the vias
DRAWN = [(1, 0), (5, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]


@pytest.mark.parametrize("layer", LAYERS)
def test_both_tracks_agree(layer):
    arithmetic, laygo2 = Tracks(), Laygo2Tracks()
    for value in ON_PITCH:
        assert arithmetic.index(layer, value) == value // grid.TRACK
        assert laygo2.index(layer, value) == value // grid.TRACK
    for value in OFF_PITCH:
        assert arithmetic.index(layer, value) is None
        assert laygo2.index(layer, value) is None


@pytest.mark.parametrize("tracks_class", [Tracks, Laygo2Tracks])
@pytest.mark.parametrize("layer", LAYERS)
def test_tracks_refuse(tracks_class, layer):
    tracks = tracks_class()
    assert tracks.check(layer, 960) == 960
    with pytest.raises(ZebrabiasError, match="off the 480 nm routing tracks"):
        tracks.check(layer, 961)
    for value in (960.0, 960.5, "960", True):
        with pytest.raises(ZebrabiasError, match="whole number"):
            tracks.check(layer, value)


# router on a klayout canvas

def drawn(canvas, layer):
    return [data[1] for kind, data in canvas.items() if kind == "box" and data[0] == layer]


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


@pytest.mark.parametrize("pins, track_y, message", [
    ([(961, 0)], 2400, "Metal2 x = 961 nm is off"),
    ([(960, 0)], 2401, "Metal3 y = 2401 nm is off"),
    ([(960, 2880)], 2400, "lies above its track"),
    ([], 2400, "at least one pin"),
])
def test_route_refuses(pins, track_y, message):
    router = Router(KlayoutCanvas("route"))
    with pytest.raises(ZebrabiasError, match=message):
        router.route(pins, track_y)


def test_route_two_pins():
    canvas = KlayoutCanvas("route")
    Router(canvas).route([(960, 0), (4800, 960)], 2400)

    # a riser on each pin's track, from the pin up to the channel
    risers = drawn(canvas, "Metal2")
    assert sorted(centre(box)[0] for box in risers) == [960, 4800]
    for box, (x, y) in zip(sorted(risers), [(960, 0), (4800, 960)]):
        assert box[1] <= y and box[3] >= 2400

    # one Metal3 wire along the track over both pins
    (wire,) = drawn(canvas, "Metal3")
    assert centre(wire)[1] == 2400
    assert wire[0] <= 960 - HALF_VIA and wire[2] >= 4800 + HALF_VIA

    vias = drawn(canvas, "Via2")
    assert sorted(centre(box) for box in vias) == [(960, 2400), (4800, 2400)]


# both backends on the whole block

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("route")
    block = blocks()[0]
    found = {}
    for name in BACKENDS:
        path = folder / f"{block.name}_{name}.gds"
        found[name] = (path, block.layout(str(path), backend=name))
    return block, found


def flattened(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == cell_name
    top.flatten(True)
    regions = {}
    labels = []
    for info in layout.layer_infos():
        shapes = top.shapes(layout.layer(info))
        regions[info.layer, info.datatype] = db.Region(shapes)
        for shape in shapes.each(db.Shapes.STexts):
            labels.append((shape.text_string, info.layer, info.datatype, shape.text_pos.x, shape.text_pos.y))
    return regions, sorted(labels)


def test_backends_draw_the_same_block(built):
    block, found = built
    klayout_regions, klayout_labels = flattened(found["klayout"][0], block.name)
    laygo2_regions, laygo2_labels = flattened(found["laygo2"][0], block.name)

    # not trivially empty
    for regions in (klayout_regions, laygo2_regions):
        for layer in DRAWN:
            assert not regions[layer].is_empty(), f"nothing on {layer}"

    for layer in set(klayout_regions) | set(laygo2_regions):
        difference = klayout_regions.get(layer, db.Region()) ^ laygo2_regions.get(layer, db.Region())
        assert difference.is_empty(), f"{block.name} differs on {layer}: {difference.count()} polygons"

    assert klayout_labels
    assert klayout_labels == laygo2_labels


@pytest.mark.parametrize("name", BACKENDS)
def test_block_report_names_backend(built, name):
    block, found = built
    path, report = found[name]
    assert f"backend: {name} ({name} asked for)" in report
    assert path.with_suffix(".report.txt").read_text() == report
