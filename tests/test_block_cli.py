import os

import pytest
from test_cli import listing

from zebrabias.cli import main

CASES = os.path.join(os.path.dirname(__file__), "cases", "specs")


@pytest.mark.parametrize("argv, words", [
    (["block", "fcota", "--corners", "mos_tt,mos_nokit"], ["mos_nokit", "mos_tt", "mos_ss", "mos_ff"]),
    (["block", "fcota", "--corners", "mos_tt,mos_tt"], ["mos_tt is given twice"]),
    (["block", "fcota", "--corners", ""], ["kit sections"]),
    (["block", "fcota", "--corners", "mos_sf"], ["no sign-off corner runs mos_sf"]),
    (["block", "fcota", "--spec", "nokit/mdac1.yaml"], ["does not exist"]),
    (["block", "fcota", "--spec", os.path.join(CASES, "mdac1_garbled.yaml")], ["garbled"]),
    (["block", "fcota", "--spec", os.path.join(CASES, "mdac1_missing_key.yaml")], ["missing key"]),
    (["block", "fcota", "--bias-spec", os.path.join(CASES, "biasgen_unknown_leg.yaml")], ["unknown key"]),
    (["block", "biasgen", "--legs", "mdac1,mdac9"], ["mdac9"]),
    (["block", "biasgen", "--legs", "mdac1,mdac1"], ["mdac1"]),
    (["block", "biasgen", "--legs", ""], ["leg"]),
    (["block", "biasgen", "--pd-mode", "sleepy"], ["sleepy", "per_leg", "cyclic"]),
    (["block", "biasgen", "--spec", os.path.join(CASES, "biasgen_missing_leg.yaml")], ["missing key legs.mdac2"]),
    (["block", "biasgen", "--trim-bits", "0"], ["trim_bits", "1 or more"]),
    (["block", "biasgen", "--trim-bits", "7"], ["0.3 um"]),
    (["block", "biasgen", "--legs", "mdac1,,mdac2"], ["leg"]),
])
def test_bad_block_input_writes_nothing(tmp_path, capsys, argv, words):
    extra = ["--out", str(tmp_path / "out")] if argv[1] == "biasgen" else []
    code = main(argv + ["--work", str(tmp_path / "work")] + extra)
    error = capsys.readouterr().err
    assert code == 2
    assert error.startswith("zebrabias: error: ")
    for word in words:
        assert word in error
    assert listing(tmp_path) == []


def test_fcota_report_at_one_section(tmp_path, capsys):
    assert main(["block", "fcota", "--corners", "mos_tt", "--work", str(tmp_path / "work")]) == 0
    out = capsys.readouterr().out
    assert "| gain bound, eq. (3.29) | 1024 V/V, 60.2 dB |" in out
    assert "| tt |" in out and "| ss_hot |" not in out
    assert "not run" not in out.split("Differential gain")[1].split("Saturation")[0]


def test_biasgen_block(tmp_path, capsys):
    assert main(["block", "biasgen", "--legs", "mdac1,mdac2,mdac3", "--pd-mode", "cyclic",
                 "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out")]) == 0
    out = capsys.readouterr().out
    assert "cyclic" in out and "chosen" in out
    assert sorted(os.listdir(tmp_path / "out")) == ["biasgen.report.txt", "biasgen.spice"]
    assert ".subckt biasgen VDD VSS ibias_mdac1" in (tmp_path / "out" / "biasgen.spice").read_text()
