import os
import threading
import time
from types import SimpleNamespace

import klayout.db
import pytest
from test_cli import listing, read_only

from zebrabias import status
from zebrabias.blocks import BiasGen
from zebrabias.cli import main
from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import biasgen, ngspice, ota_check, run, spec

CASES = os.path.join(os.path.dirname(__file__), "cases", "specs")


@pytest.fixture
def no_sizing(monkeypatch):
    """Bad input must be refused before the bias generator's sizing writes its run folders."""
    def refused(*args, **kwargs):
        raise AssertionError("the bias generator sizing ran")
    monkeypatch.setattr(biasgen, "size", refused)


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
    (["block", "biasgen", "--trim-bits", "100000"], ["trim_bits 100000 is over 6", "0.3 um"]),
    (["block", "fcota", "--spec", os.path.join(CASES, "mdac1_celsius.yaml")],
     ["mdac1_celsius.yaml: noise_temperature_k must be 200 K or more, not 85", "200 to 450 K", "358.15 K"]),
    (["block", "fcota", "--spec", os.path.join(CASES, "mdac1_tiny_cf.yaml")],
     ["mdac1_tiny_cf.yaml: cf_pf must be 0.01 pF or more", "0.01 to 100 pF"]),
    (["block", "fcota", "--spec", os.path.join(CASES, "mdac1_huge_resolution.yaml")],
     ["mdac1_huge_resolution.yaml: resolution_bits must be 16 or less", "6 to 16"]),
    (["block", "fcota", "--bias-spec", os.path.join(CASES, "biasgen_legs_422.yaml")],
     ["leg mdac3 has 2 units", "S = 2", "eq. (4.5)"]),
    (["block", "fcota", "--spec", os.path.join(CASES, "mdac1_stage_bits_2p5.yaml")],
     ["S = 4", "eq. (4.5)"]),
    (["block", "biasgen", "--spec", os.path.join(CASES, "biasgen_legs_422.yaml")],
     ["leg mdac3 has 2 units", "S = 2", "eq. (4.5)"]),
    (["block", "biasgen", "--mdac-spec", os.path.join(CASES, "mdac1_stage_bits_2p5.yaml")],
     ["S = 4", "eq. (4.5)"]),
    (["block", "biasgen", "--spec", os.path.join(CASES, "biasgen_leg_1p6ma.yaml")],
     ["leg mdac1 carries 1600 uA", "limit of 1000 uA"]),
    (["block", "fcota", "--bias-spec", os.path.join(CASES, "biasgen_leg_1p6ma.yaml")],
     ["leg mdac1 carries 1600 uA", "limit of 1000 uA"]),
    (["block", "fcota", "--spec", os.path.join(CASES, "mdac1_alias_bomb.yaml")], ["cs_pf must be a number"]),
    (["block", "biasgen", "--spec", os.path.join(CASES, "biasgen_leg_99ma.yaml")],
     ["biasgen_leg_99ma.yaml: unit_current_ua must be 100 uA or less, not 24750", "0.1 to 100 uA"]),
    (["block", "fcota", "--spec", CASES], [f"spec file {CASES} is a folder, not a YAML mapping of the mdac spec keys"]),
    (["block", "biasgen", "--mdac-spec", CASES], [f"spec file {CASES} is a folder", "mdac spec keys"]),
    (["block", "biasgen", "--spec", os.path.join(CASES, "..", "centroid_worst_first.txt")],
     ["centroid_worst_first.txt: garbled YAML"]),
    (["block", "fcota", "--spec", os.path.join(CASES, "mdac1_exponent_tiny_cf.yaml")],
     ["cf_pf must be 0.01 pF or more, not 1e-200", "0.01 to 100 pF"]),
    (["block", "biasgen", "--pd-mode", "Cyclic"], ["Cyclic", "per_leg", "cyclic"]),
    (["block", "fcota", "--jobs", "0"], ["argument --jobs: '0' is not a whole number of 1 or more"]),
    (["block", "fcota", "--jobs", "-1"], ["argument --jobs: '-1' is not a whole number of 1 or more"]),
    (["block", "fcota", "--jobs", "x"], ["argument --jobs: 'x' is not a whole number of 1 or more"]),
    (["block", "biasgen", "--jobs", "0"], ["argument --jobs: '0' is not a whole number of 1 or more"]),
    (["block", "biasgen", "--jobs", "-1"], ["argument --jobs: '-1' is not a whole number of 1 or more"]),
    (["block", "biasgen", "--jobs", "x"], ["argument --jobs: 'x' is not a whole number of 1 or more"]),
    (["block", "biasgen", "--jobs", "1.5"], ["argument --jobs: '1.5' is not a whole number of 1 or more"]),
    (["block", "biasgen", "--jobs", ""], ["argument --jobs: '' is not a whole number of 1 or more"]),
])
def test_bad_block_input_writes_nothing(tmp_path, capsys, no_sizing, argv, words):
    extra = ["--out", str(tmp_path / "out")] if argv[1] == "biasgen" else []
    code = main(argv + ["--work", str(tmp_path / "work")] + extra)
    error = capsys.readouterr().err
    assert code == 2
    assert error.startswith("zebrabias: error: ")
    for word in words:
        assert word in error
    assert listing(tmp_path) == []


