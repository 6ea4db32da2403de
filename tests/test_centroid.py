import subprocess
import sys
from pathlib import Path

import pytest

from casegds import write_case
from zebrabias.cells import signed_off
from zebrabias.checks import centroid
from zebrabias.checks.__main__ import main
from zebrabias.checks.gds import CheckError, LayoutFault
from zebrabias.prims import Mirror, Ring

ROOT = Path(__file__).resolve().parents[1]

# The case files are written by tests/cases/make_centroid.py: one row of HV NMOS
# units on a 2 um pitch, slot k at x0 = 2k um, each gate W 1 x L 0.5 um spanning
# x0 + 0.25 .. x0 + 0.75 and y 0 .. 1 um, so its centre is (2k + 0.5, 0.5) um
# plus the slot's shift. All gates have the same area, so every centroid is a
# plain mean of gate centres.


def run_case(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    write_case(f"{name}.txt", path)
    return centroid.check(str(path))


def group_lines(result):
    return [line for line in result.lines if line.startswith("group ")]


def rows(result):
    return [line for line in result.lines if line.startswith("row ")]


def worst_line(result):
    return [line for line in result.lines if line.startswith("worst group")]


def failures(result):
    return [line for line in result.lines if line.startswith("FAIL")]


@pytest.fixture(scope="module")
def mirrors(tmp_path_factory):
    """Every signed-off mirror cell, built once: name -> GDS path."""
    folder = tmp_path_factory.mktemp("signed_off")
    paths = {}
    for cell in signed_off():
        if isinstance(cell, Mirror):
            path = folder / f"{cell.name}.gds"
            cell.layout(str(path))
            paths[cell.name] = path
    return paths


# offset limit

@pytest.mark.parametrize("name, ok, d0, offset", [
    # x A B B A x: A (d0) at slots 1 and 4, B (d1) at 2 and 3, the second A moved s nm right.
    # d1 = (4.5 + 6.5) / 2 = 5.500 um; d0 = (2.5 + 8.5 + s) / 2 = 5.500 um + s/2;
    # common centre 5.500 um + s/4, so both offsets are s/4: 4, 5 and 6 nm for s = 16, 20, 24.
    ("centroid_offset_4nm", True, "5.508", "4.0 nm"),
    ("centroid_offset_5nm", True, "5.510", "5.0 nm"),
    ("centroid_offset_6nm", False, "5.512", "6.0 nm, over 5 nm"),
])
def test_offset_limit(tmp_path, name, ok, d0, offset):
    result = run_case(tmp_path, name)
    assert result.ok is ok
    assert group_lines(result) == [
        f"group d0: 2 units, centroid ({d0}, 0.500) um, offset {offset}",
        f"group d1: 2 units, centroid (5.500, 0.500) um, offset {offset}",
    ]
    assert worst_line(result) == [f"worst group: d0, offset {offset.split(',')[0]} (limit 5 nm)"]


def test_centroids_are_area_weighted(tmp_path):
    # x x:w2 A B:w2 - A:w2 B x:w2 x, gates 1 um (area 0.5 um2) or 2 um (1 um2) high, all from y = 0.
    # d0: small at slot 2 (4.5, 0.5), large at slot 5 (10.5, 1.0):
    #     x (0.5 * 4.5 + 1 * 10.5) / 1.5 = 8.500, y (0.5 * 0.5 + 1 * 1.0) / 1.5 = 0.833 um
    # d1: large at slot 3 (6.5, 1.0), small at slot 6 (12.5, 0.5):
    #     x (1 * 6.5 + 0.5 * 12.5) / 1.5 = 8.500, y 0.833 um
    # Unweighted means would be 7.5 and 9.5 um, 1 um either side of the centre.
    # The two sizes span y 0..1 and 0..2 um, so they are two rows, each ending in its own dummies.
    result = run_case(tmp_path, "centroid_unequal_areas")
    assert result.ok is True
    assert rows(result) == ["row y 0.000..1.000 um: dummy d0 d1 dummy; units W 1.000 L 0.500 um",
                            "row y 0.000..2.000 um: dummy d1 d0 dummy; units W 2.000 L 0.500 um"]
    assert group_lines(result) == [
        "group d0: 2 units, centroid (8.500, 0.833) um, offset 0.0 nm",
        "group d1: 2 units, centroid (8.500, 0.833) um, offset 0.0 nm",
    ]


# worst group

# x A B C C B A x with the second B moved 12 nm and the second A 30 nm:
# d0 = (2.5 + 12.53) / 2 = 7.515, d1 = (4.5 + 10.512) / 2 = 7.506, d2 = (6.5 + 8.5) / 2 = 7.500 um;
# centre (7.515 + 7.506 + 7.500) / 3 = 7.507 um; offsets 8, 1 and 7 nm.
THREE = [
    "group d0: 2 units, centroid (7.515, 0.500) um, offset 8.0 nm, over 5 nm",
    "group d1: 2 units, centroid (7.506, 0.500) um, offset 1.0 nm",
    "group d2: 2 units, centroid (7.500, 0.500) um, offset 7.0 nm, over 5 nm",
]


@pytest.mark.parametrize("name", ["centroid_worst_first", "centroid_worst_last"])
def test_worst_group_in_either_listing_order(tmp_path, name):
    # the same row; the worst group's shapes come first in one file and last in the other
    result = run_case(tmp_path, name)
    assert result.ok is False
    assert group_lines(result) == THREE
    assert worst_line(result) == ["worst group: d0, offset 8.0 nm (limit 5 nm)"]


def test_worst_group_last_by_name(tmp_path):
    # x A B C C B A x with the second B moved 12 nm and the second C 30 nm: d0 7.500, d1 7.506,
    # d2 (6.5 + 8.53) / 2 = 7.515 um; centre 7.507 um; offsets 7, 1 and 8 nm
    result = run_case(tmp_path, "centroid_worst_named_last")
    assert result.ok is False
    assert [line.split(", offset ")[1] for line in group_lines(result)] == [
        "7.0 nm, over 5 nm", "1.0 nm", "8.0 nm, over 5 nm"]
    assert worst_line(result) == ["worst group: d2, offset 8.0 nm (limit 5 nm)"]


# end dummies

def test_missing_end_dummy(tmp_path):
    result = run_case(tmp_path, "centroid_no_left_dummy")
    assert result.ok is False
    assert rows(result) == ["row y 0.000..1.000 um: d0 d1 d1 d0 dummy; units W 1.000 L 0.500 um"]
    assert failures(result) == ["FAIL row y 0.000..1.000 um: left end is d0 at (0.500, 0.500) um, not a dummy"]
    assert worst_line(result) == ["worst group: d0, offset 0.0 nm (limit 5 nm)"]


def test_end_dummy_of_another_l(tmp_path):
    result = run_case(tmp_path, "centroid_dummy_long")
    assert result.ok is False
    # the long dummy's gate spans 10.25 .. 10.85 um
    assert failures(result) == ["FAIL row y 0.000..1.000 um: right end dummy at (10.550, 0.500) um is "
                                "sg13_hv_nmos W 1.000 L 0.600 um, the units sg13_hv_nmos W 1.000 L 0.500 um"]


def test_end_dummy_of_another_w(tmp_path):
    # W runs along y here, so a narrower dummy spans another y extent: it is a row of its own,
    # and the units' row has no dummy at its right end
    result = run_case(tmp_path, "centroid_dummy_narrow")
    assert result.ok is False
    assert rows(result) == [
        "row y 0.000..0.800 um: dummy; no active units",
        "row y 0.000..1.000 um: dummy d0 d1 d1 d0; units W 1.000 L 0.500 um",
    ]
    assert failures(result) == [
        "FAIL row y 0.000..0.800 um: dummies only, at (10.500, 0.400) um; a dummy must end a row of units",
        "FAIL row y 0.000..1.000 um: right end is d0 at (8.500, 0.500) um, not a dummy "
        "(the dummy beside it, W 0.800 L 0.500 um, spans y 0.000..0.800 um)",
    ]


# faults that stop the check: FAIL, exit 1

@pytest.mark.parametrize("name, message", [
    ("centroid_thin_gate", "1 gate area(s) that are neither HV NMOS"),
    ("centroid_nwell_no_psd", "6 gate area(s) that are neither HV NMOS"),
    ("centroid_floating_source", "no diffusion net common to every active device: VSS is on 3 of 4; "
                                 "sg13_hv_nmos at (2.500, 0.500) um"),
    ("centroid_one_group", "fewer than two groups"),
    ("centroid_mixed_l", "active units of mixed size"),
    ("centroid_split_label", "label 'd0' is on two unconnected nets"),
])
def test_cannot_classify(tmp_path, capsys, name, message):
    with pytest.raises(CheckError) as error:
        run_case(tmp_path, name)
    assert message in str(error.value)
    assert isinstance(error.value, LayoutFault)
    assert main(["centroid", str(tmp_path / f"{name}.gds")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "centroid: FAIL" and message in out[-2]


def test_no_transistors(tmp_path):
    path = tmp_path / "ring.gds"
    Ring(kind="ptap").layout(str(path))
    with pytest.raises(CheckError, match="no transistors"):
        centroid.check(str(path))
    assert main(["centroid", str(path)]) == 1


# cannot run: exit 2


def test_unknown_cell(tmp_path):
    path = tmp_path / "c.gds"
    write_case("centroid_offset_4nm.txt", path)
    with pytest.raises(CheckError, match="no cell named 'no_such_cell'"):
        centroid.check(str(path), "no_such_cell")
    assert main(["centroid", str(path), "--cell", "no_such_cell"]) == 2


def write_bad(kind, folder, mirrors):
    path = folder / f"{kind}.gds"
    if kind == "garbage":
        path.write_bytes(b"\x00\x06\x00\x02not a stream\xff" * 20)
    elif kind == "half":
        data = mirrors["mirror_n124"].read_bytes()
        path.write_bytes(data[: len(data) // 2])
    return path


@pytest.mark.parametrize("kind", ["missing", "garbage", "half"])
def test_unreadable_gds(tmp_path, capsys, mirrors, kind):
    path = write_bad(kind, tmp_path, mirrors)
    with pytest.raises(CheckError):
        centroid.check(str(path))
    assert main(["centroid", str(path)]) == 2
    assert capsys.readouterr().out.startswith("centroid: ERROR ")


def test_exit_status_from_the_shell(tmp_path, mirrors):
    bad = write_bad("half", tmp_path, mirrors)
    failing = tmp_path / "six.gds"
    write_case("centroid_offset_6nm.txt", failing)
    codes = []
    for path in (tmp_path / "missing.gds", bad, failing, mirrors["mirror_n124"]):
        run = subprocess.run([sys.executable, "-m", "zebrabias.checks", "centroid", str(path)],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
        codes.append(run.returncode)
    assert codes == [2, 2, 1, 0]


# the signed-off cells

def test_mirror_n124_by_hand(tmp_path):
    # x: nmosHV 2/1 um has Activ 1.68 um wide with the 1 um gate in its middle, 0.84 um from its
    #    left edge; the PCell sits 0.39 um into a 2.40 um unit, columns start at x = 0.48 um.
    #    Gate centre of column c: 0.48 + 2.40 c + 0.39 + 0.84 = 1.71 + 2.40 c um.
    #    Placement x C B C A C B C x (columns 0 .. 8):
    #    d0 (A) column 4: 1.71 + 9.60 = 11.31 um
    #    d1 (B) columns 2, 6: (6.51 + 16.11) / 2 = 11.31 um
    #    d2 (C) columns 1, 3, 5, 7: (4.11 + 8.91 + 13.71 + 18.51) / 4 = 11.31 um
    # y: row base 0.84 um, Activ from 0.84 + 0.56 = 1.40 to 3.40 um (W = 2), centre 2.40 um.
    # Every gate is 2 x 1 um, so the common centre is (1 + 2 + 4) * 11.31 / 7 = 11.31 um, y 2.40 um.
    cell = next(cell for cell in signed_off() if cell.name == "mirror_n124")
    cell.layout(str(tmp_path / "m.gds"))
    result = centroid.check(str(tmp_path / "m.gds"))
    assert result.ok is True
    assert result.lines == [
        "cell mirror_n124: 9 transistors, 7 active, 2 dummies; source VSS",
        "row y 1.400..3.400 um: dummy d2 d1 d2 d0 d2 d1 d2 dummy; units W 2.000 L 1.000 um",
        "common centre (11.310, 2.400) um",
        "group d0: 1 unit, centroid (11.310, 2.400) um, offset 0.0 nm",
        "group d1: 2 units, centroid (11.310, 2.400) um, offset 0.0 nm",
        "group d2: 4 units, centroid (11.310, 2.400) um, offset 0.0 nm",
        "worst group: d0, offset 0.0 nm (limit 5 nm)",
    ]


def mirror_names():
    """Every signed-off mirror with end dummies; the check asks for them."""
    return [cell.name for cell in signed_off() if isinstance(cell, Mirror) and cell.dummies]


@pytest.mark.parametrize("name", mirror_names())
def test_signed_off_mirror_passes(mirrors, name):
    result = centroid.check(str(mirrors[name]), name)
    assert result.ok, "\n".join(result.lines)
