import math
import re

import benchrun
import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import limits, ngspice

standin = benchrun.standin

# the bench's output step after linearize
STEP_NS = 0.5

# The long form has 1 us windows and the skewed steps. The short form, which sign-off runs, has
# 0.5 us windows and its code steps only in a run at code 7; its stand-ins carry the long form's
# names with _short after them.
LONG = "modes_long"
SHORT = "modes"
SUFFIX = {LONG: "", SHORT: "_short"}
FORMS = pytest.mark.parametrize("bench", [LONG, SHORT], ids=["long", "short"])

# old and new code of each fast step
FAST_STEPS = {
    LONG: ([0, 7, 3, 4, 3, 4, 3, 4], [7, 0, 4, 3, 4, 3, 4, 3]),
    SHORT: ([0, 7, 3, 4], [7, 0, 4, 3]),
}


def run(folder, cells, text):
    return ngspice.run(str(folder), text, name="modes.sp", files={"cells.spice": cells})


def printed(folder, name, bench=LONG, deck=None, trim=7):
    """Every figure of the bench's print lines for the stand-in name of the bench's form."""
    text = deck or benchrun.deck(bench, "tt", trim)
    output = run(folder, standin(name + SUFFIX[bench]), text)
    return benchrun.every(output, benchrun.figures(text), f"{folder}/ngspice.log")


# Leg switching on stand-ins

@FORMS
@pytest.mark.parametrize("name, back_ns", [
    ("modes_back_40ns", 40),
    ("modes_back_60ns", 60),
])
def test_switch_against_hand_time(tmp_path, bench, name, back_ns):
    found = printed(tmp_path, name, bench)
    # the first point back in the band follows the edge by the window, rounded up to a step
    assert back_ns <= found["switch_ns"][0] <= back_ns + STEP_NS
    assert max(found["edge_ns"]) == found["switch_ns"][0]
    assert (found["switch_ns"][0] <= limits.row("leg_switch", "max")) == (back_ns < 50)
    # a powered-down leg is off and turns on as its pin falls through VDD / 2, half way along the
    # 1 ns edge, so a released leg is back one step after that
    assert found["released_ns"] == pytest.approx([0, 1, 0, 1, 0, 1, 0, 1], abs=1e-9)


@FORMS
def test_switch_edges_in_order(tmp_path, bench):
    found = printed(tmp_path, "modes_back_40ns", bench)
    assert found["edge"] == pytest.approx(list(range(1, 9)))
    # mdac2 after pd_mdac1 rises (edge 1), mdac1 after pd_mdac3 falls (edge 6)
    assert 20 <= found["edge_ns"][0] <= 20 + STEP_NS
    assert 40 <= found["edge_ns"][5] <= 40 + STEP_NS
    assert found["edge_ns"][1:5] + found["edge_ns"][6:] == pytest.approx([0] * 6, abs=1e-9)
    assert found["move_pct"][0] == pytest.approx(5, rel=1e-3)


@FORMS
def test_leg_inside_band_reads_zero(tmp_path, bench):
    found = printed(tmp_path, "modes_within_band", bench)
    assert found["switch_ns"] == pytest.approx([0], abs=1e-9)
    assert found["move_pct"][0] == pytest.approx(0.8, rel=1e-3)


# Trim steps on stand-ins

@FORMS
@pytest.mark.parametrize("name, dip_pct, at_step", [
    ("modes_dip_8pct", 8, 2),
    ("modes_dip_12pct", 12, 0),
])
def test_trim_dip_against_hand(tmp_path, bench, name, dip_pct, at_step):
    found = printed(tmp_path, name, bench)
    # in the long form, the stand-in's low-pass is still 0.03 % short of the old code when the
    # bench reads it
    assert found["trim_dip_pct"][0] == pytest.approx(dip_pct, abs=0.05)
    assert found["step_dip_pct"][at_step] == pytest.approx(dip_pct, abs=0.05)
    assert max(found["step_dip_pct"]) == found["trim_dip_pct"][0]
    assert (found["trim_dip_pct"][0] <= limits.row("trim_step", "max")) == (dip_pct < 10)
    assert found["step_from"] == pytest.approx(FAST_STEPS[bench][0])
    assert found["step_to"] == pytest.approx(FAST_STEPS[bench][1])


