import copy
import math

import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import relations

# input pair and output figures that give b = 2.3 and p = 0.22 with Cs = 1 pF
CDD = 0.05e-12
CGG = 0.20e-12
CGD = 0.02e-12


def variant(values, **changes):
    values = copy.deepcopy(values)
    values.update(changes)
    return values


# Gain, eq. (3.29)

def test_gain_bound(mdac):
    assert relations.min_gain(mdac) == pytest.approx(1024, rel=1e-12)  # 2^(9-1) * (1 + 1/1)^2 = 256 * 4
    assert relations.min_gain_db(mdac) == pytest.approx(60.2, abs=0.01)  # 20 log10(1024) = 60.206

    n_left_11 = variant(mdac, n_left=11)
    assert relations.min_gain(n_left_11) == pytest.approx(4096, rel=1e-12)  # 2^10 * 4
    assert relations.min_gain_db(n_left_11) == pytest.approx(72.25, abs=0.01)  # 20 log10(4096) = 72.247

    half_feedback = variant(mdac, cf_pf=0.5)
    assert relations.min_gain(half_feedback) == pytest.approx(2304, rel=1e-12)  # 256 * (1 + 2)^2


# Settling, eqs. (3.28) and (3.30)

def test_settling_bound(mdac):
    # 20 ns / (10 ln 2) = 20 / 6.9315
    assert relations.max_tau(mdac) == pytest.approx(2.885e-9, rel=1e-3)
    # 20 ns / (12 ln 2) = 20 / 8.3178
    assert relations.max_tau(variant(mdac, n_left=11)) == pytest.approx(2.404e-9, rel=1e-3)


def test_loading(mdac):
    # b = (2 + 0.25 + 0.05) / 1, p = (0.2 + 1 * 0.02 + 0) / 1
    assert relations.loading(mdac, CDD, CGG, CGD) == pytest.approx((1.0, 2.3, 0.22), rel=1e-9)


def test_tau_gm(mdac):
    # 1 pF * ((1 + 2.3)(1 + 0.22) + 1 * 2.3) / 1 = 4.026 + 2.3
    assert relations.tau_gm(mdac, CDD, CGG, CGD) == pytest.approx(6.326e-12, rel=1e-9)
    # 6.326 pF / 2.885 ns
    assert relations.settling_gm(mdac, CDD, CGG, CGD) == pytest.approx(2.193e-3, rel=1e-3)
    # 6.326 pF / 2.19 mS
    assert relations.tau(mdac, 2.19e-3, CDD, CGG, CGD) == pytest.approx(2.889e-9, rel=1e-3)

    # p = (0.2 + 2 * 0.02 + 0.03) / 1 = 0.27, so 3.3 * 1.27 + 2.3 = 6.491 pF
    assert relations.tau_gm(mdac, CDD, CGG, CGD, miller_gain=2, cswitch=0.03e-12) == pytest.approx(6.491e-12, rel=1e-9)
    # a = 0.5: 1 pF * ((0.5 + 2.3)(1.22) + 0.5 * 2.3) / 0.5 = (3.416 + 1.15) / 0.5
    assert relations.tau_gm(variant(mdac, cf_pf=0.5), CDD, CGG, CGD) == pytest.approx(9.132e-12, rel=1e-9)


def test_settling_gm_meets_bound(mdac):
    gm = relations.settling_gm(mdac, CDD, CGG, CGD)
    assert relations.tau(mdac, gm, CDD, CGG, CGD) == pytest.approx(relations.max_tau(mdac), rel=1e-12)


# Noise, eq. (3.30)

def test_sampling_cap(mdac):
    # 3 * 1.380649e-23 * 300 * 2^18 / 1^2 = 1.2426e-20 * 262144
    assert relations.min_sampling_cap(mdac) == pytest.approx(3.26e-15, rel=2e-3)
    # 1.2426e-20 * 2^22 = 1.2426e-20 * 4194304
    assert relations.min_sampling_cap(variant(mdac, resolution_bits=12)) == pytest.approx(52.1e-15, rel=2e-3)


# Power and scaling, eqs. (4.4) and (4.5)

def test_stage_power(mdac):
    power, current = relations.stage_power(mdac, gm=2.7e-3, gm_id=12, k=4)
    assert current == pytest.approx(225e-6, rel=1e-9)  # 2.7 mS / 12 per V
    assert power == pytest.approx(2.97e-3, rel=1e-9)  # 4 * 3.3 V * 225 uA

    power, _ = relations.stage_power(mdac, gm=2.7e-3, gm_id=12, k=4, vdd="max")
    assert power == pytest.approx(3.24e-3, rel=1e-9)  # 4 * 3.6 V * 225 uA


