import math

import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import fcota, mismatch, ota_check


class Bias:
    """A bias design of round numbers, so the OTA sizing can be tested on its own."""

    corner_ratio = {"tt": 1.0, "ss_hot": 1.13, "ss_cold": 0.755, "ff_hot": 1.485}
    terms = {7: {"core": 0.012, "M1 to trim array": 0.010, "master to mdac1 leg": 0.002},
             0: {"core": 0.012, "M1 to trim array": 0.020, "master to mdac1 leg": 0.004}}

    def leg_current_ua(self, leg, code, corner):
        return 10 * {"mdac1": 4, "mdac2": 2, "mdac3": 1}[leg] * (code + 1) / 8 * self.corner_ratio[corner]


@pytest.fixture(scope="module")
def design():
    from zebrabias.sizing import spec
    return fcota.size(spec.load("mdac1"), Bias())


# choices of a least value

@pytest.mark.parametrize("gains, expected", [
    ({"tt": [70, 68, 71], "ff_hot": [69, 72, 73]}, (68, "tt", 1)),
    ({"ff_hot": [69, 72, 73], "tt": [70, 68, 71]}, (68, "tt", 1)),
    ({"tt": [70, 71, 67.5], "ss_hot": [67.6, 80, 80]}, (67.5, "tt", 2)),
    ({"ss_hot": [67.6, 80, 80], "tt": [70, 71, 67.5]}, (67.5, "tt", 2)),
])
def test_lowest_gain_in_both_orders(gains, expected):
    assert fcota.lowest(gains) == expected


@pytest.mark.parametrize("ratios, expected", [
    ({16: 0.95, 24: 0.903, 34: 0.895, 40: 0.897}, 24),     # 0.903 is within 1 % of 0.895 (0.904)
    ({40: 0.897, 34: 0.895, 24: 0.903, 16: 0.95}, 24),
    ({16: 0.95, 24: 0.91, 34: 0.895}, 34),                 # 0.91 is not
    ({34: 0.895, 24: 0.91, 16: 0.95}, 34),
])
def test_smallest_pair_near_the_least_tau_in_both_orders(ratios, expected):
    assert fcota.smallest_near_least(ratios, 0.01) == expected
    assert fcota.smallest_near_least({}, 0.01) is None


def test_lowest_of_nothing_fails():
    with pytest.raises(ZebrabiasError):
        fcota.lowest({})


def test_fewest_fingers_for_margin(design):
    # the margin shrinks with the current density, so more fingers or a lower margin never need more
    corners = design.corners
    scales = Bias.corner_ratio
    conditions = [("ss_hot", 0.6, 0.0), ("ff_hot", 0.6, 0.0)]
    tight = fcota.fingers_for_margin(fcota.NMOS, 1, 250, conditions, 0.25, corners, scales)
    loose = fcota.fingers_for_margin(fcota.NMOS, 1, 250, conditions, 0.15, corners, scales)
    assert loose <= tight
    found = fcota.fingers_for_margin(fcota.NMOS, 1, 250, conditions, 0.25, corners, scales)
    density = 250 * 1.485 / (found * fcota.FINGER_UM)
    assert 0.6 - fcota.lookup(fcota.NMOS, corners["ff_hot"], 1, 0.6, 0.0, density)["vdsat_v"] >= 0.25
    if found > 1:
        density = 250 * 1.485 / ((found - 1) * fcota.FINGER_UM)
        worst = min(0.6 - fcota.lookup(fcota.NMOS, corners[name], 1, 0.6, 0.0, 250 * scales[name] / ((found - 1) * 10))
                    ["vdsat_v"] for name in ("ss_hot", "ff_hot"))
        assert worst < 0.25


# targets against the locked limits

def test_supply_budget_over_the_locked_row_is_refused():
    from zebrabias.sizing import spec
    with pytest.raises(ZebrabiasError, match="over the locked 2 mA"):
        fcota.size(spec.load("mdac1"), Bias(), supply_limit_ma=2.001)


