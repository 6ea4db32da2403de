import csv
import math
import os
import subprocess
from pathlib import Path

import pytest

from zebrabias import mc
from zebrabias.errors import ZebrabiasError

# a sample's run.log as signoff leaves it, with the figures filled in
LOG = """
Note: No compatibility mode selected!


Circuit: * run at tt, 3.3 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
imdac1_ua = {imdac1_ua}
imdac2_ua = 1.9933248682e+01
imdac3_ua = 9.9587060536e+00
ratio_2_1_pct = {ratio_2_1_pct}
ratio_3_1_pct = {ratio_3_1_pct}
ratio_3_2_pct = {ratio_3_2_pct}
iref_ua = 1.9880589136e+01
Note: Simulation executed from .control section
"""

# three samples at each code; 39, 40 and 42 uA at code 7
CURRENTS = {0: (4.9, 5.0, 5.1), 7: (39.0, 40.0, 42.0)}


def values(code, sample):
    return {"imdac1_ua": f"{CURRENTS[code][sample - 1]:.10e}", "ratio_2_1_pct": f"{0.1 * sample:.10e}",
            "ratio_3_1_pct": f"{-0.2 * sample:.10e}", "ratio_3_2_pct": f"{0.05 * code:.10e}"}


def write_sample(work, code, sample, text=None, corner="tt"):
    folder = work / "spec" / "mismatch" / f"{corner}_trim_{code}.0_sample_{sample}"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "run.log").write_text(text)
    return folder / "run.log"


def good_tree(work, samples=3):
    for code in mc.CODES:
        for sample in range(1, samples + 1):
            write_sample(work, code, sample, LOG.format(**values(code, sample)))


# Parse of a tree

def test_good_tree_read(tmp_path):
    good_tree(tmp_path)
    (tmp_path / "spec" / "mismatch" / "tt_trim_7.0").mkdir()
    tree = mc.read_tree(tmp_path)
    assert list(tree) == [("tt", 0), ("tt", 7)]
    assert list(tree[("tt", 7)]) == [1, 2, 3]
    assert tree[("tt", 7)][3] == {"imdac1_ua": 42.0, "ratio_2_1_pct": pytest.approx(0.3),
                                  "ratio_3_1_pct": pytest.approx(-0.6), "ratio_3_2_pct": pytest.approx(0.35)}
    mc.check_tree(tree, 3)


def test_samples_sorted_by_number_not_name(tmp_path):
    for sample in (10, 2, 1):
        write_sample(tmp_path, 7, sample, LOG.format(**values(7, 1)))
    assert list(mc.read_tree(tmp_path)[("tt", 7)]) == [1, 2, 10]


def test_missing_figure_fails(tmp_path):
    good_tree(tmp_path)
    path = tmp_path / "spec" / "mismatch" / "tt_trim_7.0_sample_2" / "run.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("ratio_3_1_pct")))
    with pytest.raises(ZebrabiasError, match=r"tt_trim_7.0_sample_2/run.log prints no ratio_3_1_pct"):
        mc.read_tree(tmp_path)


