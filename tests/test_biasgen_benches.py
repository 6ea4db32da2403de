import concurrent.futures
import os
import re
import statistics
import tomllib

import benchrun
import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import biasgen, gmid, limits, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "zebrabias.toml")


standin = benchrun.standin
committed = benchrun.committed


def own_row(name, bound):
    with open(CONFIG, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    return float(rows[name][bound])


# Deck as signoff writes it

@pytest.mark.parametrize("corner, mos, res, temp, vdd", [
    ("tt", "mos_tt", "res_typ", "27", "3.3"),
    ("ss_hot", "mos_ss", "res_wcs", "125", "3"),
    ("ss_cold", "mos_ss", "res_wcs", "-40", "3"),
    ("ff_hot", "mos_ff", "res_bcs", "125", "3.6"),
])
def test_corner_lines_follow_title(corner, mos, res, temp, vdd):
    deck = benchrun.deck("mismatch", corner, trim=7).splitlines()
    assert deck[0].startswith("* biasgen mismatch")
    assert deck[1:6] == [f".lib cornerMOShv.lib {mos}", f".lib cornerRES.lib {res}", f".temp {temp}",
                         f".param vdd={vdd} trim=7", ".include cells.spice"]
    assert deck[6].startswith("* Prints the leg ratio errors")


def test_mismatch_sections_asked_for_samples():
    deck = benchrun.deck("mismatch", "tt", mismatch=True).splitlines()
    assert deck[1:3] == [".lib cornerMOShv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch"]


def test_unknown_corner_refused():
    with pytest.raises(ZebrabiasError, match="unknown corner nokit_hot"):
        benchrun.deck("mismatch", "nokit_hot")


def test_missing_bench_refused():
    with pytest.raises(ZebrabiasError, match="cannot read bench"):
        benchrun.deck("nokit_bench")


def test_deck_with_own_models_refused(tmp_path, monkeypatch):
    (tmp_path / "own.sp").write_text("* own models\n.lib cornerMOShv.lib mos_tt\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(benchrun, "BENCHES", str(tmp_path))
    with pytest.raises(ZebrabiasError, match="signoff would drop: .lib cornerMOShv.lib mos_tt"):
        benchrun.deck("own")


def test_deck_without_print_refused():
    with pytest.raises(ZebrabiasError, match="prints no figure"):
        benchrun.figures("* title\n.control\nop\n.endc\n.end\n")


def test_one_sample_refused(tmp_path):
    with pytest.raises(ZebrabiasError, match="at least 2"):
        benchrun.samples(tmp_path / "run", "mismatch", standin("mismatch_nominal"), 1)
    assert not (tmp_path / "run").exists()


# Mismatch bench on stand-ins

@pytest.mark.parametrize("name, currents, ratios", [
    ("mismatch_nominal", (40, 20, 10), (0, 0, 0)),
    ("mismatch_mdac2_high", (40, 20.2, 10), (100 * (20.2 / 40 / 0.5 - 1), 0, 100 * (10 / 20.2 / 0.5 - 1))),
    ("mismatch_mdac2_low", (40, 19.8, 10), (100 * (19.8 / 40 / 0.5 - 1), 0, 100 * (10 / 19.8 / 0.5 - 1))),
    ("mismatch_swapped_1_3", (10, 20, 40), (300, 1500, 300)),
])
def test_mismatch_bench_reads_leg_ratios(tmp_path, name, currents, ratios):
    found = benchrun.run(tmp_path, "mismatch", standin(name))
    for leg, current in zip(("imdac1_ua", "imdac2_ua", "imdac3_ua"), currents):
        assert found[leg] == pytest.approx(current, rel=1e-6), leg
    for ratio, value in zip(("ratio_2_1_pct", "ratio_3_1_pct", "ratio_3_2_pct"), ratios):
        assert found[ratio] == pytest.approx(value, abs=1e-4), ratio


@pytest.mark.parametrize("name", ["explain_mismatch", "explain_line"])
def test_missing_probe_devices_fail(tmp_path, name):
    with pytest.raises(ZebrabiasError, match="xc2"):
        benchrun.run(tmp_path, name, standin("mismatch_no_probes"))


# the extracted netlist renumbers the devices, so the signed-off decks must run without them
@pytest.mark.parametrize("name, figure, value", [
    ("mismatch", "imdac1_ua", 40),
    ("line", "iref_move_pct", 0),
])
def test_signed_off_decks_run_without_probe_devices(tmp_path, name, figure, value):
    found = benchrun.run(tmp_path, name, standin("mismatch_no_probes"))
    assert found[figure] == pytest.approx(value, abs=1e-4)


def test_corner_temperature_reaches_ngspice(tmp_path):
    benchrun.run(tmp_path, "mismatch", standin("mismatch_nominal"), corner="ss_cold")
    with open(tmp_path / "ngspice.log") as handle:
        assert "Doing analysis at TEMP = -40.000000" in handle.read()


def test_samples_print_once_each(tmp_path):
    found = benchrun.samples(tmp_path, "mismatch", standin("mismatch_nominal"), 3)
    assert found["imdac1_ua"] == pytest.approx([40, 40, 40], rel=1e-6)
    assert found["ratio_3_2_pct"] == pytest.approx([0, 0, 0], abs=1e-4)


# Trim bench on stand-ins

@pytest.mark.parametrize("name, error, within", [
    ("trim_exact", 0.0, True),
    ("trim_code3_high_4p9pct", 4.9, True),
    ("trim_code3_high_6pct", 6.0, False),
    ("trim_code5_low_6pct", 6.0, False),
])
def test_trim_bench_reads_worst_code(tmp_path, name, error, within):
    found = benchrun.run(tmp_path, "trim", standin(name))
    assert found["trim_error_pct"] == pytest.approx(error, abs=1e-4)
    assert (found["trim_error_pct"] <= own_row("trim_error", "max")) == within
    assert found["i_code0_ua"] == pytest.approx(5.0, rel=1e-6)
    assert found["i_top_ua"] == pytest.approx(40.0, rel=1e-6)


# Line bench on stand-ins

@pytest.mark.parametrize("name, move, within", [
    # 40 uA x (1 + 0.01 (VDD - 3.3) / 0.3): 40.4 uA at 3.6 V, 39.6 uA at 3.0 V
    ("line_rising", (40 * 1.01 - 40 * 0.99) / 40 * 100, True),
    # the high end now comes from the second sweep, down to 3.0 V: 40.408 uA there, 39.592 uA at 3.6 V
    ("line_falling", (40 * 1.0102 - 40 * 0.9898) / 40 * 100, False),
])
def test_line_bench_reads_supply_move(tmp_path, name, move, within):
    found = benchrun.run(tmp_path, "line", standin(name))
    assert found["iref_move_pct"] == pytest.approx(move, abs=1e-4)
    assert (found["iref_move_pct"] <= limits.row("line_reg", "max")) == within



@pytest.mark.parametrize("factor, stops", [(1.0011, True), (1.0009, False), (0.9989, True), (0.9991, False)])
def test_line_bench_stops_when_the_nominal_points_disagree(tmp_path, factor, stops):
    # the first sweep's point at 3.3 V, scaled in the deck, against the second sweep's
    text = benchrun.deck("line", "tt", 7)
    old = "let i_nominal = $nominal\n"
    assert text.count(old) == 1
    text = text.replace(old, f"let i_nominal = $nominal * {factor}\n")
    if stops:
        with pytest.raises(ZebrabiasError, match="nominal_points_disagree"):
            ngspice.run(str(tmp_path), text, name="line.sp", files={"cells.spice": standin("line_rising")})
        assert "the two operating points at 3.3 V disagree" in (tmp_path / "ngspice.log").read_text()
    else:
        output = ngspice.run(str(tmp_path), text, name="line.sp", files={"cells.spice": standin("line_rising")})
        assert "iref_move_pct" in output

# Committed netlist

def instances(text, subckt, drain):
    """(W, L) in um of every instance of subckt whose first node is drain."""
    body = re.search(rf"(?ms)^\.subckt {subckt} .*?^\.ends", text)
    if not body:
        raise ZebrabiasError(f"the netlist has no subckt {subckt}")
    return [(float(w), float(l)) for w, l in
            re.findall(rf"(?m)^X\S+ {drain} .* w=([\d.]+)u l=([\d.]+)u", body.group(0))]


def string_resistance(folder, text, current):
    deck = f"""* rppd string of the core at tt
.lib cornerRES.lib res_typ
.temp 27
.include cells.spice
Iforce 0 top {current:.6g}
Xres top 0 0 biasgen_r
.control
op
let resistance_ohm = v(top) / {current:.6g}
print resistance_ohm
.endc
.end
"""
    output = ngspice.run(str(folder), deck, files={"cells.spice": text})
    return ngspice.values(output, ["resistance_ohm"], where=f"{folder}/ngspice.log")["resistance_ohm"]


def test_core_current_against_beta_multiplier_formula(tmp_path):
    text = committed()
    iref = benchrun.run(tmp_path / "bench", "explain_mismatch", text)["iref_ua"] * 1e-6
    m1 = instances(text, "biasgen_core", "d0")
    m2 = instances(text, "biasgen", "m2d")
    assert m1 and set(m1) == set(m2) == {m1[0]}
    width, length = m1[0]
    m1_ratio = len(m1) * width / length
    k = len(m2) / len(m1)
    resistance = string_resistance(tmp_path / "string", text, iref)

    # mu Cox from a strong-inversion point of the table, at M1's L and the tt corner:
    # Id = mu Cox / 2 (W / L) (Vgs - Vth)^2, so mu Cox = 2 Id / (W (Vgs - Vth)^2 / L)
    point = gmid.point("sg13_hv_nmos", "tt", 27, length, 1.0, 0.0, vgs_v=1.0)
    overdrive = point["vgs_v"] - point["vth_v"]
    mu_cox = 2 * point["id_ua_um"] * 1e-6 * length / overdrive ** 2

    # beta multiplier with M2 K times M1 and R in M2's source:
    # I = 2 / (mu Cox (W / L)1 R^2) (1 - 1 / sqrt(K))^2
    hand = 2 / (mu_cox * m1_ratio * resistance ** 2) * (1 - 1 / k ** 0.5) ** 2
    assert hand == pytest.approx(iref, rel=0.25), (
        f"hand {hand * 1e6:.2f} uA against simulated {iref * 1e6:.2f} uA "
        f"(mu Cox {mu_cox * 1e6:.1f} uA/V2, W/L {m1_ratio:g}, K {k:g}, R {resistance:.0f} Ohm)")


# The sizing's spread needs a sizing run of about 4 s, so it runs beside the three
# Monte Carlo decks. Each deck is one ngspice thread with its own seed and folder.
MC_SEEDS = (1, 2, 3)
MC_SAMPLES = 10
SPREAD_FACTOR = 1.5


def test_mdac1_spread_against_sizing(tmp_path):
    text = committed()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(MC_SEEDS) + 1) as pool:
        sizing = pool.submit(biasgen.size, "biasgen", work=str(tmp_path / "sizing"), candidates=[biasgen.DESIGN])
        runs = [pool.submit(benchrun.samples, tmp_path / f"mc_seed{seed}", "mismatch", text, MC_SAMPLES, seed)
                for seed in MC_SEEDS]
        currents = [value for run in runs for value in run.result()["imdac1_ua"]]
        expected = sizing.result().mdac1_sigma[7]

    assert len(currents) == len(MC_SEEDS) * MC_SAMPLES
    simulated = statistics.stdev(currents) / statistics.mean(currents)
    assert expected / SPREAD_FACTOR <= simulated <= expected * SPREAD_FACTOR, (
        f"Monte Carlo {simulated * 100:.3f} % of {len(currents)} samples against the sizing's {expected * 100:.3f} %")
