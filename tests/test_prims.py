from collections import Counter
from fractions import Fraction

import pytest

from zebrabias.cells import primitives
from zebrabias.errors import ZebrabiasError
from zebrabias.prims import CascodeStack, Pair, ResistorString
from zebrabias.prims.pair import pair_pattern
from zebrabias.prims.pattern import DUMMY


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith(("x", "X"))]


def exact_centroid(grid, device):
    places = [(c, r) for r, row in enumerate(grid) for c, slot in enumerate(row) if slot == device]
    return (Fraction(sum(c for c, _ in places), len(places)), Fraction(sum(r for _, r in places), len(places)))


@pytest.mark.parametrize("units, pattern, rows", [
    (2, "ABBA", [[DUMMY, 0, 1, 1, 0, DUMMY]]),
    (4, "ABBA", [[DUMMY, 0, 1, 1, 0, 0, 1, 1, 0, DUMMY]]),
    (2, "cross", [[DUMMY, 0, 1, DUMMY], [DUMMY, 1, 0, DUMMY]]),
    (4, "cross", [[DUMMY, 0, 1, 0, 1, DUMMY], [DUMMY, 1, 0, 1, 0, DUMMY]]),
])
def test_pair_patterns(units, pattern, rows):
    grid = pair_pattern(units, pattern)
    assert grid == rows
    assert exact_centroid(grid, 0) == exact_centroid(grid, 1)
    assert Counter(slot for row in grid for slot in row if slot is not DUMMY) == {0: units, 1: units}


def test_pair_without_dummies():
    assert pair_pattern(2, "ABBA", dummies=False) == [[0, 1, 1, 0]]


@pytest.mark.parametrize("units, pattern, words", [
    (3, "ABBA", ["3", "even"]),
    (1, "cross", ["1", "even"]),
    (0, "ABBA", ["even"]),
    (True, "ABBA", ["even"]),
    (2.0, "ABBA", ["even"]),
    (2, "BAAB", ["BAAB", "ABBA", "cross"]),
])
def test_pair_refusals(units, pattern, words):
    with pytest.raises(ZebrabiasError) as caught:
        Pair(units=units, pattern=pattern)
    for word in words:
        assert word in str(caught.value)


def test_pair_netlist():
    text = Pair(dev="sg13_hv_pmos", pattern="cross", name="p").netlist()
    assert ".subckt p da db ga gb s VDD" in text.splitlines()
    lines = instances(text)
    active = [line for line in lines if line[0].startswith("XM")]
    assert Counter((line[1], line[2]) for line in active) == {("da", "ga"): 2, ("db", "gb"): 2}
    assert all(line[3:5] == ["s", "VDD"] for line in active)
    dummies = [line for line in lines if line[0].startswith("XD")]
    assert len(dummies) == 4 and all(line[1:5] == ["VDD"] * 4 for line in dummies)


def test_cascode_netlist():
    text = CascodeStack(w=10000, l=2000, wc=10000, lc=1000, units=3, name="c").netlist()
    assert ".subckt c d gc gs VSS" in text.splitlines()
    active = [line for line in instances(text) if line[0].startswith("XM")]
    lower = [line for line in active if line[2] == "gs"]
    upper = [line for line in active if line[2] == "gc"]
    assert len(lower) == len(upper) == 3
    assert all(line[1:6] == ["x", "gs", "VSS", "VSS", "sg13_hv_nmos"] and "l=2u" in line for line in lower)
    assert all(line[1:6] == ["d", "gc", "x", "VSS", "sg13_hv_nmos"] and "l=1u" in line for line in upper)
    dummies = [line for line in instances(text) if line[0].startswith("XD")]
    assert len(dummies) == 4


@pytest.mark.parametrize("kwargs, words", [
    ({"units": 0}, ["units"]),
    ({"lc": 300}, ["300 nm"]),
    ({"wc": 250}, ["250 nm"]),
    ({"dev": "nokit_nmos"}, ["nokit_nmos"]),
    ({"dev": "sg13_hv_nmos", "ring": "ntap"}, ["ptap", "ntap"]),
])
def test_cascode_refusals(kwargs, words):
    with pytest.raises(ZebrabiasError) as caught:
        CascodeStack(**kwargs)
    for word in words:
        assert word in str(caught.value)


def chain(text):
    """Nets met walking from a to b through the resistors, dummies aside."""
    edges = [line[1:3] for line in instances(text) if line[0].startswith("XR")]
    path, net = ["a"], "a"
    while edges:
        step = next(edge for edge in edges if net in edge)
        edges.remove(step)
        net = step[1] if step[0] == net else step[0]
        path.append(net)
    return path


@pytest.mark.parametrize("units", [1, 2, 3, 6])
def test_rstring_series(units):
    text = ResistorString(units=units, name="r").netlist()
    assert ".subckt r a b VSS" in text.splitlines()
    path = chain(text)
    assert len(path) == units + 1 and path[-1] == "b" and len(set(path)) == units + 1
    dummies = [line for line in instances(text) if line[0].startswith("XD")]
    assert [line[1:5] for line in dummies] == [["VSS", "VSS", "VSS", "rppd"]] * 2


def test_rstring_parallel():
    lines = instances(ResistorString(units=4, connect="parallel", dummies=False).netlist())
    assert [line[1:4] for line in lines] == [["a", "b", "VSS"]] * 4


@pytest.mark.parametrize("kwargs, words", [
    ({"w": 490}, ["490 nm", "Rppd.a"]),
    ({"l": 490}, ["490 nm", "Rppd.a"]),
    ({"w": 1005}, ["1005 nm"]),
    ({"units": 0}, ["units"]),
    ({"connect": "star"}, ["star", "series", "parallel"]),
    ({"ring": "ntap"}, ["ptap"]),
])
def test_rstring_refusals(kwargs, words):
    with pytest.raises(ZebrabiasError) as caught:
        ResistorString(**kwargs)
    for word in words:
        assert word in str(caught.value)


def test_rstring_smallest_unit_draws(tmp_path):
    ResistorString(w=500, l=500, units=2).layout(str(tmp_path / "r.gds"))
    assert (tmp_path / "r.gds").stat().st_size > 0


@pytest.mark.parametrize("cell", primitives(), ids=lambda cell: cell.name)
def test_primitive_layouts(tmp_path, cell):
    report = cell.layout(str(tmp_path / f"{cell.name}.gds"))
    assert report.startswith(f"cell: {cell.name}\n")
