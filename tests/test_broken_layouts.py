import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from zebrabias import tech
from zebrabias.cells import signed_off
from zebrabias.checks import centroid, ring
from zebrabias.checks.__main__ import main
from zebrabias.checks.gds import CheckError, LayoutFault

ROOT = Path(__file__).resolve().parents[1]

# Broken copies of two signed-off cells, edited with klayout.db in a tmp folder.
# mirror_n124: slots 0 .. 8 are dummy d2 d1 d2 d0 d2 d1 d2 dummy, gate centre of slot c at
#   (1.71 + 2.40 c, 2.40) um (tests/test_centroid.py); ring Activ (-0.78, -0.78) to (25.26, 7.50) um,
#   opening (0, 0) to (24.48, 6.72) um.
# pair_n_abba: slots 0 .. 5 are dummy da db db da dummy, gate centre of slot c at
#   (1.505 + 1.92 c, 6.40) um; ring Activ (-0.78, -0.78) to (15.66, 16.74) um.
# mirror_p2248 and pair_p_cross: HV PMOS in one NWell box with their ntap ring, which
#   has its Activ from (-1.00, -1.00) um. Slot 0 of mirror_p2248 is the left dummy of
#   the lower row, gate 1.69 .. 2.69 um by 1.82 .. 3.82 um.
# rstring_8k: rppd units and no transistors in a ptap ring.
# A slot is a PCell instance; the wiring and the ring stay in the top cell.


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    paths = {}
    for cell in signed_off():
        if cell.name in ("mirror_n124", "pair_n_abba", "mirror_p2248", "pair_p_cross", "rstring_8k"):
            path = folder / f"{cell.name}.gds"
            cell.layout(str(path))
            paths[cell.name] = path
    return paths


def layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def slots(top):
    return sorted(top.each_inst(), key=lambda inst: (inst.trans.disp.x, inst.trans.disp.y))


def slot_box(layout, top, slot, name):
    inst = slots(top)[slot]
    return inst.cell.bbox_per_layer(layer(layout, name)).transformed(inst.trans)


# edits

def move_slot(slot, dx, dy):
    def edit(layout, top):
        slots(top)[slot].transform(db.Trans(dx, dy))
    return edit


def cut_away(x0, y0, x1, y1):
    """Every ring layer and contact in the box taken out, as a corner cut off the ring."""
    def edit(layout, top):
        box = db.Region(db.Box(x0, y0, x1, y1))
        for name in ("Activ", "pSD", "Metal1", "Cont"):
            shapes = top.shapes(layer(layout, name))
            drawn = db.Region(shapes)
            kept = drawn.not_interacting(box) if name == "Cont" else drawn - box
            shapes.clear()
            shapes.insert(kept)
    return edit


def drop_implant(count=None):
    """The ring's pSD boxes (all, or the first count of them) left out."""
    def edit(layout, top):
        shapes = top.shapes(layer(layout, "pSD"))
        for shape in list(shapes.each())[:count]:
            shapes.erase(shape)
    return edit


def add(name, x0, y0, x1, y1):
    def edit(layout, top):
        top.shapes(layer(layout, name)).insert(db.Box(x0, y0, x1, y1))
    return edit


def cover_slot(slot, name, grow):
    """A box of the layer over the slot's Activ."""
    def edit(layout, top):
        box = slot_box(layout, top, slot, "Activ").enlarged(db.Vector(grow, grow))
        top.shapes(layer(layout, name)).insert(box)
    return edit


def both(*edits):
    def edit(layout, top):
        for each in edits:
            each(layout, top)
    return edit


def implant_to_well(layout, top):
    """The ring's pSD drawn on NWell instead, so a ptap ring reads as ntap."""
    implant = top.shapes(layer(layout, "pSD"))
    top.shapes(layer(layout, "NWell")).insert(implant)
    implant.clear()