def test_leg_above_both_currents_reads_zero(tmp_path):
    found = printed(tmp_path, "modes_rise_above")
    # backward Euler leaves about 1e-14 % of rounding where the leg never falls
    assert found["step_dip_pct"][1] == pytest.approx(0, abs=1e-9)
    assert min(found["step_dip_pct"]) >= 0
    # the leg stays 10 % above its new current for 100 ns, and then the stand-in's 100 ns low-pass
    # brings 1 + 7 exp(-t / 100 ns) code-0 currents into 1 % of the current the bench reads 2 ns
    # before the next step; the code moves half way along the 1 ns edge
    new = 1 + 7 * math.exp(-(1000 - 2 - 0.5) / 100)
    hand = 0.5 + 100 * math.log(7 / (1.01 * new - 1))
    # The bench's first-order gear decays the low-pass by 1 / (1 + h / tau) a step instead of
    # exp(-h / tau), which reads the settling later by about t h / (2 tau), 1.6 ns here. The same
    # stand-in under second-order gear holds the measurement itself to one output step.
    assert hand <= found["step_settle_ns"][1] <= hand * (1 + 0.5 / 200) + STEP_NS
    deck = benchrun.deck(LONG, "tt", 7)
    assert deck.count(".options method=gear maxord=1") == 1
    exact = printed(tmp_path / "gear2", "modes_rise_above",
                    deck=deck.replace(".options method=gear maxord=1", ".options method=gear"))
    assert hand <= exact["step_settle_ns"][1] <= hand + STEP_NS


def test_leg_above_both_currents_reads_zero_short(tmp_path):
    # the short form prints no settling time
    found = printed(tmp_path, "modes_rise_above", SHORT)
    assert found["step_dip_pct"][1] == pytest.approx(0, abs=1e-9)
    assert min(found["step_dip_pct"]) >= 0


def test_code_through_zero_against_hand(tmp_path):
    found = printed(tmp_path, "modes_rise_above")
    # 3 to 4 with the MSB last: the code is 0 for 2 ns, so the 100 ns low-pass of the stand-in
    # falls from 3 to 3 exp(-2 / 100), and the legs to (1 + 2.9406) / 4 of their code 3 current
    hand = 100 * (1 - (1 + 3 * math.exp(-2 / 100)) / 4)
    assert found["step_dip_pct"][6] == pytest.approx(hand, abs=0.05)
    assert found["trim_dip_pct"] == [max(found["step_dip_pct"])]
    # through 7, or falling through 0 toward a smaller code, no leg falls below both currents
    assert found["step_dip_pct"][4] == pytest.approx(0, abs=0.01)
    assert found["step_dip_pct"][5] == pytest.approx(0, abs=0.01)


# Slow code steps on stand-ins

@FORMS
@pytest.mark.parametrize("name, dip_pct, at_step", [
    ("modes_slow_9p5pct", 9.5, 0),
    ("modes_slow_10p5pct", 10.5, 1),
])
def test_slow_dip_against_hand(tmp_path, bench, name, dip_pct, at_step):
    found = printed(tmp_path, name, bench)
    assert found["slow_from"] == pytest.approx([0, 7, 0])
    assert found["slow_to"] == pytest.approx([7, 0, 3])
    assert found["slow_dip_pct"][at_step] == pytest.approx(dip_pct, abs=0.05)
    assert found["trim_slow_dip_pct"] == [max(found["slow_dip_pct"])]
    assert (found["trim_slow_dip_pct"][0] <= limits.row("trim_slow", "max")) == (dip_pct < 10)
    # the other hold of each stand-in, smaller and on the other side of the worst
    other = {"modes_slow_9p5pct": (2, 7), "modes_slow_10p5pct": (0, 5)}[name]
    assert found["slow_dip_pct"][other[0]] == pytest.approx(other[1], abs=0.05)
    # the fast steps see none of it
    assert found["trim_dip_pct"][0] < 2


# A run at a code other than 7