# Output folders that cannot be written, found before the sizing

@pytest.mark.parametrize("argv, words", [
    (["block", "biasgen", "--out", "{tmp}/file"], "output folder '{tmp}/file' is a file"),
    (["block", "biasgen", "--out", "{tmp}/file/out"], "'{tmp}/file' is a file, not a folder"),
    (["block", "biasgen", "--out", "{tmp}/ro"], "the folder '{tmp}/ro' is not writable"),
    (["block", "biasgen", "--out", "{tmp}/ro/out"], "the folder '{tmp}/ro' is not writable"),
    (["block", "biasgen", "--out", "{tmp}/taken"], "'{tmp}/taken/biasgen.spice' is a folder"),
    (["block", "biasgen", "--work", "{tmp}/file"], "'{tmp}/file' is a file, not a folder"),
    (["block", "biasgen", "--work", "{tmp}/ro"], "the folder '{tmp}/ro' is not writable"),
    (["block", "fcota", "--work", "{tmp}/file"], "'{tmp}/file' is a file, not a folder"),
    (["block", "fcota", "--work", "{tmp}/ro"], "the folder '{tmp}/ro' is not writable"),
])
def test_bad_output_folder_refused_before_sizing(tmp_path, capsys, monkeypatch, no_sizing, argv, words):
    (tmp_path / "file").write_text("")
    (tmp_path / "taken" / "biasgen.spice").mkdir(parents=True)
    read_only(tmp_path / "ro", monkeypatch)
    argv = [part.format(tmp=tmp_path) for part in argv]
    if "--work" not in argv:
        argv += ["--work", str(tmp_path / "work")]
    if argv[1] == "biasgen" and "--out" not in argv:
        argv += ["--out", str(tmp_path / "out")]
    before = listing(tmp_path)
    assert main(argv) == 2
    error = capsys.readouterr().err
    assert error.startswith("zebrabias: error: ")
    assert words.format(tmp=tmp_path) in error
    assert listing(tmp_path) == before


def test_block_api_refuses_before_sizing(tmp_path, no_sizing):
    (tmp_path / "file").write_text("")
    before = listing(tmp_path)
    with pytest.raises(ZebrabiasError, match="is a file"):
        run.biasgen_block("biasgen", "mdac1,mdac2,mdac3", "per_leg", 3, out=str(tmp_path / "file"),
                          work=str(tmp_path / "work"))
    with pytest.raises(ZebrabiasError, match="is a file, not a folder"):
        run.fcota_report("mdac1", "biasgen", "mos_tt", work=str(tmp_path / "file"))
    with pytest.raises(ZebrabiasError, match="made from another spec than biasgen"):
        run.fcota_report("mdac1", "biasgen", "mos_tt", work=str(tmp_path / "work"), bias=object())
    with pytest.raises(ZebrabiasError, match="eq. \\(4.5\\)"):
        run.fcota_report("mdac1", os.path.join(CASES, "biasgen_legs_422.yaml"), "mos_tt",
                         work=str(tmp_path / "work"))
    assert listing(tmp_path) == before


# Leg checks of the block

@pytest.mark.parametrize("case, mdac, words", [
    ("biasgen_legs_422.yaml", None, "leg mdac3 has 2 units, but scaling by S = 2 from mdac1's 4 units gives 1"),
    ("biasgen.yaml", "mdac1_stage_bits_2p5.yaml", "4 units scaled down by 4 give 0.25 units at stage 3"),
    ("biasgen_leg_1p6ma.yaml", None, "leg mdac1 carries 1600 uA (16 units of 100 uA), over the limit of 1000 uA"),
])
def test_biasgen_block_refuses_bad_legs(case, mdac, words):
    values = spec.load(os.path.join(CASES, case) if case != "biasgen.yaml" else "biasgen", kind="biasgen")
    mdac_values = spec.load(os.path.join(CASES, mdac), kind="mdac") if mdac else None
    with pytest.raises(ZebrabiasError) as error:
        BiasGen(spec=values, mdac=mdac_values)
    assert words in str(error.value)