def well_to_implant(layout, top):
    """NWell and nBuLay cut back to 0.7 um clear of the ring's Activ and pSD drawn
    over the ring, so an ntap ring reads as ptap; the units keep the NWell of their slots."""
    ring = db.Region(top.shapes(layer(layout, "Activ")))
    for name in ("NWell", "nBuLay"):
        shapes = top.shapes(layer(layout, name))
        kept = db.Region(shapes) - ring.sized(700)
        shapes.clear()
        shapes.insert(kept)
    top.shapes(layer(layout, "pSD")).insert(ring.sized(30))


def clear_slot(slot, names, grow):
    """The slot flattened, and the layers cleared up to grow past its Activ."""
    def edit(layout, top):
        box = db.Region(slot_box(layout, top, slot, "Activ").enlarged(db.Vector(grow, grow)))
        slots(top)[slot].flatten()
        for name in names:
            shapes = top.shapes(layer(layout, name))
            kept = db.Region(shapes) - box
            shapes.clear()
            shapes.insert(kept)
    return edit


def move_label(text, dx):
    def edit(layout, top):
        shapes = top.shapes(layer(layout, "Metal2.label"))
        for shape in list(shapes.each()):
            if shape.text.string == text:
                shape.transform(db.Trans(dx, 0))
    return edit


def drop_drain_via(slot):
    def edit(layout, top):
        active = slot_box(layout, top, slot, "Activ")
        shapes = top.shapes(layer(layout, "Via1"))
        for shape in list(shapes.each()):
            if shape.bbox().inside(active):
                shapes.erase(shape)
    return edit


def drop_gate_contact(slot):
    def edit(layout, top):
        poly = slot_box(layout, top, slot, "GatPoly")
        top_of_active = slot_box(layout, top, slot, "Activ").top
        shapes = top.shapes(layer(layout, "Cont"))
        for shape in list(shapes.each()):
            box = shape.bbox()
            if poly.left <= box.left and box.right <= poly.right and top_of_active < box.bottom < top_of_active + 1000:
                shapes.erase(shape)
    return edit


def broken(built, folder, cell, edit):
    layout = db.Layout()
    layout.read(str(built[cell]))
    top = layout.top_cell()
    edit(layout, top)
    path = folder / f"{cell}_broken.gds"
    layout.write(str(path))
    return path


def run(capsys, name, path):
    code = main([name, str(path)])
    return code, capsys.readouterr().out.splitlines()


