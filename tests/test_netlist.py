import re
from collections import Counter
from pathlib import Path

import pytest

from zebrabias.cells import blocks, signed_off
from zebrabias.prims import Mirror

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VIEWS = sorted((ROOT / "views" / "spice").glob("*.spice"))
MULTIPLIER = re.compile(r"^[xX][^*]*\sm\s*=", re.MULTILINE)


def multiplied(text):
    return [match.group(0) for match in MULTIPLIER.finditer(text)]


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith(("x", "X"))]


def test_checker_flags_multiplier():
    assert multiplied((CASES / "netlist_with_m.spice").read_text()) == ["XM1 d g s b sg13_hv_nmos w=2u l=1u m="]
    assert multiplied((CASES / "netlist_clean.spice").read_text()) == []


@pytest.mark.parametrize("text", [cell.netlist() for cell in signed_off()] +
                         [Mirror(dev="sg13_hv_pmos", units=[2, 2, 4, 8]).netlist()] +
                         [path.read_text() for path in VIEWS],
                         ids=[cell.name for cell in signed_off()] + ["mirror_p2248_one_row"] +
                         [path.name for path in VIEWS])
def test_no_multiplier(text):
    assert instances(text)
    assert multiplied(text) == []


def test_views_match_generators():
    cells = {cell.name: cell for cell in signed_off() + blocks()}
    assert sorted(path.stem for path in VIEWS) == sorted(cells)
    for path in VIEWS:
        assert path.read_text() == cells[path.stem].netlist(), f"{path.name} is stale; run make views"


@pytest.mark.parametrize("name, header, drains, rail, dummies", [
    ("mirror_n124", ".subckt mirror_n124 d0 d1 d2 g VSS", {"d0": 1, "d1": 2, "d2": 4}, "VSS", 2),
    ("mirror_p2248", ".subckt mirror_p2248 d0 d1 d2 d3 g VDD", {"d0": 2, "d1": 2, "d2": 4, "d3": 8}, "VDD", 4),
])
def test_mirror_devices(name, header, drains, rail, dummies):
    cell = next(cell for cell in signed_off() if cell.name == name)
    text = cell.netlist()
    assert header in text.splitlines()

    # active units: own drain, shared gate, rail on source and body
    lines = instances(text)
    active = [line for line in lines if line[0].startswith("XM")]
    assert Counter(line[1] for line in active) == drains
    assert all(line[2:5] == ["g", rail, rail] for line in active)

    # dummies tied off on every terminal
    dummy = [line for line in lines if line[0].startswith("XD")]
    assert len(dummy) == dummies
    assert all(line[1:5] == [rail] * 4 for line in dummy)
    assert len(lines) == sum(drains.values()) + dummies
