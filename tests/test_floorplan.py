import klayout.db as db
import pytest

from zebrabias import grid
from zebrabias.backend.klayout_backend import KlayoutCanvas
from zebrabias.blocks.biasgen_layout import PROBED
from zebrabias.blocks.floorplan import Cell, Floorplan
from zebrabias.cells import block_checked, blocks
from zebrabias.errors import ZebrabiasError
from zebrabias.prims.devrow import DeviceRow, Transistor

# label layer over the metal it names
LABELLED = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (50, 25): (50, 0), (67, 25): (67, 0)}
METAL2 = (10, 0)
METAL3 = (30, 0)
CENTRED = {"biasgen_core", "biasgen_pair", "biasgen_legs"}


def tiny_floorplan(labels):
    row = DeviceRow([Transistor("XM1", "sg13_hv_nmos", 1000, 450, "a", "b", "VSS")], "tiny_n")
    return Floorplan("tiny", [[Cell(row)]], ["a"], labels=labels)


# left-edge packing

def tracks_of(first, second):
    plan = Floorplan("tiny", [], [])
    for spans in ({"vcn": first, "ng": second}, {"ng": second, "vcn": first}):
        tracks, ends = plan._assign(spans)
        yield tracks["vcn"], tracks["ng"], ends


@pytest.mark.parametrize("second", [[2400, 9600], [0, 960], [4800, 5760], [-960, 20000]])
def test_overlapping_spans_take_two_tracks(second):
    for left, right, ends in tracks_of([960, 4800], second):
        assert left != right
        assert len(ends) == 2


@pytest.mark.parametrize("gap", [2 * grid.TRACK, 3 * grid.TRACK, 20 * grid.TRACK])
def test_spans_apart_share_a_track(gap):
    for left, right, ends in tracks_of([960, 2880, 4800], [4800 + gap, 4800 + gap + 7200]):
        assert left == right == 0
        assert ends == [4800 + gap + 7200]


def test_spans_one_track_apart_do_not_share():
    for left, right, ends in tracks_of([960, 4800], [4800 + grid.TRACK, 9600]):
        assert left != right
        assert sorted(ends) == [4800, 9600]


# the built block

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    block = blocks()[0]
    path = tmp_path_factory.mktemp("floorplan") / f"{block.name}.gds"
    block.layout(str(path), backend="klayout")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == block.name
    return block, layout, top


def top_shapes(layout, top, spec):
    index = layout.find_layer(*spec)
    assert index is not None, f"no layer {spec} in the block"
    return list(top.shapes(index).each())


def test_labels_on_top_metal(built):
    block, layout, top = built
    found = {}
    for info in layout.layer_infos():
        for shape in top.shapes(layout.layer(info)).each(db.Shapes.STexts):
            spec = (info.layer, info.datatype)
            assert spec in LABELLED, f"label {shape.text_string} on {spec}, no label layer"
            point = db.Point(shape.text_pos.x, shape.text_pos.y)
            found.setdefault(shape.text_string, []).append((spec, point))

    missing = [net for net in block.ports + list(PROBED) if net not in found]
    assert not missing, f"no label in the top cell for {missing}"

    for text, places in found.items():
        for spec, point in places:
            metal = db.Region(top.shapes(layout.layer(*LABELLED[spec]))).merged()
            assert any(polygon.inside(point) for polygon in metal.each()), \
                f"label {text} at {point} lies on no {LABELLED[spec]} shape of the top cell"


def test_top_metal2_on_tracks(built):
    block, layout, top = built
    shapes = top_shapes(layout, top, METAL2)
    assert shapes
    for shape in shapes:
        assert shape.is_box(), f"Metal2 {shape} is no box"
        box = shape.box
        assert (box.left + box.right) % (2 * grid.TRACK) == 0, f"Metal2 {box} off the tracks"


def test_top_metal3_wires_on_tracks(built):
    block, layout, top = built
    wires = [shape.box for shape in top_shapes(layout, top, METAL3) if shape.is_box() and shape.box.height() == 200]
    assert wires
    for box in wires:
        assert (box.bottom + box.top) % (2 * grid.TRACK) == 0, f"Metal3 {box} off the tracks"


def test_block_checked_covers_every_ring(built):
    block, layout, top = built
    drawn = {layout.cell(index).name for index in top.called_cells()}
    rings = {name for name in drawn if name.startswith(f"{block.name}_")}
    assert rings

    checked = block_checked()
    assert {stem for stem, _, _ in checked} == {block.name}
    assert sorted(name for _, name, _ in checked) == sorted(rings)
    assert all("ring" in checks for _, _, checks in checked)
    assert {name for _, name, checks in checked if "centroid" in checks} == CENTRED


def test_label_without_track():
    with pytest.raises(ZebrabiasError, match="net nothere to be labelled has no track"):
        tiny_floorplan(("nothere",)).draw(KlayoutCanvas("tiny"), KlayoutCanvas)

    # the same floorplan draws with its own nets
    tiny_floorplan(("b",)).draw(KlayoutCanvas("tiny"), KlayoutCanvas)
