import pytest

from casegds import write_case
from zebrabias import cells
from zebrabias.checks.__main__ import main


GOOD = "ring_gap_199"
BAD = "ring_gap_201"


@pytest.fixture
def folder(tmp_path):
    for name in (GOOD, BAD):
        assert write_case(f"{name}.txt", tmp_path / f"{name}.gds") == name
    return tmp_path


def case_cells(monkeypatch, names, inside=()):
    monkeypatch.setattr(cells, "checked", lambda: [(name, ["ring"]) for name in names])
    # a block's subcells are read from the block's GDS; here each case file stands for a block
    monkeypatch.setattr(cells, "block_checked", lambda: [(name, name, ["ring"]) for name in inside])


@pytest.mark.parametrize("order", [[GOOD, BAD], [BAD, GOOD]])
def test_one_failure_fails_the_lot(monkeypatch, capsys, folder, order):
    case_cells(monkeypatch, order)
    assert main(["all", "--gds", str(folder)]) == 1
    out = capsys.readouterr().out
    assert f"{BAD}: ring: FAIL" in out and f"{GOOD}: ring: PASS" in out


@pytest.mark.parametrize("order", [[GOOD, "missing", BAD], [BAD, "missing", GOOD]])
def test_missing_gds_outranks_a_failure(monkeypatch, capsys, folder, order):
    case_cells(monkeypatch, order)
    assert main(["all", "--gds", str(folder)]) == 2
    assert "missing: ring: ERROR" in capsys.readouterr().out


def test_all_pass(monkeypatch, folder):
    case_cells(monkeypatch, [GOOD])
    assert main(["all", "--gds", str(folder)]) == 0


@pytest.mark.parametrize("order", [[GOOD, BAD], [BAD, GOOD]])
def test_a_failing_block_subcell_fails_the_lot(monkeypatch, capsys, folder, order):
    case_cells(monkeypatch, [GOOD], inside=order)
    assert main(["all", "--gds", str(folder)]) == 1
    out = capsys.readouterr().out
    assert f"{BAD}/{BAD}: ring: FAIL" in out and f"{GOOD}/{GOOD}: ring: PASS" in out


def test_missing_block_gds_is_an_error(monkeypatch, capsys, folder):
    case_cells(monkeypatch, [GOOD], inside=["missing"])
    assert main(["all", "--gds", str(folder)]) == 2
    assert "missing/missing: ring: ERROR" in capsys.readouterr().out


def test_every_signed_off_cell_is_checked():
    checked = dict(cells.checked())
    assert sorted(checked) == sorted(cell.name for cell in cells.signed_off())
    assert all("ring" in names for names in checked.values())
    assert [name for name, names in checked.items() if "centroid" in names] == [
        cell.name for cell in cells.signed_off() if cell.name.startswith(("mirror_", "pair_", "corner_p"))]
