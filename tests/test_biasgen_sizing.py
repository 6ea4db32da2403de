import concurrent.futures
import math
import re
import statistics

import benchrun
import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import biasgen, mismatch, ngspice, spec

# sg13g2_moshv_mismatch.lib of the kit: Vth (V um), mobility (um), W and L (m)
NMOS_KIT = (0.007, 0.005, 3e-9, 3e-9)
PMOS_KIT = (0.0045, 0.004, 3e-9, 3e-9)
# subckt rppd of resistors_mod_mismatch.lib: sheet (% um), W and L (um^1.5)
RPPD_KIT = (1.5, 0.01, 0.01)


def by_hand(kit, w_um, l_um, count, gm_id=None):
    """(Vth sigma, beta sigma) of count instances, or the current sigma at gm_id."""
    vth, mobility, dw, dl = kit
    vth_sigma = vth / math.sqrt(w_um * l_um * count)
    beta_sigma = math.sqrt((mobility ** 2 / (w_um * l_um) + (dw / (w_um * 1e-6)) ** 2
                            + (dl / (l_um * 1e-6)) ** 2) / count)
    if gm_id is None:
        return vth_sigma, beta_sigma
    return math.sqrt((gm_id * vth_sigma) ** 2 + beta_sigma ** 2)


def gate_by_hand(kit, w_um, l_um, count, gm_id):
    """Sigma of the Vgs of count instances at a fixed current."""
    return by_hand(kit, w_um, l_um, count, gm_id) / gm_id


def string_by_hand(w_um, l_um, units, body):
    sheet, dw, dl = RPPD_KIT
    unit = math.sqrt((sheet / 100) ** 2 / (w_um * l_um) + (dw / (w_um * math.sqrt(l_um))) ** 2
                     + (dl / (l_um * math.sqrt(w_um))) ** 2)
    return body * unit / math.sqrt(units)


# one sizing run of the committed design, shared by the tests below
@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return biasgen.size("biasgen", work=str(tmp_path_factory.mktemp("biasgen")), candidates=[biasgen.DESIGN])


# Half unit width

def test_half_unit_just_under_limit_refused():
    with pytest.raises(ZebrabiasError, match="narrower than 0.3 um"):
        biasgen.check_half_unit(0.29)


def test_half_unit_at_limit_accepted():
    assert biasgen.check_half_unit(0.30, 8) == (0.30, 8)


def test_half_unit_off_grid_refused():
    with pytest.raises(ZebrabiasError, match="10 nm grid"):
        biasgen.check_half_unit(0.305)


def test_narrow_candidate_refused_and_nothing_written(tmp_path):
    with pytest.raises(ZebrabiasError, match="narrower"):
        biasgen.size("biasgen", work=str(tmp_path / "work"), candidates=[(0.29, 8)])
    assert not (tmp_path / "work").exists()


# Spread of the mdac1 current

def test_spread_terms_against_hand_calculation():
    sensitivity = {"vth1": 9.5, "vth2": -9.6, "beta1": -1.5, "beta2": 0.9, "mirror": 2.5, "resistor": -1.6}
    gm_id = {"m1": 6.4, "mirror": 2.2, "leg": 6.2, "core cascode": 9.0, "pair cascode": 4.6, "leg cascode": 11.4}
    gds_id = {"m1": 0.04, "m2": 0.06, "pair": 0.009, "leg": 0.02}
    terms = biasgen.spread_terms((1.2, 4), [2, 4], sensitivity, gm_id, gds_id, 16, 64, (2, 6, 6, 0.9))

    m1_vth, m1_beta = by_hand(NMOS_KIT, 1.2, 4, 16)
    m2_vth, m2_beta = by_hand(NMOS_KIT, 1.2, 4, 64)
    side = by_hand(PMOS_KIT, 8, 8, 2, 2.2)
    master = by_hand(PMOS_KIT, 8, 8, 2, 6.2)
    leg = by_hand(PMOS_KIT, 8, 8, 4, 6.2)
    # core cascodes of 0.625 um per half unit at L 1 um, pair cascodes of 8/2 um, 4/1 um under leg units
    core_gate = gate_by_hand(NMOS_KIT, 10, 1, 1, 9.0)
    hand = {
        "M1": math.hypot((9.5 + 6.4) * m1_vth, (-1.5 - 1) * m1_beta),
        "M2": math.hypot(9.6 * m2_vth, 0.9 * m2_beta),
        "top mirror": 2.5 * math.sqrt(2) * side,
        "trim array": by_hand(NMOS_KIT, 1.2, 4, 6, 6.4),
        "master to leg": math.hypot(master, leg),
        "rppd string": 1.6 * string_by_hand(2, 6, 6, 0.9),
        "core cascodes": math.hypot(2.5 * 0.04 * core_gate, 0.9 * 0.06 * core_gate),
        "pair cascodes": 2.5 * 0.009 * math.sqrt(2) * gate_by_hand(PMOS_KIT, 8, 2, 2, 4.6),
        "trim cascodes": 0.04 * math.hypot(2 / 6 * gate_by_hand(NMOS_KIT, 1.25, 1, 1, 9.0),
                                           4 / 6 * gate_by_hand(NMOS_KIT, 2.5, 1, 1, 9.0)),
        "master and leg cascodes": 0.02 * math.hypot(gate_by_hand(PMOS_KIT, 4, 1, 2, 11.4),
                                                     gate_by_hand(PMOS_KIT, 4, 1, 4, 11.4)),
    }
    assert terms.keys() == hand.keys()
    for name in hand:
        assert terms[name] == pytest.approx(hand[name], rel=1e-9), name


