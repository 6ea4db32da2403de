import klayout.db as db
import pytest

from zebrabias import tech
from zebrabias.prims import ResistorString

SALBLOCK = (28, 0)  # drawn by the rppd PCell only, so not among our own layers


def salblock_spaces(path):
    """Spaces between neighbouring SalBlock shapes of one row of units, left to right."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = db.Region()
    index = layout.find_layer(db.LayerInfo(*SALBLOCK))
    if index is not None:
        region.insert(top.begin_shapes_rec(index))
    boxes = sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: box.left)
    if len(boxes) < 2:
        raise ValueError(f"{path}: {len(boxes)} SalBlock shapes, so no neighbours to measure")
    spaces = []
    for left, right in zip(boxes, boxes[1:]):
        if right.bottom >= left.top or right.top <= left.bottom:
            raise ValueError(f"{path}: SalBlock at {left} and {right} are not side by side")
        spaces.append(right.left - left.right)
    return spaces


def salblock_case(path, lefts, width=4400, height=8440):
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    top = layout.create_cell("case")
    layer = layout.layer(*SALBLOCK)
    for x in lefts:
        top.shapes(layer).insert(db.Box(x, 0, x + width, height))
    layout.write(str(path))


# measurement

@pytest.mark.parametrize("lefts, spaces", [
    ([0, 4819], [419]),
    ([0, 4820], [420]),
    ([0, 4819, 9649], [419, 430]),
    ([0, 4830, 9649], [430, 419]),
])
def test_salblock_space_measured(tmp_path, lefts, spaces):
    salblock_case(tmp_path / "case.gds", lefts)
    assert salblock_spaces(tmp_path / "case.gds") == spaces


@pytest.mark.parametrize("lefts", [[0], []])
def test_salblock_missing(tmp_path, lefts):
    salblock_case(tmp_path / "case.gds", lefts)
    with pytest.raises(ValueError, match="no neighbours"):
        salblock_spaces(tmp_path / "case.gds")


def test_salblock_garbled(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        salblock_spaces(path)


# drawn strings: the review case, on the 0.48 um pitch with nothing to spare,
# and widths around it

@pytest.mark.parametrize("w", [3520, 3990, 4000, 4010, 4480])
def test_string_salblock(tmp_path, w):
    string = ResistorString(w=w, l=8440, units=2, connect="series", dummies=False, name="r")
    string.layout(str(tmp_path / "r.gds"))
    spaces = salblock_spaces(tmp_path / "r.gds")
    assert len(spaces) == 1
    assert min(spaces) >= tech.rule("Sal.b")


@pytest.mark.parametrize("connect", ["series", "parallel"])
def test_string_salblock_dummies(tmp_path, connect):
    string = ResistorString(w=4000, l=500, units=3, connect=connect, name="r")
    string.layout(str(tmp_path / "r.gds"))
    spaces = salblock_spaces(tmp_path / "r.gds")
    assert len(spaces) == 4
    assert min(spaces) >= tech.rule("Sal.b")
