import pytest

from casegds import write_case
from zebrabias.cells import signed_off
from zebrabias.checks import ring
from zebrabias.checks.__main__ import main
from zebrabias.checks.gds import CheckError
from zebrabias.prims import Mirror, Ring


def run_case(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    write_case(f"{name}.txt", path)
    return ring.check(str(path))


def stretch(result):
    return [line.split("longest stretch without a contact ")[1] for line in result.lines
            if "longest stretch" in line]


# contact spacing

@pytest.mark.parametrize("name, ok, length", [
    ("ring_gap_199", True, "1.990"),
    ("ring_gap_200", True, "2.000"),
    ("ring_gap_201", False, "2.010"),
])
def test_contact_gap_limit(tmp_path, name, ok, length):
    result = run_case(tmp_path, name)
    assert result.ok is ok
    assert stretch(result) == [f"{length} um from (0.280, 0.200) to ({0.280 + float(length):.3f}, 0.200)"]
    assert any(line.startswith("FAIL") and "without a contact" in line for line in result.lines) is not ok


@pytest.mark.parametrize("name, place", [
    ("ring_gap_early", "from (0.280, 0.200) to (2.180, 0.200)"),
    # across the start of the walk, down the left side and on along the bottom
    ("ring_gap_late", "from (0.200, 1.000) to (1.300, 0.200)"),
])
def test_longest_gap_early_or_late_in_walk(tmp_path, name, place):
    result = run_case(tmp_path, name)
    assert result.ok
    assert stretch(result) == [f"1.900 um {place}"]


def test_contact_off_centre_line_in_corner(tmp_path):
    result = run_case(tmp_path, "ring_corner_contact")
    assert result.ok
    assert stretch(result) == ["1.920 um from (0.200, 0.200) to (2.120, 0.200)"]


# closed rings

def test_slit_in_activ(tmp_path):
    result = run_case(tmp_path, "ring_activ_slit")
    assert not result.ok
    assert ("FAIL tap active (0.000, 0.000; 4.400, 4.400) um is not one closed ring (0 holes), "
            "open at (3.000, 0.000; 3.001, 0.400) um") in result.lines
    assert "FAIL no closed tap ring in the cell" in result.lines


def test_slit_in_metal1(tmp_path):
    result = run_case(tmp_path, "ring_metal1_slit")
    assert not result.ok
    failures = [line for line in result.lines if line.startswith("FAIL")]
    assert len(failures) == 1
    assert "Metal1 over it is not one closed annulus" in failures[0]
    assert "open at (3.000, 0.050; 3.001, 0.350) um" in failures[0]


def test_contact_off_metal1(tmp_path):
    result = run_case(tmp_path, "ring_bare_contact")
    assert not result.ok
    assert any("1 contact(s) not covered by Metal1, first at (0.010, 3.000; 0.170, 3.160) um" in line
               for line in result.lines)


# gates and kinds

def test_gate_outside_ring(tmp_path):
    result = run_case(tmp_path, "ring_gate_outside")
    assert not result.ok
    assert "FAIL gate (5.600, 1.500; 5.800, 2.100) um lies outside every ring" in result.lines
    assert "ring_gate_outside: 1 ring, 1 of 2 gates inside a ring" in result.lines


def test_cell_without_ring(tmp_path):
    result = run_case(tmp_path, "ring_none")
    assert not result.ok
    assert "FAIL no closed tap ring in the cell" in result.lines


def test_ring_without_implant(tmp_path, capsys):
    # a readable layout, so a failure and not a check that cannot run
    path = tmp_path / "ring.gds"
    write_case("ring_no_implant.txt", path)
    result = ring.check(str(path))
    assert not result.ok
    assert ("FAIL tap ring (0.000, 0.000; 4.400, 4.400) um is neither ptap nor ntap (pSD: untouched; "
            "NWell: untouched); a ptap ring needs pSD over all of it and no NWell, an ntap ring NWell over "
            "all of it and no pSD") in result.lines
    assert main(["ring", str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ring: FAIL"


def test_unknown_cell(tmp_path):
    path = tmp_path / "ring.gds"
    write_case("ring_gap_199.txt", path)
    with pytest.raises(CheckError, match="no cell named 'ring_gap_198'"):
        ring.check(str(path), "ring_gap_198")
    assert main(["ring", str(path), "--cell", "ring_gap_198"]) == 2


# unreadable input

def write_garbage(path):
    path.write_bytes(b"\x00\x06\x00\x02garbage, not a GDS stream" * 40)


def write_half(path):
    cell = next(cell for cell in signed_off() if cell.name == "mirror_n124")
    cell.layout(str(path))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


@pytest.mark.parametrize("make", [None, write_garbage, write_half], ids=["missing", "garbage", "half"])
def test_unreadable_gds(tmp_path, capsys, make):
    path = tmp_path / "broken.gds"
    if make:
        make(path)
    with pytest.raises(CheckError):
        ring.check(str(path))
    assert main(["ring", str(path)]) == 2
    assert "ring: ERROR" in capsys.readouterr().out


# built cells

def test_mirror_n124_stretch_by_hand(tmp_path):
    # Ring Activ from (-0.78, -0.78) to (25.26, 7.50) um around the 24.48 x 6.72 um opening
    # (tests/test_report.py), so its centre line runs on x = -0.39 and y = -0.39 um.
    # The ring (prims/ring.py) puts contacts of 0.16 um on a 0.34 um pitch, n = floor((S - 0.16) / 0.34) + 1
    # of them in a span S, the row centred in the span on the 5 nm grid.
    #   side bars, full height from y = -0.78 to 7.50 um: the span stops 0.14 + 0.05 um short of each
    #     end, S = 7.90 um: n = 23, spare 7.90 - 7.64 = 0.26 um, first one at -0.59 + 0.13 = -0.46 um.
    #   across the 0.78 um bars: n = 2, at -0.64 and -0.30 um from the left, 0.14 um in.
    #   bottom and top bars, from x = 0 to 24.48 um: the span stops 0.21 - 0.14 = 0.07 um in from each
    #     end, S = 24.34 um: n = 72, spare 24.34 - 24.30 = 0.04 um, first one at 0.07 + 0.02 = 0.09 um.
    # Contacts: 2 * 23 * 2 + 2 * 72 * 2 = 380.
    # Along a bar the stretch is the 0.18 um space. At the lower left corner the side bar's inner
    # column ends at x = -0.30 + 0.16 = -0.14 um and the bottom bar starts at 0.09 um: 0.23 um,
    # the same at every corner by symmetry, and the first one the walk meets.
    cell = next(cell for cell in signed_off() if cell.name == "mirror_n124")
    cell.layout(str(tmp_path / "m.gds"))
    result = ring.check(str(tmp_path / "m.gds"))
    assert result.ok
    assert result.lines[0] == (
        "ptap ring (-0.780, -0.780; 25.260, 7.500) um: hole (0.000, 0.000; 24.480, 6.720) um, 380 contacts, "
        "longest stretch without a contact 0.230 um from (-0.140, -0.390) to (0.090, -0.390)")


def test_signed_off_mirrors_pass(tmp_path):
    kinds = set()
    for cell in signed_off():
        if not isinstance(cell, Mirror):
            continue
        path = tmp_path / f"{cell.name}.gds"
        cell.layout(str(path))
        result = ring.check(str(path))
        assert result.ok, (cell.name, result.lines)
        kinds.add(result.lines[0].split()[0])
    assert kinds == {"ptap", "ntap"}


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_on_its_own_passes(tmp_path, kind):
    path = tmp_path / "ring.gds"
    Ring(kind=kind).layout(str(path))
    result = ring.check(str(path))
    assert result.ok, result.lines
    assert result.lines[0].startswith(f"{kind} ring ")