def test_trim_groups_on_each_code(committed):
    assert committed.trim_groups_on(0) == [2]
    assert committed.trim_groups_on(5) == [2, 2, 8]
    assert committed.trim_groups_on(7) == [2, 2, 4, 8]
    assert all(sum(committed.trim_groups_on(code)) == committed.trim_half_units(code) for code in range(8))


def test_rppd_parameters_are_the_kits():
    assert mismatch.resistor_parameters() == RPPD_KIT


def test_rppd_parameters_missing_in_a_file_fail(tmp_path):
    path = tmp_path / "resistors.lib"
    path.write_text(".subckt rppd 1 2 bn\n+smm_rsh=1.5\n+smm_w=0.01\n.ends rppd\n")
    with pytest.raises(ZebrabiasError, match="no parameter smm_l"):
        mismatch.resistor_parameters(str(path))
    path.write_text(".subckt rhigh 1 2 bn\n+smm_rsh=5\n+smm_w=0.01\n+smm_l=0.01\n.ends rhigh\n")
    with pytest.raises(ZebrabiasError, match="no subckt rppd"):
        mismatch.resistor_parameters(str(path))
    with pytest.raises(ZebrabiasError, match="cannot read"):
        mismatch.resistor_parameters(str(tmp_path / "missing.lib"))


def test_string_sigma_by_hand():
    # a body fraction of 1 is the top of its range
    assert mismatch.resistor_sigma(1, 5, 6, 1.0) == pytest.approx(string_by_hand(1, 5, 6, 1.0), rel=1e-12)
    assert mismatch.resistor_sigma(2, 6.8, 1, 0.5) == pytest.approx(string_by_hand(2, 6.8, 1, 0.5), rel=1e-12)


@pytest.mark.parametrize("args", [(0, 5, 6), (1, 5, 0), (1, 5, 6, 1.01), (1, 5, 6, 0), (True, 5, 6)])
def test_bad_string_refused(args):
    with pytest.raises(ZebrabiasError):
        mismatch.resistor_sigma(*args)


def test_missing_probe_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(biasgen, "PROBE_DECK", str(tmp_path / "probes.cir"))
    with pytest.raises(ZebrabiasError, match="cannot read the probe deck"):
        biasgen.probe_run(str(tmp_path / "run"), biasgen.pmos_points(20, 3))
    assert not (tmp_path / "run").exists()


