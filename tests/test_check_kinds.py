import pytest

from casegds import write_case
from zebrabias.cells import signed_off
from zebrabias.checks import centroid, ring
from zebrabias.checks.__main__ import main
from zebrabias.checks.gds import LayoutFault

# The ring cases hold the 4.4 um ring of ring_gap_199 around one gate at x 2.1 .. 2.3 um,
# y 1.5 .. 2.1 um. The centroid cases are rows of tests/cases/make_centroid_kinds.py,
# slot k at gate centre (2k + 0.5, W / 2) um.


def write(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    write_case(f"{name}.txt", path)
    return path


def failures(result):
    return [line for line in result.lines if line.startswith("FAIL")]


# ring kind against the devices it guards

RING = "ring (0.000, 0.000; 4.400, 4.400) um"
NEITHER = "1 gate of neither kind (NMOS has no pSD or NWell over it, PMOS both)"


@pytest.mark.parametrize("name, guards, failure", [
    # NWell up to the gate's edge leaves it NMOS; 1 nm over it, the gate is neither device
    ("ring_nwell_beside_gate", f"ptap {RING} guards 1 NMOS gate", None),
    ("ring_nwell_over_gate", f"ptap {RING} guards {NEITHER}",
     f"FAIL ptap {RING} guards {NEITHER} at (2.100, 1.500; 2.300, 2.100) um"),
    # the PMOS NWell meeting the ring's is one well; 1 nm apart it is another
    ("ring_ntap_well_joined", f"ntap {RING} guards 1 PMOS gate", None),
    ("ring_ntap_well_apart", f"ntap {RING} guards 1 PMOS gate",
     f"FAIL ntap {RING} guards 1 PMOS gate at (2.100, 1.500; 2.300, 2.100) um in an NWell apart from the ring's"),
])
def test_ring_kind_at_the_edges(tmp_path, capsys, name, guards, failure):
    path = write(tmp_path, name)
    result = ring.check(str(path))
    assert guards in result.lines
    assert failures(result) == ([] if failure is None else [failure])
    assert main(["ring", str(path)]) == (0 if failure is None else 1)
    assert capsys.readouterr().out.splitlines()[-1] == f"ring: {'PASS' if failure is None else 'FAIL'}"


@pytest.mark.parametrize("cell", signed_off(), ids=lambda cell: cell.name)
def test_signed_off_ring_guards_its_own_kind(tmp_path, cell):
    path = tmp_path / f"{cell.name}.gds"
    cell.layout(str(path))
    result = ring.check(str(path))
    assert result.ok, result.lines
    guards = [line.split(" guards ")[1] for line in result.lines if " guards " in line]
    kind = result.lines[0].split()[0]
    if cell.name.startswith("rstring_"):
        expected = "poly shapes off Activ on the substrate"
    else:
        expected = "NMOS gates" if kind == "ptap" else "PMOS gates"
    assert len(guards) == 1 and guards[0].split(" ", 1)[1] == expected, guards


# end dummy of the other device type

@pytest.mark.parametrize("name, failure", [
    ("centroid_dummy_pmos", "FAIL row y 0.000..1.000 um: right end dummy at (10.500, 0.500) um is "
                            "sg13_hv_pmos W 1.000 L 0.500 um, the units sg13_hv_nmos W 1.000 L 0.500 um"),
    ("centroid_dummy_nmos", "FAIL row y 0.000..1.000 um: left end dummy at (0.500, 0.500) um is "
                            "sg13_hv_nmos W 1.000 L 0.500 um, the units sg13_hv_pmos W 1.000 L 0.500 um"),
    ("centroid_pmos", None),
])
def test_end_dummy_type(tmp_path, capsys, name, failure):
    path = write(tmp_path, name)
    result = centroid.check(str(path))
    assert "row y 0.000..1.000 um: dummy d0 d1 d1 d0 dummy; units W 1.000 L 0.500 um" in result.lines
    assert failures(result) == ([] if failure is None else [failure])
    assert main(["centroid", str(path)]) == (0 if failure is None else 1)
    capsys.readouterr()


# a unit of another W or type

# x A B B A x with the second B (slot 3) 1 nm narrower or wider: its gate spans another y,
# so it makes a row of its own among the units and no dummy ends that row.
# The narrow gate's centre is at y 0.4995 um.
UNITS = "W 1.000 L 0.500 um at (2.500, 0.500), (4.500, 0.500), (8.500, 0.500) um"


@pytest.mark.parametrize("name, message", [
    ("centroid_unit_narrow", f"row y 0.000..1.000 um: active units of mixed size: "
                             f"W 0.999 L 0.500 um at (6.500, 0.499) um; {UNITS}"),
    ("centroid_unit_wide", f"row y 0.000..1.001 um: active units of mixed size: "
                           f"{UNITS}; W 1.001 L 0.500 um at (6.500, 0.500) um"),
    ("centroid_unit_pmos", f"row y 0.000..1.000 um: active units of mixed type: sg13_hv_nmos {UNITS}; "
                           f"sg13_hv_pmos W 1.000 L 0.500 um at (6.500, 0.500) um"),
])
def test_unit_of_another_size_or_type(tmp_path, capsys, name, message):
    path = write(tmp_path, name)
    with pytest.raises(LayoutFault) as fault:
        centroid.check(str(path))
    assert str(fault.value) == message
    assert main(["centroid", str(path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == [f"FAIL {message}", "centroid: FAIL"]
