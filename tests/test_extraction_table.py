import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "extraction")
spec = importlib.util.spec_from_file_location("extraction_table", os.path.join(ROOT, "tools", "extraction_table.py"))
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

BOUNDS = {"leg_switch": (None, 50), "leg_ratio_2_1": (-3, 3), "trim_step": (None, 10)}


def case(name):
    return os.path.join(CASES, name)


def test_rows_side_by_side():
    found = table.lines(table.read(case("schematic.csv"), BOUNDS), table.read(case("extracted.csv"), BOUNDS), BOUNDS)
    rows = {(name, where): (before, after, moved) for name, where, before, after, _, moved in found}
    # 44 ns of margin: 4.3 ns is under a tenth of it
    assert rows[("leg_switch", "tt trim=0")] == (6.0, 10.3, False)
    # 47.5 ns of margin: 4.8 ns is over a tenth of it
    assert rows[("leg_switch", "tt trim=7")] == (2.5, 7.3, True)
    # 9 % of margin: 0.9 % moves it exactly a tenth, which is not more than a tenth
    assert rows[("trim_step", "tt trim=7")] == (1.0, 1.9, False)


@pytest.mark.parametrize("name", ["schematic.csv", "extracted.csv"])
def test_band_keeps_the_end_nearest_its_limit(name):
    # the two ends of the band come in both orders in the two files
    found = table.read(case(name), BOUNDS)
    value, _ = found[("leg_ratio_2_1", "tt trim=0")]
    assert value == {"schematic.csv": -1.0, "extracted.csv": -1.1}[name]


def test_margin_of_a_two_sided_row():
    assert table.margin(2.5, (-3, 3)) == pytest.approx(0.5)
    assert table.margin(-2.5, (-3, 3)) == pytest.approx(0.5)
    assert table.margin(3.5, (-3, 3)) == pytest.approx(-0.5)


@pytest.mark.parametrize("name, words", [
    ("garbled.csv", "not a number"),
    ("missing.csv", "no values file"),
    ("README", "not signoff's values.csv"),
])
def test_bad_input_fails(name, words):
    with pytest.raises(table.TableError, match=words):
        table.read(case(name), BOUNDS)


def test_place_with_no_schematic_figure_fails():
    with pytest.raises(table.TableError, match="no schematic figure"):
        table.lines(table.read(case("short.csv"), BOUNDS), table.read(case("extracted.csv"), BOUNDS), BOUNDS)


@pytest.mark.parametrize("where, found", [
    ("tt", "tt trim=7"),
    ("ss_cold trim=0.0", "ss_cold trim=0"),
    ("tt trim=7, 3sigma of 50 samples", "tt trim=7"),
])
def test_places_of_both_runs_read_alike(where, found):
    assert table.place(where) == found


@pytest.mark.parametrize("where", ["", "tt vdd=3.0", "tt trim=seven"])
def test_garbled_place_fails(where):
    with pytest.raises(table.TableError):
        table.place(where)