def test_mdac1_sigma_against_printed_figures(committed):
    # the terms recomputed from the figures that the report prints, to its digits
    text = committed.report()
    sensitivity = re.search(r"M1 Vth ([-+.\d]+) %/mV, M2 Vth ([-+.\d]+) %/mV, M1 beta ([-+.\d]+) %/%, "
                            r"M2 beta ([-+.\d]+) %/%, mirror gain ([-+.\d]+) %/%, rppd string ([-+.\d]+) %/%", text)
    assert sensitivity, text
    vth1, vth2, beta1, beta2, mirror, resistor = (float(value) for value in sensitivity.groups())
    body = re.search(r"The rppd bodies carry ([.\d]+) % of the string's resistance", text)
    assert body, text
    string = re.search(r"\| R \| (\d+) rppd units of ([.\d]+) x ([.\d]+) um in series", text)
    assert string, text
    units, r_w, r_l = int(string.group(1)), float(string.group(2)), float(string.group(3))
    width, length = biasgen.DESIGN[:2]
    m1_vth, m1_beta = by_hand(NMOS_KIT, width, length, 16)
    m2_vth, m2_beta = by_hand(NMOS_KIT, width, length, 64)
    for code, groups in ((0, [2]), (7, [2, 2, 4, 8])):
        printed = re.search(rf"code {code}: M1 and trim array (\d+\.\d+), top mirror (\d+\.\d+), leg unit "
                            r"(\d+\.\d+), core cascode (\d+\.\d+), pair cascode (\d+\.\d+), leg cascode (\d+\.\d+)",
                            text)
        assert printed, text
        m1, top, leg, core_cascode, pair_cascode, leg_cascode = (float(value) for value in printed.groups())
        conductance = re.search(rf"code {code}: M1 and trim array (\d+\.\d+), M2 (\d+\.\d+), pair unit "
                                r"(\d+\.\d+), leg unit (\d+\.\d+)", text)
        assert conductance, text
        g_m1, g_m2, g_pair, g_leg = (float(value) for value in conductance.groups())
        core_gate = gate_by_hand(NMOS_KIT, 0.625 * 16, 1, 1, core_cascode)
        on = sum(groups)
        terms = [
            math.hypot((vth1 * 10 + m1) * m1_vth, (beta1 - 1) * m1_beta),
            math.hypot(vth2 * 10 * m2_vth, beta2 * m2_beta),
            abs(mirror) * math.sqrt(2) * by_hand(PMOS_KIT, 8, 8, 2, top),
            by_hand(NMOS_KIT, width, length, on, m1),
            math.hypot(by_hand(PMOS_KIT, 8, 8, 2, leg), by_hand(PMOS_KIT, 8, 8, 4, leg)),
            abs(resistor) * string_by_hand(r_w, r_l, units, float(body.group(1)) / 100),
            math.hypot((beta1 - 1) * g_m1 * core_gate, beta2 * g_m2 * core_gate),
            abs(mirror) * g_pair * math.sqrt(2) * gate_by_hand(PMOS_KIT, 8, 2, 2, pair_cascode),
            g_m1 * math.sqrt(sum((group / on * gate_by_hand(NMOS_KIT, 0.625 * group, 1, 1, core_cascode)) ** 2
                                 for group in groups)),
            g_leg * math.hypot(gate_by_hand(PMOS_KIT, 4, 1, 2, leg_cascode), gate_by_hand(PMOS_KIT, 4, 1, 4, leg_cascode)),
        ]
        total = math.sqrt(sum(term ** 2 for term in terms))
        assert committed.mdac1_sigma[code] == pytest.approx(total, rel=2e-3)
        assert committed.mdac1_sigma[code] == pytest.approx(math.sqrt(sum(
            value ** 2 for value in committed.terms[code].values())), rel=1e-12)


def test_leg_pair_errors_by_hand(committed):
    for code in committed.codes:
        unit = committed.leg_sigma[code]
        assert committed.pair_error[code]["2_1"] == pytest.approx(3 * unit * math.sqrt(1 / 2 + 1 / 4))
        assert committed.pair_error[code]["3_1"] == pytest.approx(3 * unit * math.sqrt(1 + 1 / 4))
        assert committed.pair_error[code]["3_2"] == pytest.approx(3 * unit * math.sqrt(1 + 1 / 2))
        assert committed.worst_pair[code] == "3_2"


def test_leg_pairs_of_a_subset():
    assert biasgen.leg_pairs(["mdac3", "mdac1"], {"mdac1": 4, "mdac2": 2, "mdac3": 1}) == {"3_1": (1, 4)}


# Picking the worst, least and greatest

@pytest.mark.parametrize("values", [{"2_1": 0.9, "3_2": 1.3}, {"3_2": 1.3, "2_1": 0.9}])
def test_largest_either_order(values):
    assert biasgen.largest(values) == "3_2"


