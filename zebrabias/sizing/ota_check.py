"""Run the OTA sizing check deck (benches/sizing/ota.cir) on a set of sizes."""

from .. import paths
from ..errors import ZebrabiasError
from . import fcota, ngspice

DECK = paths.path("benches", "sizing", "ota.cir")
FIGURES = ("gain_low", "gain_mid", "gain_high", "supply_ma", "vod_low", "vod_mid", "vod_high",
           "cm_low", "cm_mid", "cm_high", "tail_v")


class Point:
    """Sizes and bias of one OTA core as the check deck takes them: L (um) and
    fingers of 10 um for l1/n1 (pair), lt/nt (tail), l3/n3, l5/n5, l7/n7, l9/n9,
    tt currents it (tail), ic (cascode branch), i3 (folding source) in A, and
    the bias voltages fold_v, sink_v, vcm, vin and cmfb0, and the share of a
    finger that the cascode and CMFB replicas take (replica)."""

    def __init__(self, **values):
        wanted = ("l1", "n1", "lt", "nt", "l3", "n3", "l5", "n5", "l7", "n7", "l9", "n9",
                  "it", "ic", "i3", "fold_v", "sink_v", "vcm", "vin", "cmfb0", "replica")
        missing = [name for name in wanted if name not in values]
        unknown = [name for name in values if name not in wanted]
        if missing or unknown:
            raise ZebrabiasError(f"check point: missing {missing}, unknown {unknown}")
        self.values = values

    def include(self):
        return "".join(f".param {name}={value:.9g}\n" for name, value in self.values.items())


def from_design(design):
    """The check point of a design of zebrabias.sizing.fcota."""
    d = design.devices
    return Point(l1=d["M1"].l_um, n1=d["M1"].fingers, lt=d["MT"].l_um, nt=d["MT"].fingers,
                 l3=d["M3"].l_um, n3=d["M3"].fingers, l5=d["M5"].l_um, n5=d["M5"].fingers,
                 l7=d["M7"].l_um, n7=d["M7"].fingers, l9=d["M9"].l_um, n9=d["M9"].fingers,
                 it=design.tail_ua * 1e-6, ic=d["M5"].current_ua * 1e-6, i3=d["M3"].current_ua * 1e-6,
                 fold_v=design.fold_v, sink_v=design.sink_v, vcm=design.spec["vcm_v"],
                 vin=design.spec["vin_cm_v"], cmfb0=0.8, replica=fcota.REPLICA["M5"])


def run(point, process, temp, vdd, scale, folder):
    """Gains at differential outputs of -0.5, 0 and +0.5 V (dB), supply (mA) and the
    operating figures of one corner."""
    try:
        deck = open(DECK).read()
    except OSError as error:
        raise ZebrabiasError(f"cannot read the check deck {DECK}: {error.strerror}") from None
    corner = (f".lib cornerMOShv.lib mos_{process}\n.option temp={temp:g}\n"
              f".param vdd={vdd:g} scale={scale:.9g}\n")
    text = ngspice.run(folder, deck, name="ota.cir", files={"corner.inc": corner, "sizes.inc": point.include()})
    found = ngspice.values(text, FIGURES, where=f"{folder}/ngspice.log")
    for name, target in (("vod_low", -0.5), ("vod_mid", 0.0), ("vod_high", 0.5)):
        if abs(found[name] - target) > 0.01:
            raise ZebrabiasError(f"the check deck's DC loop left {name} at {found[name]:.3f} V, not {target} V")
    for name in ("cm_low", "cm_mid", "cm_high"):
        if abs(found[name] - point.values["vcm"]) > 0.02:
            raise ZebrabiasError(f"the check deck's common-mode servo left {name} at {found[name]:.3f} V")
    return found


# The plan's two OTA points (its fcota section) as it biased them, and the gains it
# simulated at differential outputs of -0.5 / 0 / +0.5 V, (corner, vdd): gains.
# The bias currents follow the core's simulated corner ratios.
PLAN_RATIOS = {"tt": 1.0, "ss_hot": 1.145, "ss_cold": 0.745, "ff_hot": 1.51}
PLAN = {
    "first": (
        Point(l1=0.6, n1=12, lt=1, nt=12, l3=2, n3=32, l5=1, n5=16, l7=1.5, n7=4.8, l9=3, n9=6.4,
              it=540e-6, ic=270e-6, i3=540e-6, fold_v=0.5, sink_v=0.5, vcm=1.4, vin=1.2, cmfb0=0.8, replica=1.0),
        {("tt", 3.3): (78.6, 79.7, 78.6), ("ss_hot", 3.0): (63.0, 65.7, 63.0),
         ("ss_cold", 3.0): (84.7, 85.3, 84.7), ("ff_hot", 3.3): (60.0, 63.2, 60.0)},
    ),
    "feasible": (
        Point(l1=0.45, n1=16, lt=1, nt=20, l3=2, n3=32, l5=1, n5=16, l7=1, n7=10, l9=2, n9=16,
              it=450e-6, ic=248e-6, i3=464e-6, fold_v=0.7, sink_v=0.6, vcm=1.4, vin=1.2, cmfb0=0.8, replica=1.0),
        {("tt", 3.3): (81.2, 81.8, 81.2), ("ss_hot", 3.0): (76.3, 78.3, 76.3),
         ("ss_cold", 3.0): (81.4, 82.1, 81.4), ("ff_hot", 3.6): (78.3, 79.4, 78.3)},
    ),
}