@pytest.mark.parametrize("garbled", ["3.99e+01x", "nan", "-nan", "inf", "", "3.99e+01 4.0e+01", "1.2.3"])
def test_garbled_value_fails(tmp_path, garbled):
    good_tree(tmp_path)
    write_sample(tmp_path, 0, 4, LOG.format(**(values(0, 1) | {"imdac1_ua": garbled})))
    with pytest.raises(ZebrabiasError, match=r"sample_4/run.log: imdac1_ua = .* is not a number"):
        mc.read_tree(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    write_sample(tmp_path, 7, 1, LOG.format(**values(7, 1)) + "ratio_2_1_pct = 1.0e+00\n")
    with pytest.raises(ZebrabiasError, match="prints ratio_2_1_pct twice"):
        mc.read_tree(tmp_path)


def test_sample_without_log_fails(tmp_path):
    good_tree(tmp_path)
    write_sample(tmp_path, 7, 4)
    with pytest.raises(ZebrabiasError, match=r"sample_4/run.log cannot be read"):
        mc.read_tree(tmp_path)


def test_empty_tree_fails(tmp_path):
    (tmp_path / "spec" / "mismatch").mkdir(parents=True)
    with pytest.raises(ZebrabiasError, match="no mismatch samples under"):
        mc.read_tree(tmp_path)


def test_missing_work_folder_fails(tmp_path):
    with pytest.raises(ZebrabiasError, match="no mismatch samples under"):
        mc.read_tree(tmp_path / "nokit")


def test_fractional_trim_code_fails(tmp_path):
    folder = tmp_path / "spec" / "mismatch" / "tt_trim_7.5_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(LOG.format(**values(7, 1)))
    with pytest.raises(ZebrabiasError, match="trim code 7.5 is not a whole number"):
        mc.read_tree(tmp_path)


def test_sample_missing_from_count_fails(tmp_path):
    good_tree(tmp_path)
    with pytest.raises(ZebrabiasError, match="tt trim 0: samples 1, 2, 3, expected 1 to 4"):
        mc.check_tree(mc.read_tree(tmp_path), 4)


def test_trim_code_missing_fails(tmp_path):
    for sample in (1, 2, 3):
        write_sample(tmp_path, 7, sample, LOG.format(**values(7, sample)))
    with pytest.raises(ZebrabiasError, match="no samples at trim code 0"):
        mc.check_tree(mc.read_tree(tmp_path), 3)


# Statistics

def test_spread_against_hand_calculation():
    # 39, 40, 42 uA: mean 121 / 3, deviations -4/3, -1/3, 5/3,
    # sample variance (16 + 1 + 25) / 9 / 2 = 7 / 3
    count, mean, three_sigma = mc.spread([39.0, 40.0, 42.0])
    assert count == 3
    assert mean == pytest.approx(121 / 3, rel=1e-12)
    assert three_sigma == pytest.approx(3 * math.sqrt(7 / 3), rel=1e-12)


def test_spread_of_one_sample_fails():
    with pytest.raises(ZebrabiasError, match="no spread"):
        mc.spread([40.0])


# signoff's verdict

MET = "row leg_ratio_2_1, met on the schematic: -1.26 % (at least -3, at most 3) at tt trim=0.0, 3sigma of 20 samples"
MISSED = "row mdac1_spread, missed on the schematic: 0.019 sigma/mean (at most 0.0135) at tt trim=0.0"
CLOSING = "Not a sign-off. Schematic of biasgen; runs in build/signoff/mc/spec"


def test_signoff_all_met_passes():
    assert mc.check_signoff(0, "\n".join([MET, CLOSING])) == []


def test_signoff_missed_row_is_a_result():
    assert mc.check_signoff(1, "\n".join([MET, MISSED, CLOSING])) == [MISSED]


@pytest.mark.parametrize("code, lines, words", [
    (1, ["mismatch tt trim=7.0 mismatch: 1 of 20 runs failed: ngspice: timestep too small", MISSED, CLOSING],
     "1 of 20 runs failed"),
    (1, ["row leg_ratio_2_1, not measured: 20 of 20 runs gave no value", CLOSING], "not measured"),
    (1, [MET, CLOSING], "no row was missed"),
    (2, ["SIGNOFF ERROR: there is no bench mismatch"], "status 2: SIGNOFF ERROR: there is no bench"),
    (-9, [], "status -9: no output"),
])
def test_signoff_failure_stops(code, lines, words):
    with pytest.raises(ZebrabiasError, match=words):
        mc.check_signoff(code, "\n".join(lines))


# The command, with signoff replaced by a writer of fake trees

def fake_signoff(monkeypatch, code=1, output=MISSED, tree=good_tree):
    calls = []

    def run(command, cwd, capture_output, text):
        calls.append(command)
        work = command[command.index("--out") + 1]
        tree(Path(work))
        return subprocess.CompletedProcess(command, code, output + "\n" + CLOSING + "\n", "")

    monkeypatch.setattr(mc.subprocess, "run", run)
    return calls


def pictures(folder):
    return sorted(name for name in os.listdir(folder) if name.endswith(".png")) if os.path.isdir(folder) else []


def test_command_writes_every_figure(tmp_path, monkeypatch, capsys):
    calls = fake_signoff(monkeypatch)
    out = tmp_path / "out"
    assert mc.main(["--samples", "3", "--out", str(out), "--work", str(tmp_path / "work"), "--jobs", "2"]) == 3
    assert calls == [["signoff", "sim", "signoff/zebrabias.toml", "mismatch", "--schematic", "--samples", "3",
                      "--at", "trim=0,7", "--out", str(tmp_path / "work"), "-j", "2"]]
    assert pictures(out) == sorted(f"{figure}_tt_trim{code}.png" for figure in mc.FIGURES for code in mc.CODES)

    with open(out / "samples.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 6
    assert [float(row["imdac1_ua"]) for row in rows if row["trim"] == "7"] == [39.0, 40.0, 42.0]

    printed = capsys.readouterr().out
    assert "note: signoff row mdac1_spread, missed" in printed
    assert f"imdac1_ua tt trim 7: 3 samples, mean 40.333 uA, 3 sigma {3 * math.sqrt(7 / 3):.4g} uA" in printed
    assert printed.endswith(" s\n1 target unmet\n")


MISSED_CODE_7 = MISSED.replace("trim=0.0", "trim=7.0")


@pytest.mark.parametrize("code, lines, status, last", [
    (0, [MET], 0, "all targets met"),
    (1, [MET, MISSED], 3, "1 target unmet"),
    (1, [MISSED, MISSED_CODE_7], 3, "2 targets unmet"),
])
def test_command_status_counts_missed_rows(tmp_path, monkeypatch, capsys, code, lines, status, last):
    fake_signoff(monkeypatch, code=code, output="\n".join(lines))
    assert mc.main(["--samples", "3", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")]) == status
    assert capsys.readouterr().out.splitlines()[-1] == last


def test_command_jobs_default_to_the_cores(tmp_path, monkeypatch):
    calls = fake_signoff(monkeypatch)
    mc.main(["--samples", "3", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")])
    assert calls[0][-2:] == ["-j", str(len(os.sched_getaffinity(0)))]


@pytest.mark.parametrize("jobs", ["0", "-1", "x"])
def test_command_bad_jobs_refused(tmp_path, monkeypatch, capsys, jobs):
    calls = fake_signoff(monkeypatch)
    with pytest.raises(SystemExit) as stop:
        mc.main(["--samples", "3", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work"), "--jobs", jobs])
    assert stop.value.code == 2
    assert f"argument --jobs: '{jobs}' is not a whole number of 1 or more" in capsys.readouterr().err
    assert calls == [] and not (tmp_path / "out").exists()


def test_command_outside_a_checkout_fails(tmp_path, monkeypatch):
    calls = fake_signoff(monkeypatch)
    monkeypatch.setattr(mc, "ROOT", str(tmp_path))
    with pytest.raises(ZebrabiasError, match="no signoff/zebrabias.toml in .*; mc runs from a checkout"):
        mc.run_signoff(3, str(tmp_path / "work"))
    assert calls == []


def test_command_garbled_log_writes_no_picture(tmp_path, monkeypatch, capsys):
    def garbled(work):
        good_tree(work)
        (work / "spec" / "mismatch" / "tt_trim_0.0_sample_2" / "run.log").write_text(
            LOG.format(**(values(0, 2) | {"ratio_3_2_pct": "-nan"})))

    fake_signoff(monkeypatch, tree=garbled)
    out = tmp_path / "out"
    out.mkdir()
    (out / "imdac1_ua_tt_trim7.png").write_bytes(b"earlier run")
    (out / "notes.png").write_bytes(b"not ours")
    assert mc.main(["--samples", "3", "--out", str(out), "--work", str(tmp_path / "work")]) == 1
    assert "mc: error: " in capsys.readouterr().err
    assert pictures(out) == ["notes.png"]


def test_command_signoff_failure_writes_no_picture(tmp_path, monkeypatch, capsys):
    fake_signoff(monkeypatch, code=2, output="SIGNOFF ERROR: there is no bench mismatch", tree=lambda work: None)
    out = tmp_path / "out"
    assert mc.main(["--samples", "3", "--out", str(out), "--work", str(tmp_path / "work")]) == 1
    assert "signoff sim failed with status 2" in capsys.readouterr().err
    assert pictures(out) == []


def test_command_empty_tree_writes_no_picture(tmp_path, monkeypatch, capsys):
    fake_signoff(monkeypatch, code=0, output=MET, tree=lambda work: None)
    out = tmp_path / "out"
    assert mc.main(["--samples", "3", "--out", str(out), "--work", str(tmp_path / "work")]) == 1
    assert "no mismatch samples under" in capsys.readouterr().err
    assert pictures(out) == []


def test_command_one_sample_refused(tmp_path, monkeypatch, capsys):
    calls = fake_signoff(monkeypatch)
    assert mc.main(["--samples", "1", "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")]) == 2
    assert "2 or more" in capsys.readouterr().err
    assert calls == []


def test_missing_signoff_fails(tmp_path, monkeypatch):
    def absent(*args, **kwargs):
        raise FileNotFoundError(2, "No such file or directory", "signoff")

    monkeypatch.setattr(mc.subprocess, "run", absent)
    with pytest.raises(ZebrabiasError, match="signoff cannot be run"):
        mc.run_signoff(3, str(tmp_path / "work"))