@pytest.mark.parametrize("values", [{"ss_cold": 0.07, "tt": 0.1}, {"tt": 0.1, "ss_cold": 0.07}])
def test_smallest_either_order(values):
    assert biasgen.smallest(values) == "ss_cold"


@pytest.mark.parametrize("reverse", [False, True])
def test_least_supply_meeting_target_either_order(reverse):
    # (key, area, sigma, supply factor): the low factor that misses the sigma target does not count
    options = [("fails", 10, 0.03, 1.40), ("high", 20, 0.015, 1.70), ("low", 60, 0.012, 1.50)]
    assert biasgen.least_supply(options[::-1] if reverse else options, 0.02) == ("low", True)


@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_area_within_the_band_either_order(reverse):
    # 1.52 is within 3 % of 1.50, 1.55 is not: the smaller of the first two wins
    options = [("best", 80, 0.010, 1.50), ("near", 40, 0.012, 1.52), ("far", 20, 0.015, 1.55)]
    assert biasgen.least_supply(options[::-1] if reverse else options, 0.02) == ("near", True)


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_area_lower_factor_wins_either_order(reverse):
    options = [("wide", 38.4, 0.012, 1.51), ("narrow", 38.4, 0.013, 1.50)]
    assert biasgen.least_supply(options[::-1] if reverse else options, 0.02) == ("narrow", True)


@pytest.mark.parametrize("reverse", [False, True])
def test_target_unmet_keeps_lowest_sigma_either_order(reverse):
    options = [("small", 10, 0.05, 1.4), ("large", 40, 0.03, 1.6)]
    assert biasgen.least_supply(options[::-1] if reverse else options, 0.02) == ("large", False)


# Refusals, which write nothing

@pytest.mark.parametrize("legs, message", [
    (["mdac4"], "unknown legs"),
    (["mdac1", "mdac2", "mdac1"], "more than once"),
    ([], "empty"),
    ("mdac1", "list of leg names"),
])
def test_bad_legs_refused(tmp_path, legs, message):
    with pytest.raises(ZebrabiasError, match=message):
        biasgen.size("biasgen", legs=legs, work=str(tmp_path / "work"))
    assert not (tmp_path / "work").exists()


def test_unknown_pd_mode_refused(tmp_path):
    with pytest.raises(ZebrabiasError, match="unknown pd_mode 'always'"):
        biasgen.size("biasgen", pd_mode="always", work=str(tmp_path / "work"))
    assert not (tmp_path / "work").exists()


def test_spec_failing_its_checks_refused(tmp_path):
    values = spec.load("biasgen")
    values["trim_bits"] = 0
    with pytest.raises(ZebrabiasError, match="trim_bits must be 1 or more"):
        biasgen.size(values, work=str(tmp_path / "work"))
    assert not (tmp_path / "work").exists()


def test_repeated_half_unit_refused(tmp_path):
    with pytest.raises(ZebrabiasError, match="more than once among the candidates"):
        biasgen.size("biasgen", work=str(tmp_path / "work"), candidates=[(1.2, 4), (1.2, 4, 3.99)])
    assert not (tmp_path / "work").exists()


# The committed design in the core check deck

def test_committed_iref_at_tt(committed):
    assert committed.iref_ua["tt"] == pytest.approx(20, rel=0.01)
    assert committed.r_unit.l_um == biasgen.DESIGN[2]
    assert committed.half_unit == biasgen.DESIGN[:2]


def test_committed_corner_ratios(committed):
    ratio = committed.corner_ratio
    assert ratio["tt"] == 1
    assert 1 < ratio["ss_hot"] < ratio["ff_hot"] < 2
    assert 0.5 < ratio["ss_cold"] < 1


def test_committed_leg_currents(committed):
    # the trim array carries Iref (c + 1) / 8, and mdac1 is twice the master diode
    for corner in biasgen.CORNERS:
        iref = committed.iref_ua[corner]
        assert committed.mdac1_ua[corner][7] == pytest.approx(2 * iref, rel=0.03)
        assert committed.mdac1_ua[corner][0] == pytest.approx(2 * iref / 8, rel=0.03)


