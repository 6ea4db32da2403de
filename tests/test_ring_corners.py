"""The ring's own contacts: their lines, the gap at the corners, the five ntap
cases of the corner repair, and the ring opening of an array."""

import klayout.db as db
import pytest

from zebrabias import cells, grid, tech
from zebrabias.backend.klayout_backend import KlayoutCanvas
from zebrabias.errors import ZebrabiasError
from zebrabias.prims import Mirror, Pair, Ring
from zebrabias.prims import ring as rings

# contact_line

@pytest.mark.parametrize("low, high, found", [
    (0, 160, [0]),             # one contact just fits
    (0, 499, [165]),           # 339 spare, half of it on the 5 nm grid
    (0, 500, [0, 340]),        # two just fit
    (0, 165, [0]),             # 5 spare: half of it rounds down to 0
    (0, 170, [5]),
    (-500, 0, [-500, -160]),
])
def test_contact_line(low, high, found):
    assert rings.contact_line(low, high) == found


@pytest.mark.parametrize("low, high", [(0, 159), (0, 0), (10, 0)])
def test_contact_line_refuses_a_span_without_room(low, high):
    with pytest.raises(ZebrabiasError, match="no contact fits"):
        rings.contact_line(low, high)


@pytest.mark.parametrize("kind, edge, found", [
    ("ptap", -780, [-640, -300]),
    ("ntap", -1000, [-920, -580, -240]),
])
def test_contacts_across_a_bar(kind, edge, found):
    assert rings.across(kind, edge) == found


# every pair of bar lengths that the contact pitch tells apart

STEPS = 17  # 17 x 480 = 24 x 340 and 17 x 420 = 21 x 340
SMALLEST = {"ptap": (480, 840), "ntap": (2400, 2100)}


def contacts(kind, width, height):
    canvas = KlayoutCanvas("sweep")
    outer = rings.draw_ring(canvas, kind, (0, 0, width, height))
    found = [box for kind_, (layer, box) in canvas.items() if kind_ == "box" and layer == "Cont"]
    return outer, found


@pytest.mark.parametrize("kind", rings.KINDS)
def test_corners_at_every_length(kind):
    inset = rings.METAL1_INSET[kind]
    corner_gaps, endcaps = set(), set()
    w0, h0 = SMALLEST[kind]
    for i in range(STEPS):
        for j in range(STEPS):
            width, height = w0 + i * grid.PLACE_X, h0 + j * grid.PLACE_Y
            outer, found = contacts(kind, width, height)
            left = [b for b in found if b[2] <= 0]
            right = [b for b in found if b[0] >= width]
            bottom = [b for b in found if b[0] > 0 and b[2] < width and b[3] <= 0]
            top = [b for b in found if b[0] > 0 and b[2] < width and b[1] >= height]
            ends = bottom + top
            assert len(left) + len(right) + len(ends) == len(found)
            # the side bars' contacts against the bottom and top bars' contacts
            corner_gaps.add(min(b[0] for b in ends) - max(b[2] for b in left))
            corner_gaps.add(min(b[0] for b in right) - max(b[2] for b in ends))
            # Metal1 past the side bars' end contacts, along the bar
            endcaps.add(min(b[1] for b in left + right) - (outer[1] + inset))
            endcaps.add((outer[3] - inset) - max(b[3] for b in left + right))
            # every contact on the pitch, inside its bar by the inset
            for group in (left, right, bottom, top):
                xs = sorted({b[0] for b in group})
                ys = sorted({b[1] for b in group})
                assert all(b - a == rings.PITCH for a, b in zip(xs, xs[1:])), (width, height)
                assert all(b - a == rings.PITCH for a, b in zip(ys, ys[1:])), (width, height)
            for b in found:
                assert b[2] - b[0] == b[3] - b[1] == tech.rule("Cnt.a")
                assert outer[0] + inset <= b[0] and b[2] <= outer[2] - inset
                assert outer[1] + inset <= b[1] and b[3] <= outer[3] - inset
    # the least gap is exactly the designed one, so the sweep reached the tightest lengths
    assert min(corner_gaps) == rings.CORNER_GAP > tech.rule("Cnt.b1")
    assert min(endcaps) == rings.ENDCAP == tech.rule("M1.c1")