def test_gain_target_under_the_locked_row_is_refused():
    from zebrabias.sizing import spec
    with pytest.raises(ZebrabiasError, match="under the locked 64 dB"):
        fcota.size(spec.load("mdac1"), Bias(), gain_target_db=63.9)


def test_bias_without_a_corner_is_refused():
    from zebrabias.sizing import spec

    class Short(Bias):
        corner_ratio = {"tt": 1.0, "ss_hot": 1.13, "ff_hot": 1.485}

    with pytest.raises(ZebrabiasError, match="ss_cold"):
        fcota.size(spec.load("mdac1"), Short())


# the sized OTA

def test_targets_met(design):
    assert design.unmet == []
    assert design.lowest_gain()[0] >= fcota.GAIN_TARGET_DB
    settle = design.settling()
    assert settle["tau"] <= fcota.SETTLING_GUARD * settle["budget"]
    assert design.supply_check()[3] >= 0
    for name, corner in design.corners.items():
        for output in (design.outputs()[0], design.outputs()[-1]):
            assert min(design.stage(corner, output)["margins"].values()) >= fcota.MARGIN_V


def test_every_device_on_the_grid(design):
    for device in list(design.devices.values()) + list(design.bias_devices().values()):
        assert device.fingers >= 1 and device.w_um == device.fingers * fcota.FINGER_UM
        assert device.l_um in (0.45, 1, 2, 3, 4)


def test_supply_spread_against_hand_sum(design):
    # every term is independent: the leg's terms move the whole supply, the OTA's own
    # mirrors only the OTA's part of it
    total, ota, _ = design.supply_ma("ff_hot")
    _, terms, _ = design.supply_spread()
    leg = [value for name, value in terms.items() if name.startswith("mdac1 leg")]
    own = [value for name, value in terms.items() if name.startswith("OTA")]
    assert leg == [0.012, 0.010, 0.002]
    hand = math.sqrt(0.012 ** 2 + 0.010 ** 2 + 0.002 ** 2 + (ota / total) ** 2 * (own[0] ** 2 + own[1] ** 2))
    assert design.supply_spread()[0] == pytest.approx(hand, rel=1e-12)


def test_mirror_term_against_pelgrom_by_hand(design):
    # reference diode and feed device at L 4 um: 7 mV um, 0.5 % um, 3 nm of W and of L
    terms = design.ota_mirror_terms()
    squares = 0.0
    for device in design.bias_devices().values():
        gm_id = fcota.lookup(fcota.NMOS, design.corners["tt"], 4, 1.0, 0.0, device.density(1.0))["gm_id"]
        area = device.w_um * 4
        squares += ((gm_id * 0.007 / math.sqrt(area)) ** 2 + (0.005 / math.sqrt(area)) ** 2
                    + (3e-9 / (device.w_um * 1e-6)) ** 2 + (3e-9 / 4e-6) ** 2)
    assert terms["reference diode to the folding bias"] == pytest.approx(math.sqrt(squares), rel=1e-9)
    assert 0.001 < terms["reference diode to the folding bias"] < 0.02
    assert mismatch.parameters(fcota.NMOS) == (0.007, 0.005, 3e-9, 3e-9)


def test_slew_against_hand_calculation(design):
    settle = design.settling()
    # each output moves on half the tail (the cascode branch carries more), so the
    # differential output slews at I_tail / C
    tail = design.tail_ua * Bias.corner_ratio["ss_hot"] * 1e-6
    assert design.device("M5").current_ua > design.tail_ua / 2
    assert settle["slew"] == pytest.approx(settle["slew_step"] * settle["c_out"] / tail, rel=1e-12)
    assert 2.0e-12 < settle["c_out"] < 4.0e-12


def test_report_marks_the_lowest_gain(design):
    text = fcota.report(design)
    assert text.count("(lowest)") == 1
    assert "every target met" in text


# the check deck

def test_check_point_refuses_missing_values():
    with pytest.raises(ZebrabiasError, match="missing"):
        ota_check.Point(l1=0.45)