def test_report_names_units_and_unmet(committed):
    text = committed.report()
    assert "| tt | tt, 27 C, 3.3 V, res_typ | " in text
    assert "kOhm at tt" in text
    assert re.search(r"Master cascode margin at code 0 and 3 V: ss_hot [.\d]+ V, ss_cold [.\d]+ V, least at ss_\w+", text)
    for item in committed.unmet:
        assert f"UNMET {item}" in text



# Weights of the rppd string and the cascodes against the committed netlist: each
# group's gate is moved by GATE_STEP (its Vth up), or every rppd unit is made
# longer by RPPD_STEP, and the mismatch bench's mdac1 current is read at tt.
GATE_STEP = 0.02
RPPD_STEP = 0.01


def moved_gates(text, names, volts):
    """The netlist with the gate of every instance in names moved so that its Vth rises by volts."""
    lines, sources = [], []
    for line in text.splitlines():
        fields = line.split()
        if fields and re.fullmatch(names, fields[0]):
            sign = 1 if "sg13_hv_pmos" in fields else -1
            moved = f"{fields[2]}_{fields[0]}"
            sources.append(f"V{fields[0]}_step {moved} {fields[2]} {sign * volts:g}")
            fields[2] = moved
            line = " ".join(fields)
        lines.append(line)
    assert sources, names
    last = max(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:last] + sources + lines[last:]) + "\n"


def longer_units(text, factor):
    def longer(match):
        return f"rppd w={match.group(1)} l={float(match.group(2)) * factor:.6g}u"
    changed = re.sub(r"rppd w=(\S+) l=([\d.]+)u", longer, text)
    assert changed != text
    return changed


def test_weights_against_the_block(committed, tmp_path):
    text = benchrun.committed()
    sens = committed.sensitivity
    gds = committed.gds_id
    # mdac1 current per volt of Vth, signed: derived in spread_terms
    cases = {
        ("XC1", 7): (1 - sens["beta1"]) * gds[7]["m1"],
        ("XC2", 7): -sens["beta2"] * gds[7]["m2"],
        ("XCPB_\\d+", 7): -sens["mirror"] * gds[7]["pair"],
        ("XTC3", 7): -gds[7]["m1"] * 8 / 16,
        ("XMC_\\d+", 0): gds[0]["leg"],
        ("XLC_mdac1_\\d+", 0): -gds[0]["leg"],
    }

    def current(name, cells, code):
        return benchrun.run(tmp_path / name, "mismatch", cells, trim=code)["imdac1_ua"]

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        base = {code: pool.submit(current, f"base{code}", text, code) for code in (0, 7)}
        moved = {case: pool.submit(current, f"{case[0][:4]}{case[1]}", moved_gates(text, case[0], GATE_STEP), case[1])
                 for case in cases}
        string = pool.submit(current, "rppd", longer_units(text, 1 + RPPD_STEP), 7)
        base = {code: future.result() for code, future in base.items()}
        for (names, code), weight in cases.items():
            simulated = (moved[(names, code)].result() / base[code] - 1) / GATE_STEP
            assert simulated == pytest.approx(weight, rel=0.3), (names, code, simulated, weight)
        simulated = string.result() / base[7] - 1
        expected = sens["resistor"] * committed.body_fraction * RPPD_STEP
        assert simulated == pytest.approx(expected, rel=0.1)


def test_string_spread_against_monte_carlo(committed, tmp_path):
    # the committed string alone, with the kit's rppd mismatch, against the term's own sigma
    samples = 400
    deck = f"""* rppd string of the core, mismatch samples at tt
.lib cornerRES.lib res_typ_mismatch
.temp 27
.include cells.spice
Iforce 0 top 20u
Xres top 0 0 biasgen_r
.control
setseed 5
repeat {samples}
mc_source
op
let string_ohm = v(top) / 20u
print string_ohm
end
.endc
.end
"""
    output = ngspice.run(str(tmp_path), deck, files={"cells.spice": benchrun.committed()})
    values = benchrun.collect(output, ["string_ohm"])["string_ohm"]
    assert len(values) == samples
    simulated = statistics.stdev(values) / statistics.mean(values)
    units, w_um, l_um = committed.r_unit.count, committed.r_unit.w_um, committed.r_unit.l_um
    expected = mismatch.resistor_sigma(w_um, l_um, units, committed.body_fraction)
    assert simulated == pytest.approx(expected, rel=0.15)
