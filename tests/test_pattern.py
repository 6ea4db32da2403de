from fractions import Fraction

import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.prims import Mirror
from zebrabias.prims.pattern import DUMMY, centroids, make_pattern, parse_units


def exact_centroids(grid):
    slots = {}
    for r, row in enumerate(grid):
        for c, device in enumerate(row):
            if device is not DUMMY:
                slots.setdefault(device, []).append((c, r))
    exact = {}
    for device, places in slots.items():
        count = len(places)
        exact[device] = (Fraction(sum(c for c, _ in places), count), Fraction(sum(r for _, r in places), count))
    return exact


def check_grid(grid, units, dummies):
    # one common centroid
    exact = exact_centroids(grid)
    assert len(set(exact.values())) == 1
    assert len(set(centroids(grid).values())) == 1

    # unit counts
    counts = [sum(row.count(device) for row in grid) for device in range(len(units))]
    assert counts == units

    # rows of one length, dummies only at the ends
    assert len({len(row) for row in grid}) == 1
    for row in grid:
        if dummies:
            assert row[0] is DUMMY and row[-1] is DUMMY
            row = row[1:-1]
        assert DUMMY not in row


CASES = [
    ([1, 2, 4], 1, "centroid"),
    ([2, 2, 4, 8], 1, "centroid"),
    ([2, 2, 4, 8], 2, "centroid"),
    ([1, 2, 4], 1, "interdigitated"),
    ([2, 2, 4, 8], 1, "interdigitated"),
]


@pytest.mark.parametrize("dummies", [True, False])
@pytest.mark.parametrize("units, rows, pattern", CASES)
def test_pattern_shares_centroid(units, rows, pattern, dummies):
    grid = make_pattern(units, rows, pattern, dummies)
    assert len(grid) == rows
    check_grid(grid, units, dummies)


def test_interdigitated_rows_repeat():
    centroid = make_pattern([2, 2, 4, 8], 2, "centroid")
    assert centroid[0] != centroid[1]

    grid = make_pattern([2, 4], 2, "interdigitated")
    assert grid[0] == grid[1]
    check_grid(grid, [2, 4], True)


def test_centroid_124_by_hand():
    grid = make_pattern([1, 2, 4], 1, "centroid", dummies=True)
    assert grid == [[None, 2, 1, 2, 0, 2, 1, 2, None]]

    # slots: d0 at 4, d1 at 2 and 6, d2 at 1, 3, 5 and 7
    # d0: 4 / 1 = 4.0, d1: (2 + 6) / 2 = 4.0, d2: (1 + 3 + 5 + 7) / 4 = 4.0
    assert centroids(grid) == {0: (4.0, 0.0), 1: (4.0, 0.0), 2: (4.0, 0.0)}

    # drawn unit origins, in slot order along the row
    mirror = Mirror(units=[1, 2, 4])
    canvas, _ = mirror.build()
    xs = []
    for kind, data in canvas.items():
        if kind == "pcell" and data[0].name == mirror.pcell:
            xs.append(data[1][0])
    assert len(xs) == 9
    assert xs == sorted(xs)

    # each device's mean x against the array's
    array_mean = sum(xs) / len(xs)
    for device in range(3):
        own = [x for x, slot in zip(xs, grid[0]) if slot == device]
        assert abs(sum(own) / len(own) - array_mean) <= 1


@pytest.mark.parametrize("units, rows, pattern, words", [
    ([1, 1, 2, 4], 1, "centroid", ["d0 and d1"]),
    ([1, 3], 1, "centroid", ["d0 and d1"]),
    ([2, 2, 4, 8], 2, "interdigitated", ["d0", "d1"]),
    ([1, 2, 4], 2, "centroid", ["7 units", "2 rows"]),
    ([1, 2, 4], 1, "spiral", ["spiral"]),
    ([0, 2], 1, "centroid", ["positive"]),
    ([-1, 2], 1, "centroid", ["positive"]),
    ([True, 2], 1, "centroid", ["positive"]),
    ([1.0, 2], 1, "centroid", ["positive"]),
    ([], 1, "centroid", ["positive"]),
    ([1, 2, 4], 0, "centroid", ["rows"]),
])
def test_pattern_refusals(units, rows, pattern, words):
    with pytest.raises(ZebrabiasError) as caught:
        make_pattern(units, rows, pattern)
    for word in words:
        assert word in str(caught.value)


def test_parse_units():
    assert parse_units("1:2:4") == [1, 2, 4]
    assert parse_units(" 2 : 2:4:8") == [2, 2, 4, 8]


@pytest.mark.parametrize("text", ["0:2", "a:b", "-1:2", "1", "", "1::2", "1.5:2"])
def test_parse_units_refusals(text):
    with pytest.raises(ZebrabiasError):
        parse_units(text)


def test_parse_units_superscript():
    with pytest.raises(ZebrabiasError):
        parse_units("²:2")