def test_code_0_run_stops_after_pd_edges(tmp_path):
    text = benchrun.deck(SHORT, "tt", 0)
    # the end of the transient, a figure of the test's own
    assert text.count("\n.endc\n") == 1
    text = text.replace("\n.endc\n", "\nlet end_us = vecmax(time) * 1e6\nprint end_us\n.endc\n")
    output = run(tmp_path, standin("modes_back_40ns_short"), text)
    found = benchrun.collect(output, benchrun.figures(text))
    assert found["end_us"] == pytest.approx([4.5])
    assert found["edge"] == pytest.approx(list(range(1, 9)))
    assert len(found["switch_ns"]) == 1
    assert 40 <= found["switch_ns"][0] <= 40 + STEP_NS
    # the trim rows are judged at code 7 only
    unprinted = [figure for figure, values in found.items() if not values]
    assert unprinted == ["step_from", "step_to", "step_dip_pct", "vcn_low_v", "slow_from", "slow_to",
                         "slow_dip_pct", "trim_dip_pct", "trim_slow_dip_pct"]


# Edges missing from the wave

@pytest.mark.parametrize("bench, source, old, new", [
    (LONG, "Vp2", "3u 0 3.001u {vdd} 4u {vdd} 4.001u 0", "3u 0 4.001u 0"),
    (LONG, "Vt2", "13u 0 13.001u {vdd} 14u {vdd} 14.001u 0", "14.001u 0"),
    (LONG, "Vt1", "23u {vdd} 24u 0\n+ 26u 0 27u {vdd})", "23u {vdd} 24u 0)"),
    (LONG, "Vt2", "20u 0 21u {vdd} 23u {vdd} 24u 0)", "20u 0)"),
    (SHORT, "Vp2", "1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0", "1.5u 0 2.001u 0"),
    (SHORT, "Vt2", "7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0", "8.001u 0"),
    (SHORT, "Vt1", "11.5u {vdd} 12.5u 0\n+ 13.5u 0 14.5u {vdd})", "11.5u {vdd} 12.5u 0)"),
], ids=["pd_mdac2-long", "trim2-long", "trim1_slow-long", "trim2_slow-long",
        "pd_mdac2-short", "trim2-short", "trim1_slow-short"])
def test_missing_edge_stops_run(tmp_path, bench, source, old, new):
    deck = benchrun.deck(bench, "tt", 7)
    # trim0 and trim1 carry the same wave, so the edge is cut from the named source's lines only
    start = deck.index(f"\n{source} ")
    end = deck.index("\nV", start + 1)
    assert deck[start:end].count(old) == 1
    deck = deck[:start] + deck[start:end].replace(old, new) + deck[end:]
    with pytest.raises(ZebrabiasError, match="missing_edge"):
        printed(tmp_path, "modes_within_band", bench, deck=deck)
    with open(tmp_path / "ngspice.log") as handle:
        assert "edge is missing from the wave" in handle.read()


# Input levels on stand-ins

def test_levels_read_each_pin_threshold(tmp_path):
    text = benchrun.deck("levels", "tt", 7)
    output = ngspice.run(str(tmp_path), text, name="levels.sp", files={"cells.spice": standin("levels_staggered")})
    found = benchrun.every(output, ["pin", "threshold_v"], f"{tmp_path}/ngspice.log")
    assert found["pin"] == pytest.approx([1, 2, 3, 4, 5, 6, 7])
    # pd_mdac1 to trim2, each at its stand-in threshold, within one 5 mV step of the sweep
    assert found["threshold_v"] == pytest.approx([1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7], abs=0.005)
    # the stand-in has no hysteresis, so each trim pin falls back through its one threshold
    falling = benchrun.every(output, ["falling_v"], f"{tmp_path}/ngspice.log")["falling_v"]
    assert falling == pytest.approx([1.5, 1.6, 1.7], abs=0.005)