CENTROID = [
    # slot 1 (d2) 0.5 um right: its diffusions leave the source strip and the drain via
    ("mirror_off_source", "mirror_n124", move_slot(1, 500, 0), [
        "FAIL no diffusion net common to every active device: VSS is on 6 of 7; "
        "sg13_hv_nmos at (4.610, 2.400) um has diffusions"]),
    # slot 1 (da) 0.5 um right: 1.505 + 1.92 + 0.5 = 3.925 um
    ("pair_off_source", "pair_n_abba", move_slot(1, 500, 0), [
        "FAIL no diffusion net common to every active device: s is on 3 of 4; "
        "sg13_hv_nmos at (3.925, 6.400) um has diffusions"]),
    # slot 4 (d0) 0.5 um up: its gate leaves the gate strip, and its Metal1 ties d0 to g
    ("mirror_off_gate_up", "mirror_n124", move_slot(4, 0, 500), [
        "sg13_hv_nmos at (11.310, 2.900) um has its gate, source and drain on it",
        "FAIL row y 1.900..3.900 um: dummies only, at (11.310, 2.900) um; a dummy must end a row of units"]),
    # slot 2 (d1) 0.5 um down: its source and drain land on the rail
    ("mirror_off_gate_down", "mirror_n124", move_slot(2, 0, -500), [
        "are on one net, so those nets are shorted; sg13_hv_nmos at (6.510, 1.900) um has its source and drain on it",
        "FAIL sg13_hv_nmos at (6.510, 1.900) um has both diffusions on the source VSS,d1"]),
    # slot 2 (db) 0.5 um up: 1.505 + 3.84 = 5.345 um
    ("pair_off_gate_up", "pair_n_abba", move_slot(2, 0, 500), [
        "sg13_hv_nmos at (5.345, 6.900) um has its source and drain on it"]),
    ("pair_off_gate_down", "pair_n_abba", move_slot(1, 0, -500), [
        "FAIL sg13_hv_nmos at (3.425, 5.900) um has both diffusions on the source da,s"]),
    # GatPoly over the whole Activ of slot 4: a gate with no source or drain
    ("mirror_gate_without_diffusion", "mirror_n124", cover_slot(4, "GatPoly", 0), [
        "FAIL mirror_n124: 1 gate area(s) form no transistor: gate at (11.310, 2.400) um "
        "has no source or drain beside it"]),
    ("pair_gate_without_diffusion", "pair_n_abba", cover_slot(2, "GatPoly", 0), [
        "FAIL pair_n_abba: 1 gate area(s) form no transistor: gate at (5.345, 6.400) um "
        "has no source or drain beside it"]),
    # GatPoly over slot 3's left diffusion, joining its gate (8.41 .. 9.41 um): the Activ is 1.68 um
    # wide with the gate in its middle, so the gate now runs from 8.07 to 9.41 um, centre 8.74 um
    ("mirror_gate_one_side", "mirror_n124", add("GatPoly", 7990, 1400, 8410, 3400), [
        "gate at (8.740, 2.400) um has one diffusion beside it, so a source or drain is missing or both are one shape"]),
    # pSD over an HV NMOS unit: neither device
    ("mirror_implant_on_unit", "mirror_n124", cover_slot(3, "pSD", 200), [
        "gate area(s) that are neither HV NMOS (ThickGateOx, no pSD or NWell) nor HV PMOS "
        "(ThickGateOx, NWell and pSD), at (8.910, 2.400) um"]),
    # a GatPoly strip across the left bar of the ring: an unclassified gate on the ring
    ("mirror_poly_on_ring", "mirror_n124", add("GatPoly", -900, 3000, -100, 3200), [
        "gate area(s) that are neither HV NMOS (ThickGateOx, no pSD or NWell) nor HV PMOS "
        "(ThickGateOx, NWell and pSD), at (-0.440, 3.100) um"]),
    # the d1 label 0.5 um right of its 0.2 um Metal2 trunk
    ("mirror_label_off_metal", "mirror_n124", move_label("d1", 500), [
        "FAIL label 'd1' at (24.020, 5.025) um is not on Metal2",
        "FAIL group $2 (no label): its drain net carries no label; units at (6.510, 2.400), (16.110, 2.400) um"]),
    ("pair_label_off_metal", "pair_n_abba", move_label("da", 500), [
        "FAIL label 'da' at (14.420, 14.145) um is not on Metal2"]),
    # slot 4's drain via left out: d0 reaches no transistor, and the unit drains to nothing labelled
    ("mirror_drain_via_missing", "mirror_n124", drop_drain_via(4), [
        "FAIL label 'd0' at (23.040, 4.545) um is on a net that reaches no transistor",
        "its drain net carries no label; units at (11.310, 2.400) um"]),
    ("pair_drain_via_missing", "pair_n_abba", drop_drain_via(2), [
        "its drain net carries no label; units at (5.345, 6.400) um"]),
    # gate contact of slot 4 (d0, a group of one) left out: the gate floats
    ("mirror_gate_contact_missing", "mirror_n124", drop_gate_contact(4), [
        "FAIL the gate of sg13_hv_nmos at (11.310, 2.400) um floats: its net carries no label "
        "and reaches no other transistor"]),
    # gate contact of slot 1 (da) left out: group da sits on two gate nets
    ("pair_gate_contact_missing", "pair_n_abba", drop_gate_contact(1), [
        "FAIL group da: sg13_hv_nmos at (3.425, 6.400) um has its gate on $",
        ", sg13_hv_nmos at (9.185, 6.400) um on ga"]),
    # pSD and NWell over an end dummy make it HV PMOS, of the units' W and L
    ("mirror_dummy_pmos", "mirror_n124", both(cover_slot(0, "pSD", 200), cover_slot(0, "NWell", 200)), [
        "FAIL row y 1.400..3.400 um: left end dummy at (1.710, 2.400) um is sg13_hv_pmos W 2.000 L 1.000 um, "
        "the units sg13_hv_nmos W 2.000 L 1.000 um"]),
    # slot 5: 1.505 + 9.60 = 11.105 um
    ("pair_dummy_pmos", "pair_n_abba", both(cover_slot(5, "pSD", 200), cover_slot(5, "NWell", 200)), [
        "FAIL row y 1.400..11.400 um: right end dummy at (11.105, 6.400) um is sg13_hv_pmos W 10.000 L 0.450 um, "
        "the units sg13_hv_nmos W 10.000 L 0.450 um"]),
    # and the reverse, pSD and NWell cleared round a dummy of the PMOS mirror
    ("mirror_p_dummy_nmos", "mirror_p2248", clear_slot(0, ("pSD", "NWell"), 300), [
        "FAIL row y 1.820..3.820 um: left end dummy at (2.190, 2.820) um is sg13_hv_nmos W 2.000 L 1.000 um, "
        "the units sg13_hv_pmos W 2.000 L 1.000 um"]),
]


