import os

import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import report, sweep

NAMES = ["@n.xl0.nsg13_hv_nmos[ids]", "@n.xl0.nsg13_hv_nmos[gm]"]


def wrdata(path, rows=sweep.SWEEP_POINTS, header=None, step=sweep.SWEEP_STEP, bad_line=None):
    lines = [" ".join(header or ["v-sweep"] + NAMES)]
    for k in range(rows):
        line = f"{k * step:.8e} {1e-6 * (k + 1):.8e} {1e-5:.8e}"
        lines.append("1.0 oops 2.0" if k == bad_line else line)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_wrdata_read(tmp_path):
    vgs, columns = sweep.read_wrdata(wrdata(tmp_path / "main_27"), NAMES)
    assert vgs[100] == pytest.approx(1.0)
    assert columns[NAMES[0]][0] == pytest.approx(1e-6)


@pytest.mark.parametrize("make, words", [
    (lambda p: str(p / "absent"), "wrote no"),
    (lambda p: (p / "empty").write_text("") or str(p / "empty"), "empty"),
    (lambda p: wrdata(p / "f", header=["v-sweep"] + NAMES[::-1]), "unexpected columns"),
    (lambda p: wrdata(p / "f", rows=sweep.SWEEP_POINTS - 1), "330 sweep points"),
    (lambda p: wrdata(p / "f", rows=sweep.SWEEP_POINTS + 1), "332 sweep points"),
    (lambda p: wrdata(p / "f", step=0.011), "sweep point 1"),
    (lambda p: wrdata(p / "f", bad_line=5), "line 7"),
])
def test_wrdata_refused(tmp_path, make, words):
    with pytest.raises(ZebrabiasError, match=words):
        sweep.read_wrdata(make(tmp_path), NAMES)


def test_table_points_lie_on_the_sweep():
    for vgs in sweep.VGS:
        assert abs(vgs / sweep.SWEEP_STEP - round(vgs / sweep.SWEEP_STEP)) < 1e-9
        assert 0 < vgs <= (sweep.SWEEP_POINTS - 1) * sweep.SWEEP_STEP + 1e-9
    assert sweep.VGS == tuple(sorted(set(sweep.VGS)))


def test_unknown_deck_names(tmp_path):
    with pytest.raises(ZebrabiasError, match="unknown device"):
        sweep.run_deck("nokit_nmos", "tt", str(tmp_path / "run"))
    with pytest.raises(ZebrabiasError, match="unknown process"):
        sweep.run_deck("sg13_hv_nmos", "nokit", str(tmp_path / "run"))


def test_ngspice_error_fails_the_run(tmp_path, monkeypatch):
    # a deck whose corner does not exist: ngspice reports an error and may still exit 0
    monkeypatch.setattr(sweep, "PROCESSES", sweep.PROCESSES + ("nokit",))
    with pytest.raises(ZebrabiasError, match="ngspice"):
        sweep.run_deck("sg13_hv_nmos", "nokit", str(tmp_path / "run"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ZebrabiasError, match="ngspice cannot be run"):
        sweep.ngspice_version()
    with pytest.raises(ZebrabiasError, match="ngspice cannot be run"):
        sweep.run_deck("sg13_hv_nmos", "tt", str(tmp_path / "run"))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ZebrabiasError, match="no folder"):
        sweep.spiceinit("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ZebrabiasError, match="PDK_ROOT"):
        sweep.spiceinit("tt")


def test_report_prints_the_mdac1_bounds(capsys):
    assert report.main() == 0
    out = capsys.readouterr().out
    assert "| gain bound, eq. (3.29) | 1024 V/V, 60.2 dB |" in out
    assert "| largest tau, eq. (3.30) | 2.885 ns |" in out
    assert "| kT/C bound, eq. (3.30) | 3.26 fF |" in out
    assert out.count("| NMOS cascodes M7, M8 |") == 12
