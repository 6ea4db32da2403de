import importlib.util
import os

import benchrun
import pytest

from zebrabias.errors import ZebrabiasError

TOOL = os.path.join(benchrun.ROOT, "tools", "trim_sweep.py")
spec = importlib.util.spec_from_file_location("trim_sweep", TOOL)
trim_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_sweep)

STEPS = [(0, 7), (7, 0)]


@pytest.mark.parametrize("name, dips", [
    ("sweep_dip_7_12", [7, 12]),
    ("sweep_dip_12_7", [12, 7]),
])
def test_dips_against_hand(tmp_path, name, dips):
    found = trim_sweep.run_one(str(tmp_path / "run"), benchrun.standin(name), "tt", 0.1, STEPS)
    assert found == pytest.approx(dips, abs=0.05)


def test_table_names_the_worst(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim_sweep, "run_one", lambda folder, netlist, corner, ramp, steps: [3.0, 11.0])
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* stand-in\n")
    assert trim_sweep.main([str(tmp_path / "work"), "--netlist", str(netlist), "--edges", "1u",
                            "--steps", "0:7,7:0", "--corners", "tt"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "| tt | 1000 ns | 3.00 | 11.00 | 11.00 |"


@pytest.mark.parametrize("text", ["1", "0n", "101u", "1s", "", "-1u"])
def test_bad_ramp_refused(text):
    with pytest.raises(ZebrabiasError, match="ramp time"):
        trim_sweep.parse_time(text)


def test_ramp_at_the_top_accepted():
    assert trim_sweep.parse_time("100u") == 100
    assert trim_sweep.parse_time("10n") == pytest.approx(0.01)


@pytest.mark.parametrize("text", ["0:0", "0:8", "07", "0:7,", "a:b"])
def test_bad_step_refused(text):
    with pytest.raises(ZebrabiasError, match="step"):
        trim_sweep.parse_steps(text)


def test_steps_must_chain():
    with pytest.raises(ZebrabiasError, match="does not start where"):
        trim_sweep.deck("tt", 1.0, [(0, 7), (3, 4)])


def test_missing_netlist_fails(tmp_path, capsys):
    assert trim_sweep.main([str(tmp_path / "work"), "--netlist", str(tmp_path / "none.spice")]) == 2
    assert "trim_sweep: error" in capsys.readouterr().err


def test_run_that_prints_too_few_dips_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_sweep.ngspice, "run", lambda *args, **kwargs: "dip_pct = 1.0\n")
    with pytest.raises(ZebrabiasError, match="1 dips printed for 2 steps"):
        trim_sweep.run_one(str(tmp_path), "", "tt", 1.0, STEPS)


def test_default_steps_chain():
    trim_sweep.deck("tt", 1.0, trim_sweep.parse_steps(trim_sweep.STEPS))