@pytest.mark.parametrize("case, cell, edit, expected", CENTROID, ids=[case[0] for case in CENTROID])
def test_centroid_fails_a_broken_layout(tmp_path, capsys, built, case, cell, edit, expected):
    path = broken(built, tmp_path, cell, edit)
    code, lines = run(capsys, "centroid", path)
    assert code == 1, lines
    assert lines[-1] == "centroid: FAIL"
    for text in expected:
        assert any(text in line and line.startswith("FAIL") for line in lines), (text, lines)


RING = [
    # a 0.3 um square off the lower left corner of every ring layer: still closed, not rectangular
    ("mirror_corner_notch", "mirror_n124", cut_away(-780, -780, -480, -480), [
        "FAIL ptap ring (-0.780, -0.780; 25.260, 7.500) um is not a rectangular annulus: "
        "its outer edge falls short of a rectangle at (-0.780, -0.780; -0.480, -0.480) um"]),
    # the whole 0.78 um corner square: the Metal1 opens too
    ("mirror_corner_cut", "mirror_n124", cut_away(-780, -780, 0, 0), [
        "FAIL ptap ring (-0.780, -0.780; 25.260, 7.500) um: Metal1 over it is not one closed annulus",
        "its outer edge falls short of a rectangle at (-0.780, -0.780; 0.000, 0.000) um"]),
    ("pair_corner_notch", "pair_n_abba", cut_away(15360, 16440, 15660, 16740), [
        "FAIL ptap ring (-0.780, -0.780; 15.660, 16.740) um is not a rectangular annulus: "
        "its outer edge falls short of a rectangle at (15.360, 16.440; 15.660, 16.740) um"]),
    # the inner corner of the opening filled with tap Activ
    ("pair_opening_corner", "pair_n_abba", add("Activ", 0, 0, 300, 300), [
        "the edge of its opening falls short of a rectangle at (0.000, 0.000; 0.300, 0.300) um"]),
    ("mirror_implant_missing", "mirror_n124", drop_implant(), [
        "FAIL tap ring (-0.780, -0.780; 25.260, 7.500) um is neither ptap nor ntap (pSD: untouched; NWell: untouched)"]),
    ("pair_implant_missing", "pair_n_abba", drop_implant(), [
        "FAIL tap ring (-0.780, -0.780; 15.660, 16.740) um is neither ptap nor ntap (pSD: untouched; NWell: untouched)"]),
    # the left bar's pSD box left out: the bottom and top bars' pSD still reach 0.03 um past x = 0
    ("mirror_implant_partial", "mirror_n124", drop_implant(1), [
        "(pSD: partly covered, missing over (-0.780, -0.780; 0.000, 7.500) um; NWell: untouched)"]),
    # NWell over the lower right corner of the ptap ring
    ("pair_well_on_ptap", "pair_n_abba", add("NWell", 14000, -1000, 16000, 1000), [
        "(pSD: covered; NWell: partly covered, over (14.000, -0.780; 15.660, 1.000) um)"]),
    ("mirror_poly_on_ring", "mirror_n124", add("GatPoly", -900, 3000, -100, 3200), [
        "FAIL active (-0.780, -0.780; 25.260, 7.500) um is shaped like a tap ring (1 hole) "
        "but GatPoly crosses it at (-0.780, 3.000; -0.100, 3.200) um"]),
    # slot 0 1.1 um left: its Activ runs into the ring, gate 1.21 - 1.1 .. 2.21 - 1.1 um
    ("mirror_unit_in_ring", "mirror_n124", move_slot(0, -1100, 0), [
        "but GatPoly crosses it at (0.110, 1.400; 1.110, 3.400) um"]),
    # a stray piece of tap Activ inside the opening
    ("mirror_stray_tap", "mirror_n124", add("Activ", 23000, 500, 23500, 1000), [
        "FAIL tap active (23.000, 0.500; 23.500, 1.000) um is not one closed ring (0 holes)"]),
    # ring kinds against the devices: the 1 um gates of mirror_n124 span x 1.71 - 0.5 .. 1.71 + 19.20 + 0.5 um
    # and y 1.40 .. 3.40 um, the 0.45 um gates of pair_n_abba x 1.505 - 0.225 .. 1.505 + 9.60 + 0.225 um
    # and y 1.40 .. 11.40 um
    ("mirror_ptap_as_ntap", "mirror_n124", implant_to_well, [
        "FAIL ntap ring (-0.780, -0.780; 25.260, 7.500) um guards 9 NMOS gates at "
        "(1.210, 1.400; 21.410, 3.400) um, which need a ptap ring"]),
    ("pair_ptap_as_ntap", "pair_n_abba", implant_to_well, [
        "FAIL ntap ring (-0.780, -0.780; 15.660, 16.740) um guards 6 NMOS gates at "
        "(1.280, 1.400; 11.330, 11.400) um, which need a ptap ring"]),
    ("mirror_p_ntap_as_ptap", "mirror_p2248", well_to_implant, [
        "FAIL ptap ring (-1.000, -1.000; 29.320, 15.700) um guards 20 PMOS gates at ",
        ", which need an ntap ring"]),
    ("pair_p_ntap_as_ptap", "pair_p_cross", well_to_implant, [
        "FAIL ptap ring (-1.000, -1.000; 43.720, 27.460) um guards 8 PMOS gates at ",
        ", which need an ntap ring"]),
    ("rstring_ptap_as_ntap", "rstring_8k", implant_to_well, [
        "FAIL ntap ring (-0.780, -0.780; 17.100, 8.760) um guards 16 poly shapes off Activ on the substrate at ",
        ", which need a ptap ring"]),
    # one dummy of the other type: its ring fits the rest of the units only
    ("mirror_dummy_pmos", "mirror_n124", both(cover_slot(0, "pSD", 200), cover_slot(0, "NWell", 200)), [
        "FAIL ptap ring (-0.780, -0.780; 25.260, 7.500) um guards 1 PMOS gate at "
        "(1.210, 1.400; 2.210, 3.400) um, which needs an ntap ring"]),
    ("mirror_p_dummy_nmos", "mirror_p2248", clear_slot(0, ("pSD", "NWell"), 300), [
        "FAIL ntap ring (-1.000, -1.000; 29.320, 15.700) um guards 1 NMOS gate at "
        "(1.690, 1.820; 2.690, 3.820) um, which needs a ptap ring"]),
]


