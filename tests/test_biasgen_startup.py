import importlib.util
import math
import os
import re

import benchrun
import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import limits, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLOT_STARTUP = os.path.join(ROOT, "tools", "plot_startup.py")


standin = benchrun.standin
committed = benchrun.committed
every = benchrun.every


def printed(folder, name, cells, trim=7):
    """benchrun.run keeps the last value of a figure, and leak and psrr print theirs more than once."""
    text = benchrun.deck(name, "tt", trim)
    output = ngspice.run(str(folder), text, name=f"{name}.sp", files={"cells.spice": cells})
    return every(output, benchrun.figures(text), f"{folder}/ngspice.log")


def logged(folder, names):
    with open(os.path.join(folder, "ngspice.log")) as handle:
        return every(handle.read(), names, f"{folder}/ngspice.log")


# Start-up band on stand-ins

# The bench saves a point at least every 10 ns, and the last one outside the band comes before the entry.
STEP_US = 0.01


@pytest.mark.parametrize("name, tau_us, within", [
    ("startup_settle_1p5us", 0.108574, True),
    ("startup_settle_2p5us", 0.325721, False),
])
def test_startup_band_entry(tmp_path, name, tau_us, within):
    # the last leg is exp(-(t - 1 us) / tau) away from its final current, so 1 % at 1 us + tau ln 100
    entry_us = 1 + tau_us * math.log(100)
    found = benchrun.run(tmp_path, "startup", standin(name))
    assert found["running_to_nominal"] == pytest.approx(1, rel=1e-6)
    assert entry_us - STEP_US - 1e-4 <= found["settle_us"] <= entry_us + 1e-4, f"hand {entry_us:.4f} us"
    assert (found["settle_us"] <= limits.row("startup", "max")) == within


def test_startup_dead_core_reads_late(tmp_path):
    found = benchrun.run(tmp_path, "startup", standin("startup_dead_core"))
    assert found["settle_us"] == pytest.approx(10, abs=STEP_US)
    assert found["end_error_pct"] == pytest.approx(100, abs=1e-6)
    assert found["end_error_pct"] > limits.row("startup_reached", "max")


# A core resting in its zero-current state at DC runs on against its nominal currents; a leg just
# above 1 % of nominal, in any leg, is a running current out of range, which stops the run.
@pytest.mark.parametrize("trim", [0, 7])
def test_startup_resting_core_reads_late(tmp_path, trim):
    found = benchrun.run(tmp_path, "startup", standin("startup_rest_0p9pct_all"), trim=trim)
    assert found["running_to_nominal"] == pytest.approx(0.009, rel=1e-6)
    assert found["settle_us"] == pytest.approx(10, abs=STEP_US)
    assert found["end_error_pct"] == pytest.approx(99.1, rel=1e-6)
    with open(tmp_path / "ngspice.log") as handle:
        assert "rests in the zero-current state" in handle.read()


@pytest.mark.parametrize("name", ["startup_rest_1p1pct_all", "startup_rest_1p1pct_mdac1",
                                  "startup_rest_1p1pct_mdac3"])
def test_startup_low_core_stops_run(tmp_path, name):
    with pytest.raises(ZebrabiasError, match="running_current_out_of_range"):
        benchrun.run(tmp_path, "startup", standin(name))


# each stand-in's legs end the transient at fixed offsets from their running currents;
# the worst leg is first, in the middle or last
@pytest.mark.parametrize("name, worst_pct", [
    ("startup_end_0p9pct_mdac2", 0.9),
    ("startup_end_0p9pct_mdac1", 0.9),
    ("startup_end_1p1pct_mdac3", 1.1),
    ("startup_end_1p1pct_mdac1", 1.1),
])
def test_startup_end_error(tmp_path, name, worst_pct):
    found = benchrun.run(tmp_path, "startup", standin(name))
    assert found["end_error_pct"] == pytest.approx(worst_pct, rel=1e-6)
    assert (found["end_error_pct"] <= limits.row("startup_reached", "max")) == (worst_pct < 1)


def plot_startup():
    spec = importlib.util.spec_from_file_location("plot_startup", PLOT_STARTUP)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_wave_reader_reads_wrdata_columns(tmp_path):
    wave = tmp_path / "startup_wave.txt"
    wave.write_text(" time v(vdd) i(vm1)\n 0.000000e+00 0.000000e+00 0.000000e+00\n"
                    " 1.000000e-06 3.300000e+00 4.000000e-05\n")
    assert plot_startup().read(str(wave)) == {"time": [0, 1e-6], "v(vdd)": [0, 3.3], "i(vm1)": [0, 4e-5]}