# the five cases

def by_name():
    return {cell.name: cell for cell in cells.signed_off()}


@pytest.mark.parametrize("name, units, w, l", [
    ("corner_p661", [6, 6, 1], 500, 600),
    ("corner_p8443", [8, 4, 4, 3], 300, 1000),
    ("corner_p621", [6, 2, 1], 1000, 1000),
])
def test_mirror_cases_as_found(name, units, w, l):
    cell = by_name()[name]
    assert (cell.dev, cell.units, cell.w, cell.l) == ("sg13_hv_pmos", units, w, l)
    assert (len(cell.rows), cell.pattern_name, cell.dummies, cell.opening) == (1, "centroid", True, None)


def regions(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        index = layout.find_layer(db.LayerInfo(*tech.LAYERS[name]))
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    active = region("Activ").not_interacting(region("GatPoly"))
    # the layout goes back with its regions, which read their shapes from it
    return layout, {"Activ": active, "Cont": region("Cont") & active, "Metal1": region("Metal1")}


@pytest.mark.parametrize("name, width, height", [
    ("corner_ring_8160x12180", 8160, 12180),
    ("corner_ring_38400x7140", 38400, 7140),
])
def test_ring_cases_carry_the_ring(tmp_path, name, width, height):
    by_name()[name].layout(str(tmp_path / "cell.gds"))
    Ring(kind="ntap", width=width, height=height).layout(str(tmp_path / "ring.gds"))
    (cell_layout, cell), (ring_layout, ring) = regions(tmp_path / "cell.gds"), regions(tmp_path / "ring.gds")
    assert ring["Cont"].count() > 0
    assert (cell["Activ"] ^ ring["Activ"]).is_empty()
    assert (cell["Cont"] ^ ring["Cont"]).is_empty()
    assert (ring["Metal1"] - cell["Metal1"]).is_empty()


# an array's ring opening

def test_opening_just_what_the_array_needs(tmp_path):
    Mirror(dev="sg13_hv_pmos", units=[2, 2], rows=2, dummies=False, opening=(8160, 12180)).layout(
        str(tmp_path / "m.gds"))
    assert (tmp_path / "m.gds").exists()


@pytest.mark.parametrize("opening", [(8160 - grid.PLACE_X, 12180), (8160, 12180 - grid.PLACE_Y)])
def test_opening_one_pitch_short(tmp_path, opening):
    cell = Mirror(dev="sg13_hv_pmos", units=[2, 2], rows=2, dummies=False, opening=opening)
    with pytest.raises(ZebrabiasError, match="8160 x 12180 nm that the array needs"):
        cell.layout(str(tmp_path / "m.gds"))
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("opening, words", [
    ((8160,), "(width, height)"),
    ("8160x12180", "(width, height)"),
    (8160, "(width, height)"),
    ((8160.0, 12180), "whole number"),
    ((True, 12180), "whole number"),
    ((8160, 0), "whole number"),
    ((8200, 12180), "480 nm"),
    ((8160, 12200), "420 nm"),
])
def test_bad_openings(opening, words):
    with pytest.raises(ZebrabiasError, match=words.replace("(", r"\(").replace(")", r"\)")):
        Pair(dev="sg13_hv_nmos", opening=opening)


def test_opening_in_the_report(tmp_path):
    report = Mirror(opening=(24960, 7140)).layout(str(tmp_path / "m.gds"))
    assert "ring: ptap around 24.96 x 7.14 um" in report


@pytest.mark.parametrize("units", [[1], [4], []])
def test_mirror_of_one_device_refused(units):
    with pytest.raises(ZebrabiasError, match="at least two devices"):
        Mirror(units=units)
