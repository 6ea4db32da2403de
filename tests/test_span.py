import os

import klayout.db
import pytest

from zebrabias.cells import signed_off
from zebrabias.cli import main
from zebrabias.errors import ZebrabiasError
from zebrabias.prims import CascodeStack, Mirror, Pair, ResistorString, Ring

LIMIT = 1_000_000
OVER = "over the limit of 1000 um on a side"
NMOS_L = 450
PMOS_L = 400


def listing(folder):
    found = []
    for root, folders, files in os.walk(folder):
        found += [os.path.join(root, name) for name in folders + files]
    return found


def drawn_box(path):
    layout = klayout.db.Layout()
    layout.read(str(path))
    box = layout.top_cell().bbox()
    return (box.left, box.bottom, box.right, box.top)


def refuse_drawing(monkeypatch, prim):
    monkeypatch.setattr(type(prim), "draw", lambda *args: pytest.fail("drawing ran"))


# The last 10 nm step of W or L (a placement pitch for an opening or a ring) that
# keeps the drawn size at or under 1000 um, wide and tall, and the drawn size

UNDER = [
    pytest.param(lambda: Mirror(units=[8, 8], w=300, l=54070), (998160, 6780), id="mirror_wide"),
    pytest.param(lambda: Mirror(units=[2, 2], rows=2, w=495220, l=NMOS_L), (12240, 999660), id="mirror_tall"),
    pytest.param(lambda: Mirror(dev="sg13_hv_pmos", units=[2, 2], rows=2, w=494320, l=PMOS_L), (14280, 999900),
                 id="mirror_p_tall"),
    pytest.param(lambda: Mirror(units=[1, 2, 4], opening=(997440, 7140)), (999600, 9300), id="mirror_opening_wide"),
    pytest.param(lambda: Mirror(units=[1, 2, 4], opening=(24960, 997500)), (27120, 999660),
                 id="mirror_opening_tall"),
    pytest.param(lambda: Pair(w=300, l=164470), (999120, 8040), id="pair_wide"),
    pytest.param(lambda: Pair(w=493800, l=NMOS_L, pattern="cross"), (13200, 999660), id="pair_tall"),
    pytest.param(lambda: Pair(dev="sg13_hv_pmos", opening=(996480, 8820)), (999720, 12060), id="pair_p_opening"),
    pytest.param(lambda: CascodeStack(w=300, l=330070, wc=300, lc=NMOS_L, units=1), (998640, 10980),
                 id="cascode_wide"),
    pytest.param(lambda: CascodeStack(w=494740, l=NMOS_L, wc=494740, lc=NMOS_L, units=1), (10800, 999660),
                 id="cascode_tall"),
    pytest.param(lambda: ResistorString(w=198380, l=500, units=3), (998580, 5400), id="rstring_wide"),
    pytest.param(lambda: ResistorString(w=500, l=995440, units=1), (6900, 999960), id="rstring_tall"),
    pytest.param(lambda: Ring(width=997440), (999600, 6360), id="ring_wide"),
    pytest.param(lambda: Ring(height=997500), (6960, 999660), id="ring_tall"),
    pytest.param(lambda: Ring(kind="ntap", width=996480), (999720, 7440), id="ring_ntap_wide"),
    pytest.param(lambda: Ring(kind="ntap", height=996660), (8040, 999900), id="ring_ntap_tall"),
]


@pytest.mark.parametrize("make, size", UNDER)
def test_just_under_the_limit_draws(tmp_path, make, size):
    prim = make()
    prim.layout(tmp_path / "cell.gds")
    box = drawn_box(tmp_path / "cell.gds")
    assert (box[2] - box[0], box[3] - box[1]) == size
    assert max(size) <= LIMIT
    assert box == prim.extent()


# One step further, so each side in turn is just over while the other is far under

JUST_OVER = [
    pytest.param(lambda: Mirror(units=[8, 8], w=300, l=54080), "Mirror mirror_n88 would draw 1006.8 x 6.78 um",
                 id="mirror_wide"),
    pytest.param(lambda: Mirror(units=[2, 2], rows=2, w=495230, l=NMOS_L),
                 "Mirror mirror_n22 would draw 12.24 x 1000.5 um", id="mirror_tall"),
    pytest.param(lambda: Mirror(dev="sg13_hv_pmos", units=[2, 2], rows=2, w=494330, l=PMOS_L),
                 "Mirror mirror_p22 would draw 14.28 x 1000.74 um", id="mirror_p_tall"),
    pytest.param(lambda: Mirror(units=[1, 2, 4], opening=(997920, 7140)),
                 "Mirror mirror_n124 would draw 1000.08 x 9.3 um", id="mirror_opening_wide"),
    pytest.param(lambda: Mirror(units=[1, 2, 4], opening=(24960, 997920)),
                 "Mirror mirror_n124 would draw 27.12 x 1000.08 um", id="mirror_opening_tall"),
    pytest.param(lambda: Pair(w=300, l=164480), "Pair pair_n_abba would draw 1002 x 8.04 um", id="pair_wide"),
    pytest.param(lambda: Pair(w=493810, l=NMOS_L, pattern="cross"), "Pair pair_n_cross would draw 13.2 x 1000.5 um",
                 id="pair_tall"),
    pytest.param(lambda: Pair(dev="sg13_hv_pmos", opening=(996960, 8820)),
                 "Pair pair_p_abba would draw 1000.2 x 12.06 um", id="pair_p_opening"),
    pytest.param(lambda: CascodeStack(w=300, l=330080, wc=300, lc=NMOS_L, units=1),
                 "CascodeStack cascode_n would draw 1000.08 x 10.98 um", id="cascode_wide"),
    pytest.param(lambda: CascodeStack(w=494750, l=NMOS_L, wc=494750, lc=NMOS_L, units=1),
                 "CascodeStack cascode_n would draw 10.8 x 1000.5 um", id="cascode_tall"),
    pytest.param(lambda: ResistorString(w=198390, l=500, units=3),
                 "ResistorString rstring_3 would draw 1000.98 x 5.4 um", id="rstring_wide"),
    pytest.param(lambda: ResistorString(w=500, l=995450, units=1),
                 "ResistorString rstring_1 would draw 6.9 x 1000.38 um", id="rstring_tall"),
    pytest.param(lambda: Ring(width=997920), "Ring ring_ptap would draw 1000.08 x 6.36 um", id="ring_wide"),
    pytest.param(lambda: Ring(height=997920), "Ring ring_ptap would draw 6.96 x 1000.08 um", id="ring_tall"),
    pytest.param(lambda: Ring(kind="ntap", width=996960), "Ring ring_ntap would draw 1000.2 x 7.44 um",
                 id="ring_ntap_wide"),
    pytest.param(lambda: Ring(kind="ntap", height=997080), "Ring ring_ntap would draw 8.04 x 1000.32 um",
                 id="ring_ntap_tall"),
]

