import klayout.db as db
import pytest

from casegds import write_case
from zebrabias import tech
from zebrabias.prims import CascodeStack, Pair

PROBE = 1000  # nm; a space this wide or wider reads as PROBE


def regions(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for name in ("Metal1", "Via1", "Cont", "Activ"):
        # copied, because a region on the layout itself empties once the layout is gone
        found[name] = db.Region()
        index = layout.find_layer(db.LayerInfo(*tech.LAYERS[name]))
        if index is not None:
            found[name].insert(top.begin_shapes_rec(index))
    return found


def riser_spaces(path):
    """The least Metal1 space or notch, as M1.b measures it, from each source bus
    riser's Via1 to the first source strip on its right, left to right.

    A riser's Via1 lies off the active and on Metal1 that also holds diffusion
    contacts, so gate strips, drains and rails are left out.
    """
    layers = regions(path)
    metal = layers["Metal1"].merged()
    diffusion = layers["Cont"] & layers["Activ"]
    pairs = list(metal.space_check(PROBE).each())
    spaces = []
    for via in sorted(layers["Via1"].not_interacting(layers["Activ"]).each(), key=lambda p: p.bbox().left):
        box = via.bbox()
        held = diffusion.interacting(metal.interacting(db.Region(box)))
        if held.is_empty():
            continue
        contacts = [c.bbox() for c in held.each() if c.bbox().left > box.center().x]
        if not contacts:
            raise ValueError(f"{path}: Via1 at {box} has no source strip on its right")
        first = min(c.left for c in contacts)
        column = [c for c in contacts if c.left == first]
        zone = db.Box(box.left - PROBE, box.bottom - PROBE, max(c.right for c in column),
                      min(c.bottom for c in column))
        near = [pair.distance() for pair in pairs if pair.bbox().touches(zone)]
        spaces.append(min(near, default=PROBE))
    if not spaces:
        raise ValueError(f"{path}: no source bus riser found")
    return spaces


# measurement

@pytest.mark.parametrize("case, spaces", [
    ("bus_notch_170.txt", [170]),
    ("bus_notch_180.txt", [180]),
    ("bus_least_left.txt", [170]),
    ("bus_least_right.txt", [170]),
])
def test_riser_space_measured(tmp_path, case, spaces):
    path = tmp_path / "case.gds"
    write_case(case, path)
    assert riser_spaces(path) == spaces


def test_riser_space_against_rule(tmp_path):
    measured = {}
    for case in ("bus_notch_170.txt", "bus_notch_180.txt"):
        write_case(case, tmp_path / case)
        measured[case] = riser_spaces(tmp_path / case)[0]
    assert measured["bus_notch_170.txt"] < tech.rule("M1.b") <= measured["bus_notch_180.txt"]


def test_riser_missing(tmp_path):
    path = tmp_path / "case.gds"
    write_case("bus_no_riser.txt", path)
    with pytest.raises(ValueError, match="no source bus riser"):
        riser_spaces(path)


def test_riser_garbled(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RuntimeError):
        riser_spaces(path)


# drawn rows: the two review cases and lengths around them, from the first
# length of each band that used to fail to the first one past it

@pytest.mark.parametrize("l", [3050, 3120, 3190, 3200])
def test_pair_riser(tmp_path, l):
    pair = Pair(dev="sg13_hv_nmos", w=7950, l=l, units=6, pattern="ABBA", dummies=False, name="p")
    pair.layout(str(tmp_path / "p.gds"))
    spaces = riser_spaces(tmp_path / "p.gds")
    assert len(spaces) == 1
    assert min(spaces) >= tech.rule("M1.b")


@pytest.mark.parametrize("lc", [7370, 7430, 7510, 7520])
def test_cascode_riser(tmp_path, lc):
    stack = CascodeStack(dev="sg13_hv_nmos", w=5000, l=5280, wc=5000, lc=lc, units=3, name="c")
    stack.layout(str(tmp_path / "c.gds"))
    spaces = riser_spaces(tmp_path / "c.gds")
    assert len(spaces) == 1
    assert min(spaces) >= tech.rule("M1.b")


def test_cross_pair_risers(tmp_path):
    pair = Pair(dev="sg13_hv_pmos", w=2000, l=3190, units=2, pattern="cross", name="p")
    pair.layout(str(tmp_path / "p.gds"))
    spaces = riser_spaces(tmp_path / "p.gds")
    assert len(spaces) == 2
    assert min(spaces) >= tech.rule("M1.b")
