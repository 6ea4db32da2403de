import sys

import klayout.db as db
import pytest

from zebrabias import backend
from zebrabias.backend.klayout_backend import KlayoutCanvas
from zebrabias.cells import signed_off
from zebrabias.errors import ZebrabiasError
from zebrabias.prims import Mirror

BACKENDS = ("laygo2", "klayout")
DRAWN = [(1, 0), (5, 0), (8, 0)]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("backends")
    paths = {}
    for cell in signed_off():
        for name in BACKENDS:
            path = folder / f"{cell.name}_{name}.gds"
            cell.layout(str(path), backend=name)
            paths[cell.name, name] = path
    return paths


def flat_regions(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    return {(info.layer, info.datatype): db.Region(top.shapes(layout.layer(info))) for info in layout.layer_infos()}


@pytest.mark.parametrize("cell", ["mirror_n124", "mirror_p2248", "pair_n_abba", "pair_p_cross", "cascode_n",
                                  "rstring_8k"])
def test_backends_draw_the_same(built, cell):
    laygo2 = flat_regions(built[cell, "laygo2"])
    klayout = flat_regions(built[cell, "klayout"])

    # not trivially empty
    for regions in (laygo2, klayout):
        for layer in DRAWN:
            assert not regions[layer].is_empty()

    for layer in set(laygo2) | set(klayout):
        difference = laygo2.get(layer, db.Region()) ^ klayout.get(layer, db.Region())
        assert difference.is_empty(), f"{cell} differs on {layer}"


@pytest.mark.parametrize("cell", ["mirror_n124", "mirror_p2248"])
@pytest.mark.parametrize("name", BACKENDS)
def test_report_names_backend(built, cell, name):
    report = built[cell, name].with_suffix(".report.txt").read_text()
    assert f"backend: {name} ({name} asked for)" in report


@pytest.fixture
def no_laygo2(monkeypatch):
    monkeypatch.setitem(sys.modules, "laygo2", None)
    monkeypatch.delitem(sys.modules, "zebrabias.backend.laygo2_backend", raising=False)


def test_fallback_without_laygo2(no_laygo2, tmp_path):
    canvas_class, reason = backend.select()
    assert canvas_class is KlayoutCanvas
    assert "laygo2 cannot be imported" in reason

    # the report carries the reason
    Mirror(units=[1, 2, 4]).layout(str(tmp_path / "m124.gds"))
    report = (tmp_path / "m124.report.txt").read_text()
    assert f"backend: klayout ({reason})" in report


def test_laygo2_asked_for_but_missing(no_laygo2):
    with pytest.raises(ZebrabiasError, match="laygo2 asked for"):
        backend.select("laygo2")


def test_unknown_backend(monkeypatch):
    with pytest.raises(ZebrabiasError, match="nokit"):
        backend.select("nokit")

    monkeypatch.setenv("ZEBRABIAS_BACKEND", "nokit")
    with pytest.raises(ZebrabiasError, match="nokit"):
        backend.select()


def test_environment_picks_backend(monkeypatch):
    monkeypatch.setenv("ZEBRABIAS_BACKEND", "klayout")
    assert backend.select() == (KlayoutCanvas, "klayout asked for")
