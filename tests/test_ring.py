import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.prims import Ring

# nearest sizes on the placement grid either side of each limit
ACCEPTED = [("ptap", 480, 840), ("ptap", 960, 420), ("ntap", 2400, 2100)]
REFUSED = [
    ("ptap", 480, 420, "pSD.l"),
    ("ntap", 1920, 2100, "NBL.b"),
    ("ntap", 2400, 1680, "NBL.b"),
]


@pytest.mark.parametrize("kind, width, height", ACCEPTED)
def test_opening_just_inside_limit(tmp_path, kind, width, height):
    Ring(kind=kind, width=width, height=height).layout(str(tmp_path / "ring.gds"))
    assert (tmp_path / "ring.gds").stat().st_size > 0


@pytest.mark.parametrize("kind, width, height, rule", REFUSED)
def test_opening_just_past_limit(tmp_path, kind, width, height, rule):
    with pytest.raises(ZebrabiasError, match=rule):
        Ring(kind=kind, width=width, height=height)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("width, height", [(0, 420), (-480, 420), (480.0, 840), (True, 840)])
def test_bad_sizes(width, height):
    with pytest.raises(ZebrabiasError):
        Ring(kind="ptap", width=width, height=height)


def test_ring_netlist_has_its_rail():
    assert ".subckt ring_ntap VDD" in Ring(kind="ntap").netlist()
    assert ".subckt ring_ptap VSS" in Ring(kind="ptap").netlist()