def test_total_power_ratio(mdac):
    # n = (10 - 1) / (2 - 1) = 9 stages
    # (1 - 2^-9) / (1 - 2^-1) * 1 + 9 * (2^2 - 2) = 1.99609 + 18
    assert relations.total_power_ratio(mdac, power_ratio=1) == pytest.approx(19.99609, rel=1e-6)
    # (1 - 4^-9) / (1 - 4^-1) * 1 + 18 = 1.333328 + 18
    assert relations.total_power_ratio(mdac, power_ratio=1, scale=4) == pytest.approx(19.33333, rel=1e-6)


def test_scaling(mdac):
    assert relations.stage_scale(mdac) == 2
    assert relations.stage_scale(variant(mdac, stage_bits=2.5, n_left=8)) == 4
    assert relations.scale_down(1e-12, 2, 3) == pytest.approx([1e-12, 0.5e-12, 0.25e-12], rel=1e-12)
    assert relations.leg_units(4, 2) == [4, 2, 1]


def test_leg_units_must_be_whole():
    with pytest.raises(ZebrabiasError, match="stage 2"):
        relations.leg_units(3, 2)
    with pytest.raises(ZebrabiasError, match="stage 4"):
        relations.leg_units(4, 2, 4)


def test_committed_legs_follow_scaling(mdac, biasgen):
    assert relations.check_legs(biasgen, mdac) == {"mdac1": 4, "mdac2": 2, "mdac3": 1}

    wrong = variant(biasgen, legs={"mdac1": 4, "mdac2": 2, "mdac3": 2})
    with pytest.raises(ZebrabiasError, match="leg mdac3"):
        relations.check_legs(wrong, mdac)


# Limits of the arguments

def test_device_limits(mdac):
    relations.tau(mdac, 1e-12, 1e-18, 1e-18, 1e-18, miller_gain=0, cswitch=0)
    for name, arguments in [
        ("gm", (0, CDD, CGG, CGD)),
        ("gm", (True, CDD, CGG, CGD)),
        ("gm", ("2m", CDD, CGG, CGD)),
        ("cdd", (1e-3, 0, CGG, CGD)),
        ("cgg", (1e-3, CDD, 0, CGD)),
        ("cgd", (1e-3, CDD, CGG, 0)),
        ("cgd", (1e-3, CDD, CGG, math.inf)),
    ]:
        with pytest.raises(ZebrabiasError, match=name):
            relations.tau(mdac, *arguments)

    with pytest.raises(ZebrabiasError, match="miller_gain"):
        relations.tau(mdac, 1e-3, CDD, CGG, CGD, miller_gain=-0.01)
    with pytest.raises(ZebrabiasError, match="cswitch"):
        relations.tau(mdac, 1e-3, CDD, CGG, CGD, cswitch=-1e-18)


def test_power_limits(mdac):
    relations.stage_power(mdac, gm=1e-12, gm_id=1e-6, k=1)
    with pytest.raises(ZebrabiasError, match="k must"):
        relations.stage_power(mdac, gm=2.7e-3, gm_id=12, k=0.999)
    with pytest.raises(ZebrabiasError, match="gm_id"):
        relations.stage_power(mdac, gm=2.7e-3, gm_id=0, k=4)
    with pytest.raises(ZebrabiasError, match="gm must"):
        relations.stage_power(mdac, gm=-2.7e-3, gm_id=12, k=4)
    with pytest.raises(ZebrabiasError, match="vdd"):
        relations.stage_power(mdac, gm=2.7e-3, gm_id=12, k=4, vdd="nom")


def test_scaling_limits(mdac):
    relations.total_power_ratio(mdac, power_ratio=1e-6, scale=1.01)
    with pytest.raises(ZebrabiasError, match="scale"):
        relations.total_power_ratio(mdac, power_ratio=1, scale=1)
    with pytest.raises(ZebrabiasError, match="power_ratio"):
        relations.total_power_ratio(mdac, power_ratio=0)

    assert relations.leg_units(4, 1) == [4, 4, 4]
    with pytest.raises(ZebrabiasError, match="scale"):
        relations.leg_units(4, 0.99)
    with pytest.raises(ZebrabiasError, match="first_units"):
        relations.leg_units(0, 2)


def test_spec_without_key_refused(mdac, biasgen):
    with pytest.raises(ZebrabiasError, match="no key t2_ns"):
        relations.max_tau(biasgen)
    with pytest.raises(ZebrabiasError, match="cs_pf"):
        relations.min_gain(variant(mdac, cs_pf=0))