@pytest.mark.parametrize("text, message", [
    ("", "holds no waveform"),
    (" time v(vdd) i(vm1)\n", "holds no waveform"),
    (" time v(vdd) i(vm1)\n 0 0 0\n 1e-9 nan? 0\n", "line 3 holds a word that is not a number"),
    (" time v(vdd) i(vm1)\n 0 0 0\n 1e-9 0.1\n", "line 3 has 2 values for 3 names"),
], ids=["empty", "header_only", "not_a_number", "short_row"])
def test_wave_reader_refuses_bad_file(tmp_path, text, message):
    wave = tmp_path / "startup_wave.txt"
    wave.write_text(text)
    with pytest.raises(SystemExit, match=message):
        plot_startup().read(str(wave))


# Running-current guard

# Every case runs at codes 0 and 7, so a guard that took the nominal of one fixed code fails.
@pytest.mark.parametrize("trim", [0, 7])
@pytest.mark.parametrize("name", [
    "running_0p4_mdac1",
    "running_2p2_mdac1",
    "running_0p4_mdac2",
    "running_2p2_mdac2",
    "running_0p4_mdac3",
    "running_2p2_mdac3",
    "running_0p48_mdac3",
    "running_2p04_mdac1",
])
def test_running_current_out_of_range_stops_run(tmp_path, name, trim):
    with pytest.raises(ZebrabiasError, match="running_current_out_of_range"):
        benchrun.run(tmp_path, "startup", standin(name), trim=trim)
    with open(tmp_path / "ngspice.log") as handle:
        assert "outside half to twice its nominal current" in handle.read()


@pytest.mark.parametrize("trim", [0, 7])
@pytest.mark.parametrize("name, factor", [
    ("running_0p52_all", 0.52),
    ("running_0p6_all", 0.6),
    ("running_1p8_all", 1.8),
    ("running_1p96_all", 1.96),
])
def test_running_current_in_range_runs(tmp_path, name, factor, trim):
    found = benchrun.run(tmp_path, "startup", standin(name), trim=trim)
    assert found["running_mdac1_ua"] == pytest.approx(factor * 40 * (trim + 1) / 8, rel=1e-6)
    assert found["running_to_nominal"] == pytest.approx(factor, rel=1e-6)
    # these legs follow VDD up to 3 V, so they enter the band as the ramp passes 2.97 V, at 0.9 us
    assert 0.9 - STEP_US - 1e-4 <= found["settle_us"] <= 0.9 + 1e-4


# Power-down on stand-ins

def test_leak_small_moves_pass(tmp_path):
    found = printed(tmp_path, "leak", standin("leak_small_moves"))
    # mdac1, mdac2, mdac3 each with its pd, then mdac1 and mdac2 with cyclic
    assert found["ileg_off_na"] == pytest.approx([0.5, 0.3, 0.2, 0.5, 0.3], rel=1e-6)
    assert found["mdac3_move_pct"] == pytest.approx([0.8], rel=1e-6)
    assert max(found["ileg_off_na"]) <= limits.row("pd_leakage", "max")


def test_leak_above_limit_reads_off_current(tmp_path):
    found = printed(tmp_path, "leak", standin("leak_off_1p2na"))
    assert found["ileg_off_na"] == pytest.approx([1.2] * 5, rel=1e-6)
    assert found["mdac3_move_pct"] == pytest.approx([0], abs=1e-6)
    assert min(found["ileg_off_na"]) > limits.row("pd_leakage", "max")


# off currents as fractions of each leg's on current, mdac1 to mdac3; cyclic repeats mdac1 and mdac2
@pytest.mark.parametrize("name, fractions", [
    ("leak_off_0p9pct_mdac2", (0.5, 0.9, 0.7)),
    ("leak_off_1p1pct_mdac3", (0.4, 0.6, 1.1)),
    ("leak_off_1p1pct_mdac1", (1.1, 0.3, 0.3)),
])
def test_leak_off_percent(tmp_path, name, fractions):
    found = printed(tmp_path, "leak", standin(name))
    expected = list(fractions) + list(fractions[:2])
    assert found["off_pct"] == pytest.approx(expected, rel=1e-6)
    assert (max(found["off_pct"]) <= limits.row("pd_off", "max")) == (max(fractions) < 1)