@pytest.mark.parametrize("case, cell, edit, expected", RING, ids=[case[0] for case in RING])
def test_ring_fails_a_broken_layout(tmp_path, capsys, built, case, cell, edit, expected):
    path = broken(built, tmp_path, cell, edit)
    code, lines = run(capsys, "ring", path)
    assert code == 1, lines
    assert lines[-1] == "ring: FAIL"
    for text in expected:
        assert any(text in line and line.startswith("FAIL") for line in lines), (text, lines)


@pytest.mark.parametrize("dx, ok", [(100, True), (101, False), (-100, True), (-101, False)])
def test_label_on_the_edge_of_its_metal(tmp_path, built, dx, ok):
    # the d1 trunk is 0.2 um wide, centred on its label at x = 23.520 um: 0.1 um out puts
    # the label on the trunk's edge, where it still names the net; 1 nm more and it does not
    path = broken(built, tmp_path, "mirror_n124", move_label("d1", dx))
    result = centroid.check(str(path))
    assert result.ok is ok
    failures = [line for line in result.lines if line.startswith("FAIL")]
    if ok:
        assert failures == []
    else:
        assert failures[0] == f"FAIL label 'd1' at ({(23520 + dx) / 1000:.3f}, 5.025) um is not on Metal2"


def test_layout_fault_carries_the_faults_before_it(tmp_path, built):
    # slot 2 0.5 um down: the label fault is found before the grouping stops
    path = broken(built, tmp_path, "mirror_n124", move_slot(2, 0, -500))
    with pytest.raises(LayoutFault) as fault:
        centroid.check(str(path))
    assert "has both diffusions on the source" in str(fault.value)
    assert [line.split(" at ")[0] for line in fault.value.lines] == ["FAIL labels 'VSS'"]