def test_levels_pin_that_switches_nothing_stops_run(tmp_path):
    text = benchrun.deck("levels", "tt", 7)
    with pytest.raises(ZebrabiasError, match="pin_does_not_switch"):
        ngspice.run(str(tmp_path), text, name="levels.sp", files={"cells.spice": standin("levels_trim1_dead")})
    with open(tmp_path / "ngspice.log") as handle:
        log = handle.read()
    assert "a pin does not switch its leg" in log
    # ngspice goes on after the error that voids the run, but prints no threshold for trim1
    pins = [float(value) for value in re.findall(r"(?m)^pin = (\S+)", log)]
    assert 6 not in pins and 5 in pins


# Trim bits far apart on the committed netlist

SKEWED_STEP = """* biasgen code 3 to 4 with trim2 late
.options method=gear
Vsup vdd 0 {vdd}
Vt0 t0 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vt1 t1 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vt2 t2 0 pwl(0 0 LATE 0 LATE_EDGE {vdd})
Xdut vdd 0 o1 o2 o3 0 0 0 0 t0 t1 t2 biasgen
Vm1 o1 n1 0
Vm2 o2 n2 0
Vm3 o3 n3 0
""" + "".join(f"XD{leg}{unit} n{leg} n{leg} 0 0 sg13_hv_nmos w=10u l=4u ng=1\n"
              for leg in (1, 2, 3) for unit in "ABCD") + """
.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}
.control
tran 0.5n 2u 0 2n
linearize
let old = i(vm3)[floor(99n / 0.5n)]
let new = i(vm3)[length(time) - 1]
let low = old + (new - old) * (new lt old)
let dip_pct = (low - vecmin(i(vm3))) / low * 100
print dip_pct
.endc
.end
"""


@pytest.mark.xfail(strict=True, reason="design review R1: trim bits that arrive 20 ns apart leave the code at 0 "
                   "for 20 ns, and the legs dip by more than the 10 % of trim_step; the block latches no code")
def test_trim_bits_20ns_apart(tmp_path):
    lines = SKEWED_STEP.replace("LATE_EDGE", "121n").replace("LATE", "120n").splitlines()
    deck = "\n".join(lines[:1] + benchrun.header("ss_cold", 3) + lines[1:]) + "\n"
    output = ngspice.run(str(tmp_path), deck, name="skew.sp", files={"cells.spice": benchrun.committed()})
    found = ngspice.values(output, ["dip_pct"], where=f"{tmp_path}/ngspice.log")
    assert found["dip_pct"] <= limits.row("trim_step", "max")


SLOW_SKEWED_STEP = SKEWED_STEP.replace(
    ".options method=gear\n", ".options method=gear maxord=1\n").replace(
    "Vt0 t0 0 pwl(0 {vdd} 100n {vdd} 101n 0)", "Vt0 t0 0 pwl(0 {vdd} 100n {vdd} 1.1u 0)").replace(
    "Vt1 t1 0 pwl(0 {vdd} 100n {vdd} 101n 0)", "Vt1 t1 0 pwl(0 {vdd} 100n {vdd} 1.1u 0)").replace(
    "Vt2 t2 0 pwl(0 0 LATE 0 LATE_EDGE {vdd})", "Vt2 t2 0 pwl(0 0 100n 0 1.2u {vdd})").replace(
    "tran 0.5n 2u 0 2n", "tran 0.5n 4u 0 0.5n")


@pytest.mark.xfail(strict=True, reason="design review T1: on a slow step 3 to 4 whose trim2 ramp is 10 % longer "
                   "than the others, the code passes through 0 while the pins cross their thresholds, and the "
                   "legs dip by more than 10 %; the block latches no code")
def test_slow_step_with_skewed_ramps(tmp_path):
    assert SLOW_SKEWED_STEP.count("1.1u 0)") == 2 and "maxord=1" in SLOW_SKEWED_STEP
    lines = SLOW_SKEWED_STEP.splitlines()
    deck = "\n".join(lines[:1] + benchrun.header("tt", 3) + lines[1:]) + "\n"
    output = ngspice.run(str(tmp_path), deck, name="skew.sp", files={"cells.spice": benchrun.committed()})
    found = ngspice.values(output, ["dip_pct"], where=f"{tmp_path}/ngspice.log")
    assert found["dip_pct"] <= limits.row("trim_slow", "max")