# Cells that the bound on the units side by side let through
REPORTED = [
    pytest.param(lambda: Mirror(units=[8, 8], w=300, l=55000), "Mirror mirror_n88 would draw 1015.44 x 6.78 um",
                 id="mirror_8_8"),
    pytest.param(lambda: Mirror(units=[512, 512], w=300, l=450),
                 "Mirror mirror_n512512 would draw 1974.48 x 6.78 um", id="mirror_512_512"),
    pytest.param(lambda: ResistorString(w=300000, l=500, units=3),
                 "ResistorString rstring_3 would draw 1507.38 x 5.4 um", id="rstring_3"),
    pytest.param(lambda: Ring(width=999840), "Ring ring_ptap would draw 1002 x 6.36 um", id="ring"),
]


@pytest.mark.parametrize("make, words", JUST_OVER + REPORTED)
def test_over_the_limit_refused_before_drawing(tmp_path, monkeypatch, make, words):
    prim = make()
    refuse_drawing(monkeypatch, prim)
    with pytest.raises(ZebrabiasError) as caught:
        prim.layout(tmp_path / "cell.gds")
    assert str(caught.value) == f"{words}, {OVER}"
    with pytest.raises(ZebrabiasError, match=words):
        prim.write_netlist(tmp_path / "cell.spice")
    assert listing(tmp_path) == []


@pytest.mark.parametrize("argv, words", [
    (["mirror", "--units", "8:8", "--w", "0.3u", "--l", "54.08u"], "Mirror cell would draw 1006.8 x 6.78 um"),
    (["ring", "--kind", "ntap", "--height", "997.08u"], "Ring cell would draw 8.04 x 1000.32 um"),
])
def test_command_line_writes_nothing(tmp_path, capsys, argv, words):
    assert main(["prim"] + argv + ["-o", str(tmp_path / "build" / "cell.gds")]) == 2
    assert f"zebrabias: error: {words}, {OVER}" in capsys.readouterr().err
    assert listing(tmp_path) == []


def test_bound_refuses_before_measuring_a_unit(monkeypatch):
    mirror = Mirror(units=[2, 2], rows=2, w=500_010)
    monkeypatch.setattr(Mirror, "extent", lambda self: pytest.fail("the unit was measured"))
    with pytest.raises(ZebrabiasError) as caught:
        mirror.build()
    assert str(caught.value) == f"Mirror mirror_n22 would span at least 4 x 1000.02 um, {OVER}"


@pytest.mark.parametrize("make, words", [
    pytest.param(lambda: Mirror([8, 8], w=300, l=55000), "unknown device '[8, 8]'", id="units_as_device"),
    pytest.param(lambda: Mirror(units=[1, 2, 4], opening=(997920,)), "must be (width, height) in nm",
                 id="opening_one_side"),
    pytest.param(lambda: Pair(w=None), "W must be a whole number of nm, got None", id="pair_no_w"),
    pytest.param(lambda: CascodeStack(wc=494750.0), "W must be a whole number of nm, got 494750.0",
                 id="cascode_float"),
    pytest.param(lambda: ResistorString(w="198.39u"), "must be whole numbers of nm", id="rstring_text"),
    pytest.param(lambda: Ring(width=None), "ring width must be a positive whole number of nm, got None",
                 id="ring_no_width"),
    pytest.param(lambda: Ring(height=997500.0), "ring height must be a positive whole number of nm",
                 id="ring_float"),
])
def test_garbled_sizes_refused(make, words):
    with pytest.raises(ZebrabiasError) as caught:
        make()
    assert words in str(caught.value)


@pytest.mark.parametrize("cell", signed_off(), ids=lambda cell: cell.name)
def test_extent_is_the_drawn_box(cell):
    canvas, _ = cell.build()
    _, top = canvas.layout()
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == cell.extent()