@pytest.mark.parametrize("name", [
    "leak_pd1_moves_mdac2",
    "leak_pd1_moves_mdac3",
    "leak_pd2_moves_mdac1",
    "leak_pd2_moves_mdac3",
    "leak_pd3_moves_mdac1",
    "leak_pd3_moves_mdac2",
    "leak_cyclic_moves_mdac3",
])
def test_leak_large_move_stops_run(tmp_path, name):
    with pytest.raises(ZebrabiasError, match="powered_leg_moved"):
        benchrun.run(tmp_path, "leak", standin(name))
    found = logged(tmp_path, ["ileg_off_na", "mdac3_move_pct"])
    assert found["ileg_off_na"] == pytest.approx([0.5, 0.3, 0.2, 0.5, 0.3], rel=1e-6)
    assert found["mdac3_move_pct"] == pytest.approx([1.2 if "cyclic" in name else 0], abs=1e-6)


# Supply rejection on stand-ins

# (current, slope per V, R, L, C) of each leg of psrr_*.spice; mdac1's R is the stand-in's own
PSRR_LEGS = [
    (40e-6, 0.01, None, 25.33e-3, 1e-12),
    (20e-6, 0.002, 2e6, 253.3e-3, 10e-12),
    (10e-6, -0.003, 4e6, 2.533, 100e-12),
]
# the bench's AC sweep, 50 points a decade
FREQUENCIES = [10 ** (step / 50) for step in range(351)]


def hand_psrr_db(current, slope, resistance, inductance, capacitance, frequency):
    omega = 2 * math.pi * frequency
    ripple = slope * current + 1 / complex(resistance, omega * inductance - 1 / (omega * capacitance))
    return 20 * math.log10(current / (3.3 * abs(ripple)))


@pytest.mark.parametrize("name, resistance, within", [
    ("psrr_19p95db", 1.22e6, False),
    ("psrr_20p04db", 1.24e6, True),
])
def test_psrr_against_hand(tmp_path, name, resistance, within):
    found = printed(tmp_path, "psrr", standin(name))
    legs = [(current, slope, own or resistance, inductance, capacitance)
            for current, slope, own, inductance, capacitance in PSRR_LEGS]

    # at 1 MHz mdac1's RLC is R alone, in phase with the slope's ripple
    at_resonance = 20 * math.log10(40 / (3.3 * (0.01 * 40 + 1e6 / resistance)))
    assert found["leg_psrr_db"][0] == pytest.approx(at_resonance, abs=1e-3)
    assert found["worst_hz"][0] == pytest.approx(1e6, rel=1e-6)

    for index, leg in enumerate(legs):
        curve = [hand_psrr_db(*leg, frequency) for frequency in FREQUENCIES]
        worst = min(curve)
        assert found["leg_psrr_db"][index] == pytest.approx(worst, abs=1e-3), index
        assert found["worst_hz"][index] == pytest.approx(FREQUENCIES[curve.index(worst)], rel=1e-6), index
    assert found["low_hz_db"] == pytest.approx([hand_psrr_db(*legs[0], 1.0)], abs=1e-3)
    assert (min(found["leg_psrr_db"]) >= limits.row("leg_psrr", "min")) == within


# (current, slope per V, R, C) of each leg of psrr_falling.spice and psrr_rising.spice
FALLING_LEGS = [(40e-6, 0.01, 100e3, 20e-15), (20e-6, 0.005, 100e3, 10e-15), (10e-6, 0.002, 100e3, 5e-15)]
RISING_LEGS = [(40e-6, 0.01, 1e6, 100e-12), (20e-6, 0.02, 1e6, 10e-12), (10e-6, -0.01, 100e3, 100e-12)]


def bypassed_db(current, slope, resistance, capacitance, frequency):
    """A series RC from VDD adds its current to the slope's."""
    omega = 2 * math.pi * frequency
    ripple = slope * current + 1 / complex(resistance, -1 / (omega * capacitance))
    return 20 * math.log10(current / (3.3 * abs(ripple)))


def filtered_db(current, slope, resistance, capacitance, frequency):
    """The slope acts on VDD through an RC low-pass."""
    omega = 2 * math.pi * frequency
    ripple = slope * current / complex(1, omega * resistance * capacitance)
    return 20 * math.log10(current / (3.3 * abs(ripple)))