def test_leg_current_limit_ends():
    at_limit = dict(spec.load("biasgen"), legs={"mdac1": 16, "mdac2": 8, "mdac3": 4}, unit_current_ua=62.5)
    assert biasgen.check_leg_sizes(at_limit) is at_limit
    with pytest.raises(ZebrabiasError, match="1000.16 uA"):
        biasgen.check_leg_sizes(dict(at_limit, unit_current_ua=62.51))


def test_fcota_report_at_one_section(tmp_path, capsys, monkeypatch):
    sized = []
    real = biasgen.size

    def counted(*args, **kwargs):
        sized.append(args)
        return real(*args, **kwargs)

    monkeypatch.setattr(biasgen, "size", counted)
    assert main(["block", "fcota", "--corners", "mos_tt", "--work", str(tmp_path / "work")]) == 0
    assert len(sized) == 1
    out = capsys.readouterr().out
    assert "| gain bound, eq. (3.29) | 1024 V/V, 60.2 dB |" in out
    assert "| tt |" in out and "| ss_hot |" not in out
    assert "not run" not in out.split("Differential gain")[1].split("Saturation")[0]
    assert "; at least 0.2 V for M3 to M10 and 0.1 V for the tail\n" in out
    assert out.endswith("every target met\nall targets met\n")


def test_biasgen_block(tmp_path, capsys):
    code = main(["block", "biasgen", "--legs", "mdac1,mdac2,mdac3", "--pd-mode", "cyclic",
                 "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out")])
    out = capsys.readouterr().out
    unmet = [line for line in out.splitlines() if line.startswith("UNMET ")]
    assert code == (3 if unmet else 0)
    assert out.splitlines()[-1] == status.count_line(len(unmet))
    assert "cyclic" in out and "chosen" in out
    assert sorted(os.listdir(tmp_path / "out")) == ["biasgen.report.txt", "biasgen.spice"]
    assert ".subckt biasgen VDD VSS ibias_mdac1" in (tmp_path / "out" / "biasgen.spice").read_text()


# Exit status and the closing count, on stand-in reports

@pytest.mark.parametrize("unmet, code, last", [
    ([], 0, "all targets met"),
    (["master margin at tt: 91 mV against 100 mV"], 3, "1 target unmet"),
    (["master margin at tt: 91 mV against 100 mV", "master margin at ss_cold: 74 mV against 100 mV"], 3,
     "2 targets unmet"),
])
@pytest.mark.parametrize("command, function", [("fcota", "fcota_report"), ("biasgen", "biasgen_block")])
def test_unmet_targets_give_their_own_status(tmp_path, capsys, monkeypatch, command, function, unmet, code, last):
    text = "stand-in report\n" + "".join(f"UNMET {item}\n" for item in unmet)
    monkeypatch.setattr(run, function, lambda *args, **kwargs: run.Report(text, unmet))
    assert main(["block", command, "--work", str(tmp_path / "work")]) == code
    assert capsys.readouterr().out == text + last + "\n"


def test_count_line():
    assert [status.count_line(count) for count in (0, 1, 2, 11)] == [
        "all targets met", "1 target unmet", "2 targets unmet", "11 targets unmet"]
    assert [status.of(count) for count in (0, 1, 2)] == [0, 3, 3]


# ngspice runs at once

class StandIn:
    """ngspice.run that counts the runs inside it at once. Every core deck fails,
    so the sizing stops after one try at each candidate."""

    def __init__(self, hold=0.03):
        self.hold = hold
        self.inside = 0
        self.most = 0
        self.starts = 0
        self.lock = threading.Lock()

    def __call__(self, folder, deck, name="deck.cir", extra_init=(), files=None):
        with self.lock:
            self.inside += 1
            self.starts += 1
            self.most = max(self.most, self.inside)
        try:
            time.sleep(self.hold)
            if name == "probes.cir":
                return "pair_gds_id = 0.01\nleg_gds_id_low = 0.01\nleg_gds_id_high = 0.01\n"
            raise ZebrabiasError("stand-in ngspice")
        finally:
            with self.lock:
                self.inside -= 1


