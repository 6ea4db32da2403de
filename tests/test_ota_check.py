import pytest

from zebrabias.sizing import limits, ota_check

CORNERS = limits.corners()


@pytest.mark.parametrize("label", ["first", "feasible"])
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_hot"])
def test_plan_points_read_as_the_plan_simulated(tmp_path, label, corner):
    # the same deck that checks the sizing, on the plan's two OTA points
    point, gains = ota_check.PLAN[label]
    (vdd, expected), = [(vdd, value) for (name, vdd), value in gains.items() if name == corner]
    found = ota_check.run(point, CORNERS[corner].process, CORNERS[corner].temp, vdd,
                          ota_check.PLAN_RATIOS[corner], str(tmp_path / "run"))
    read = (found["gain_low"], found["gain_mid"], found["gain_high"])
    for plan, deck in zip(expected, read):
        assert deck == pytest.approx(plan, abs=2.0)