def test_psrr_flat_against_hand(tmp_path):
    found = printed(tmp_path, "psrr", standin("psrr_flat"))
    # I = I0 (1 + k (VDD - 3.3)) gives dI / I0 = k dVDD, so PSRR = 1 / (3.3 k) at every frequency
    hand = [20 * math.log10(1 / (3.3 * abs(slope))) for slope in (0.01, 0.003, -0.02)]
    assert found["leg_psrr_db"] == pytest.approx(hand, abs=0.1)
    assert found["low_hz_db"] == pytest.approx(hand[:1], abs=0.1)


@pytest.mark.parametrize("name, hand_db, legs, worst_hz", [
    ("psrr_falling", bypassed_db, FALLING_LEGS, 1e7),
    ("psrr_rising", filtered_db, RISING_LEGS, 1.0),
])
def test_psrr_reads_worst_frequency(tmp_path, name, hand_db, legs, worst_hz):
    found = printed(tmp_path, "psrr", standin(name))
    for index, leg in enumerate(legs):
        curve = [hand_db(*leg, frequency) for frequency in FREQUENCIES]
        assert FREQUENCIES[curve.index(min(curve))] == worst_hz
        assert found["worst_hz"][index] == pytest.approx(worst_hz, rel=1e-6), index
        assert found["leg_psrr_db"][index] == pytest.approx(min(curve), abs=0.1), index
        # far from the best point, so a bench that printed the maximum fails here
        assert found["leg_psrr_db"][index] < max(curve) - 3, index
    assert found["low_hz_db"] == pytest.approx([hand_db(*legs[0], 1.0)], abs=0.1)


# Committed netlist

def supply_sweep(folder, text, trim=7):
    """mdac1 current at the tt supply and its change from 50 mV below to 50 mV above, in the psrr bench."""
    vdd = limits.corners()["tt"].vdd
    deck = benchrun.deck("psrr", "tt", trim)
    control = "\n".join([
        ".control",
        # A 100 mV step moves the leg by about 3 nA, under the default tolerances of an operating point.
        # With the Schmitt inputs a 20 mV step read half the slope at this reltol, and 1e-8 or the
        # wider step agree with the AC run.
        "option reltol=1e-6",
        f"dc vsup {vdd - 0.05:.4f} {vdd + 0.05:.4f} 0.05",
        "let points = length(v(vdd))",
        "let v_mid = v(vdd)[1]",
        "let i_mid_ua = i(vm1)[1] * 1e6",
        "let di_na = (i(vm1)[2] - i(vm1)[0]) * 1e9",
        "let dv_mv = (v(vdd)[2] - v(vdd)[0]) * 1e3",
        "print points v_mid i_mid_ua di_na dv_mv",
        ".endc",
    ])
    deck, count = re.subn(r"(?ims)^\.control\s*$.*?^\.endc\s*$", lambda match: control, deck)
    assert count == 1
    output = ngspice.run(str(folder), deck, name="sweep.sp", files={"cells.spice": text})
    return ngspice.values(output, ["points", "v_mid", "i_mid_ua", "di_na", "dv_mv"], where=f"{folder}/ngspice.log")


def test_low_frequency_psrr_against_supply_sweep(tmp_path):
    text = committed()
    low = printed(tmp_path / "ac", "psrr", text)["low_hz_db"]
    sweep = supply_sweep(tmp_path / "dc", text)
    assert len(low) == 1
    assert sweep["points"] == 3
    assert sweep["v_mid"] == pytest.approx(3.3, abs=1e-9)
    assert sweep["dv_mv"] == pytest.approx(100, rel=1e-6)
    # the running state, not the core at rest
    assert 20 < sweep["i_mid_ua"] < 80

    slope = sweep["di_na"] * 1e-9 / (sweep["dv_mv"] * 1e-3)
    swept = 20 * math.log10(sweep["i_mid_ua"] * 1e-6 / (sweep["v_mid"] * abs(slope)))
    assert low[0] == pytest.approx(swept, abs=1.0), f"AC at 1 Hz {low[0]:.3f} dB, DC sweep {swept:.3f} dB"


def test_startup_on_committed_netlist(tmp_path):
    found = benchrun.run(tmp_path, "startup", committed())
    assert found["settle_us"] < limits.row("startup", "max")
    assert found["end_error_pct"] < limits.row("startup_reached", "max")
    # the start-up gate has gone to VDD, so the injectors have let go
    assert found["startup_vsg_end_v"] < 0.5