@pytest.mark.parametrize("command", ["fcota", "biasgen"])
@pytest.mark.parametrize("jobs, most", [(1, 1), (3, 3)])
def test_jobs_bound_the_runs_at_once(tmp_path, capsys, monkeypatch, command, jobs, most):
    stand_in = StandIn()
    monkeypatch.setattr(ngspice, "run", stand_in)
    extra = ["--out", str(tmp_path / "out")] if command == "biasgen" else []
    code = main(["block", command, "--jobs", str(jobs), "--work", str(tmp_path / "work")] + extra)
    assert code == 2
    assert "no half unit candidate gave a working core" in capsys.readouterr().err
    candidates = len(biasgen.HALF_UNIT_WIDTHS) * len(biasgen.HALF_UNIT_LENGTHS)
    assert stand_in.starts == 1 + candidates
    assert stand_in.most == most


def corner(name):
    return SimpleNamespace(name=name, process=name[:2], temp=27, vdd=3.0)


@pytest.mark.parametrize("jobs, most", [(1, 1), (2, 2), (8, 5)])
def test_check_decks_at_once(tmp_path, monkeypatch, jobs, most):
    names = ("tt", "ss_hot", "ss_cold", "ff_hot")
    design = SimpleNamespace(corners={name: corner(name) for name in names},
                             bias=SimpleNamespace(corner_ratio={name: 1.0 for name in names}))
    stand_in = StandIn(hold=0.05)

    def check(point, process, temp, vdd, scale, folder):
        stand_in(folder, "", name="probes.cir")
        return process, vdd, os.path.basename(folder)

    monkeypatch.setattr(ota_check, "from_design", lambda design: "point")
    monkeypatch.setattr(ota_check, "run", check)
    found = run.run_checks(design, names, str(tmp_path), jobs)
    assert list(found) == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_hot_3v3"]
    assert found["ff_hot_3v3"] == ("ff", 3.3, "ff_hot_3v3") and found["ss_cold"] == ("ss", 3.0, "ss_cold")
    assert stand_in.starts == 5 and stand_in.most == most


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True, "2"])
def test_jobs_refused_by_the_api(tmp_path, no_sizing, jobs):
    with pytest.raises(ZebrabiasError, match="jobs must be a whole number of 1 or more"):
        run.biasgen_block("biasgen", "mdac1,mdac2,mdac3", "per_leg", 3, out=str(tmp_path / "out"),
                          work=str(tmp_path / "work"), jobs=jobs)
    with pytest.raises(ZebrabiasError, match="jobs must be a whole number of 1 or more"):
        run.fcota_report("mdac1", "biasgen", "mos_tt", work=str(tmp_path / "work"), jobs=jobs)
    assert listing(tmp_path) == []


def test_gds_as_spec_refused(tmp_path, capsys, no_sizing):
    layout = klayout.db.Layout()
    layout.create_cell("TOP")
    layout.write(str(tmp_path / "m124.gds"))
    before = listing(tmp_path)
    assert main(["block", "biasgen", "--spec", str(tmp_path / "m124.gds"), "--work", str(tmp_path / "work"),
                 "--out", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().err == (f"zebrabias: error: spec file {tmp_path / 'm124.gds'} is a GDS layout, not a "
                                       "YAML mapping of the biasgen spec keys (as in specs/biasgen.yaml)\n")
    assert listing(tmp_path) == before


def test_biasgen_block_draws_its_layout(tmp_path, capsys, monkeypatch):
    # the sizing is the slow part and is tested above; here it is one that has nothing unmet
    class Sized:
        unmet = []

        def report(self):
            return "sized\n"

    monkeypatch.setattr(biasgen, "size", lambda *args, **kwargs: Sized())
    code = main(["block", "biasgen", "--legs", "mdac1,mdac2,mdac3", "--pd-mode", "cyclic", "--gds",
                 "--backend", "klayout", "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out")])
    out = capsys.readouterr().out
    assert code == 0
    assert sorted(os.listdir(tmp_path / "out")) == ["biasgen.gds", "biasgen.layout.txt", "biasgen.report.txt",
                                                    "biasgen.spice"]
    assert "backend: klayout" in (tmp_path / "out" / "biasgen.layout.txt").read_text()
    assert "sized" in (tmp_path / "out" / "biasgen.report.txt").read_text()
    assert "biasgen.gds" in out


def test_biasgen_block_unknown_backend_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(biasgen, "size", lambda *args, **kwargs: pytest.fail("sized before the backend was checked"))
    assert main(["block", "biasgen", "--gds", "--backend", "nokit", "--out", str(tmp_path / "out")]) == status.BAD_INPUT
    assert "invalid choice: 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