def test_from_the_shell(tmp_path, built):
    path = broken(built, tmp_path, "pair_n_abba", move_slot(1, 500, 0))
    run = subprocess.run([sys.executable, "-m", "zebrabias.checks", "centroid", str(path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1] == "centroid: FAIL"


def test_stray_top_cell_beside_the_cell_named_like_the_file(tmp_path, built):
    layout = db.Layout()
    layout.read(str(built["mirror_n124"]))
    layout.create_cell("scrap").shapes(layer(layout, "Metal1")).insert(db.Box(0, 0, 500, 500))
    for name in ("mirror_n124", "other"):
        layout.write(str(tmp_path / f"{name}.gds"))
    for check in (centroid, ring):
        assert check.check(str(tmp_path / "mirror_n124.gds")).lines == check.check(str(built["mirror_n124"])).lines
        with pytest.raises(CheckError, match="name the cell to check; top cells: mirror_n124, scrap"):
            check.check(str(tmp_path / "other.gds"))


def test_other_database_unit_reads_the_same(tmp_path, built):
    layout = db.Layout()
    layout.read(str(built["mirror_n124"]))
    layout.transform(db.ICplxTrans(2.0))
    layout.dbu = 0.0005
    path = tmp_path / "half_nm.gds"
    layout.write(str(path))
    for check in (centroid, ring):
        assert check.check(str(path)).lines == check.check(str(built["mirror_n124"])).lines


# unreadable files stay "cannot be checked"

def write_unreadable(kind, path):
    if kind == "garbage":
        path.write_bytes(b"\x00\x06\x00\x02not a stream\xff" * 20)
    elif kind == "zero_bytes":
        path.write_bytes(b"")
    elif kind == "no_cells":
        db.Layout().write(str(path))
    elif kind == "empty_cell":
        layout = db.Layout()
        layout.create_cell("empty")
        layout.write(str(path))
    elif kind == "two_tops":
        layout = db.Layout()
        for name in ("one", "two"):
            layout.layer(*tech.LAYERS["Activ"])
            layout.create_cell(name).shapes(layout.layer(*tech.LAYERS["Activ"])).insert(db.Box(0, 0, 100, 100))
        layout.write(str(path))


@pytest.mark.parametrize("check", ["centroid", "ring"])
@pytest.mark.parametrize("kind", ["missing", "garbage", "zero_bytes", "no_cells", "empty_cell", "two_tops"])
def test_unreadable_file_cannot_be_checked(tmp_path, check, kind):
    path = tmp_path / f"{kind}.gds"
    write_unreadable(kind, path)
    module = centroid if check == "centroid" else ring
    with pytest.raises(CheckError) as error:
        module.check(str(path))
    assert not isinstance(error.value, LayoutFault)
    run = subprocess.run([sys.executable, "-m", "zebrabias.checks", check, str(path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2
    assert run.stdout.startswith(f"{check}: ERROR ")
    assert "FAIL" not in run.stdout and "PASS" not in run.stdout


def test_crash_of_the_check_is_no_verdict(monkeypatch, capsys, built):
    def crash(path, cell_name=None):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr(ring, "check", crash)
    assert main(["ring", str(built["mirror_n124"])]) == 2
    assert capsys.readouterr().out == (
        "ring: ERROR the check stopped on an internal error: ZeroDivisionError: division by zero\n")
