import math
import re

import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import biasgen, spec

# sg13g2_moshv_mismatch.lib of the kit: Vth (V um), mobility (um), W and L (m)
NMOS_KIT = (0.007, 0.005, 3e-9, 3e-9)
PMOS_KIT = (0.0045, 0.004, 3e-9, 3e-9)


def by_hand(kit, w_um, l_um, count, gm_id=None):
    """(Vth sigma, beta sigma) of count instances, or the current sigma at gm_id."""
    vth, mobility, dw, dl = kit
    vth_sigma = vth / math.sqrt(w_um * l_um * count)
    beta_sigma = math.sqrt((mobility ** 2 / (w_um * l_um) + (dw / (w_um * 1e-6)) ** 2
                            + (dl / (l_um * 1e-6)) ** 2) / count)
    if gm_id is None:
        return vth_sigma, beta_sigma
    return math.sqrt((gm_id * vth_sigma) ** 2 + beta_sigma ** 2)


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
    sensitivity = {"vth1": 9.5, "vth2": -9.6, "beta1": -1.5, "beta2": 0.9, "mirror": 2.5}
    gm_id = {"m1": 6.4, "mirror": 2.2, "leg": 6.2}
    terms = biasgen.spread_terms((1.2, 4), 2, sensitivity, gm_id, 16, 64)

    m1_vth, m1_beta = by_hand(NMOS_KIT, 1.2, 4, 16)
    m2_vth, m2_beta = by_hand(NMOS_KIT, 1.2, 4, 64)
    side = by_hand(PMOS_KIT, 8, 8, 2, 2.2)
    master = by_hand(PMOS_KIT, 8, 8, 2, 6.2)
    leg = by_hand(PMOS_KIT, 8, 8, 4, 6.2)
    hand = {
        "M1": math.hypot((9.5 + 6.4) * m1_vth, (-1.5 - 1) * m1_beta),
        "M2": math.hypot(9.6 * m2_vth, 0.9 * m2_beta),
        "top mirror": 2.5 * math.sqrt(2) * side,
        "trim array": by_hand(NMOS_KIT, 1.2, 4, 2, 6.4),
        "master to leg": math.hypot(master, leg),
    }
    assert terms.keys() == hand.keys()
    for name in hand:
        assert terms[name] == pytest.approx(hand[name], rel=1e-9), name


def test_mdac1_sigma_against_printed_figures(committed):
    # the terms recomputed from the gm/Id and sensitivities that the report prints, to its digits
    text = committed.report()
    sensitivity = re.search(r"M1 Vth ([-+.\d]+) %/mV, M2 Vth ([-+.\d]+) %/mV, M1 beta ([-+.\d]+) %/%, "
                            r"M2 beta ([-+.\d]+) %/%, mirror gain ([-+.\d]+) %/%", text)
    assert sensitivity, text
    vth1, vth2, beta1, beta2, mirror = (float(value) for value in sensitivity.groups())
    width, length = biasgen.DESIGN[:2]
    m1_vth, m1_beta = by_hand(NMOS_KIT, width, length, 16)
    m2_vth, m2_beta = by_hand(NMOS_KIT, width, length, 64)
    for code, trim in ((0, 2), (7, 16)):
        printed = re.search(rf"code {code}: M1 and trim array (\d+\.\d+), top mirror (\d+\.\d+), leg unit (\d+\.\d+)", text)
        assert printed, text
        m1, top, leg = (float(value) for value in printed.groups())
        terms = [
            math.hypot((vth1 * 10 + m1) * m1_vth, (beta1 - 1) * m1_beta),
            math.hypot(vth2 * 10 * m2_vth, beta2 * m2_beta),
            abs(mirror) * math.sqrt(2) * by_hand(PMOS_KIT, 8, 8, 2, top),
            by_hand(NMOS_KIT, width, length, trim, m1),
            math.hypot(by_hand(PMOS_KIT, 8, 8, 2, leg), by_hand(PMOS_KIT, 8, 8, 4, leg)),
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

