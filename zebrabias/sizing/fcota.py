"""Sizes of the folded-cascode OTA of MDAC1 from the relations and the gm/Id table.

The OTA has an NMOS input pair on an NMOS tail, PMOS folding sources (M3, M4)
and cascodes (M5, M6) above the outputs, and NMOS cascodes (M7, M8) and sinks
(M9, M10) below them. size() picks the tail current and the pair for settling
at ss_hot against supply at ff_hot, then the devices that set Rout for gain at
both ends of the swing, and estimates every figure at every sign-off corner.
"""

import functools
import math

from ..errors import ZebrabiasError
from . import gmid, limits, mismatch, relations
from . import spec as specs

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
FINGER_UM = 10           # the table's finger; every device is drawn from such fingers
PAIR_L = 0.45            # shortest L: most gm for the pair's Cgg
TAIL_L = 1
CASCODE_SHARE = 0.55     # each cascode branch over the tail: a little over half
FOLD_VDS = 0.7           # across the folding sources, held by their cascode bias
SINK_VDS = 0.6           # across the sinks, held by the NMOS cascode bias
MARGIN_V = 0.2           # Vds - Vdsat of every Rout device, every corner and swing end
TAIL_MARGIN_V = 0.1
SWITCH_PF = 0.1          # switches and wiring on each summing node
# The tail and the folding sources are mirrored from one finger of their own. The
# cascode gates and the CMFB reference only need a voltage, so their replicas are
# a quarter finger and carry a quarter of a finger's current.
REPLICA = {"MT": 1.0, "M3": 1.0, "M5": 0.25, "M7": 0.25, "M9": 0.25}
SETTLING_GUARD = 0.9     # tau is sized to this share of its budget
# Past about 24 fingers tau hardly falls while Cgg keeps growing, so the smallest
# pair within 1 % of the least tau at a given current is taken.
PAIR_BAND = 0.01
GAIN_TARGET_DB = 67
# The leg feeds an NMOS reference diode, and an NMOS device of the same size class
# feeds the folding-source replica. Both are long and in strong inversion, so the
# mirror that sets the supply matches well.
BIAS_L = 4
BIAS_DENSITY = 1.0       # uA/um, gm/Id about 6.5 at tt
ROUT_L = (1, 2, 3)
CURRENTS_UA = range(250, 701, 10)
PAIR_FINGERS = range(4, 41)
MAX_FINGERS = 80
LEG = "mdac1"
LEG_CODE = 7


class Device:
    """One transistor of the OTA: fingers of FINGER_UM, its tt current."""

    def __init__(self, name, dev, l_um, fingers, current_ua, role):
        self.name = name
        self.dev = dev
        self.l_um = l_um
        self.fingers = fingers
        self.current_ua = current_ua
        self.role = role

    @property
    def w_um(self):
        return self.fingers * FINGER_UM

    def density(self, scale):
        return self.current_ua * scale / self.w_um


@functools.lru_cache(maxsize=200000)
def _point(dev, process, temp, l_um, vds, vsb, density):
    return gmid.point(dev, process, temp, l_um, vds, vsb, id_ua_um=density)


def lookup(dev, corner, l_um, vds, vsb, density):
    """Table figures at a corner; Vds is held to the swept 0.2 to 1.5 V, and outside
    it the figures of the nearest end are used (the gds of the far end is the higher)."""
    vds = min(max(vds, 0.2), 1.5) if l_um in ROUT_L else 1.0
    return _point(dev, corner.process, corner.temp, l_um, round(vds, 6), round(vsb, 6), round(density, 9))


class Design:
    """The chosen sizes and every estimate; see report()."""

    def __init__(self, spec, bias, corners, devices, tail_ua, supply_limit_ma, gain_target_db):
        self.spec = spec
        self.bias = bias
        self.corners = corners
        self.devices = devices
        self.tail_ua = tail_ua
        self.supply_limit_ma = supply_limit_ma
        self.gain_target_db = gain_target_db
        self.unmet = []
        self.fold_v = FOLD_VDS
        self.sink_v = SINK_VDS

    def device(self, name):
        return self.devices[name]

    # operating points

    def scale(self, corner):
        return self.bias.corner_ratio[corner.name]

    def outputs(self):
        swing = self.spec["full_scale_vpp"] / 4
        vcm = self.spec["vcm_v"]
        return (vcm - swing, vcm, vcm + swing)

    def node_voltages(self, corner, vdd=None):
        """Tail node and pair Vgs at a corner, with the pair's body effect."""
        vdd = corner.vdd if vdd is None else vdd
        pair = self.device("M1")
        first = lookup(NMOS, corner, PAIR_L, 1.0, 0.0, pair.density(self.scale(corner)))
        vgs = first["vgs_v"]
        tail = self.spec["vin_cm_v"] - vgs
        # body effect of the pair, from the threshold shift at L = 1 um where Vsb is swept
        for _ in range(4):
            shift = _body_shift(corner, max(tail, 0.0))
            tail = self.spec["vin_cm_v"] - vgs - shift
        return tail, vgs + shift, first

    def stage(self, corner, output, vdd=None):
        """Small-signal figures of one half circuit at a corner and output voltage."""
        vdd = corner.vdd if vdd is None else vdd
        scale = self.scale(corner)
        devices = self.devices
        _, _, pair = self.node_voltages(corner, vdd)
        fold = lookup(PMOS, corner, devices["M3"].l_um, FOLD_VDS, 0.0, devices["M3"].density(scale))
        pcas = lookup(PMOS, corner, devices["M5"].l_um, vdd - FOLD_VDS - output, FOLD_VDS,
                      devices["M5"].density(scale))
        ncas = lookup(NMOS, corner, devices["M7"].l_um, output - SINK_VDS, SINK_VDS, devices["M7"].density(scale))
        sink = lookup(NMOS, corner, devices["M9"].l_um, SINK_VDS, 0.0, devices["M9"].density(scale))

        amps = {name: devices[name].current_ua * scale * 1e-6 for name in ("M1", "M3", "M5", "M7", "M9")}
        gm1 = pair["gm_id"] * amps["M1"]
        gds1 = pair["gds_id"] * amps["M1"]
        gds3 = fold["gds_id"] * amps["M3"]
        gm5 = (pcas["gm_id"] + pcas["gmb_id"]) * amps["M5"]
        gds5 = pcas["gds_id"] * amps["M5"]
        gm7 = (ncas["gm_id"] + ncas["gmb_id"]) * amps["M7"]
        gds7 = ncas["gds_id"] * amps["M7"]
        gds9 = sink["gds_id"] * amps["M9"]
        below = 1 / gds7 + 1 / gds9 + gm7 / (gds7 * gds9)
        folding = 1 / (gds1 + gds3)
        above = 1 / gds5 + folding + gm5 * folding / gds5
        rout = below * above / (below + above)
        return {
            "gain_db": 20 * math.log10(gm1 * rout),
            "gm1": gm1,
            "rout_below": below,
            "rout_above": above,
            "margins": {
                "M3": FOLD_VDS - fold["vdsat_v"],
                "M5": vdd - FOLD_VDS - output - pcas["vdsat_v"],
                "M7": output - SINK_VDS - ncas["vdsat_v"],
                "M9": SINK_VDS - sink["vdsat_v"],
            },
            "pair": pair,
        }

    def tail_margin(self, corner):
        tail_v, _, _ = self.node_voltages(corner)
        tail = self.device("MT")
        found = lookup(NMOS, corner, tail.l_um, max(tail_v, 0.2), 0.0, tail.density(self.scale(corner)))
        return tail_v - found["vdsat_v"], tail_v

    def gains(self):
        """{corner: [gain at each output]} in dB."""
        return {name: [self.stage(corner, output)["gain_db"] for output in self.outputs()]
                for name, corner in self.corners.items()}

    def lowest_gain(self):
        return lowest(self.gains())

    # settling

    def settling(self, corner_name="ss_hot"):
        corner = self.corners[corner_name]
        scale = self.scale(corner)
        spec = self.spec
        pair, pcas_dev, ncas_dev = self.device("M1"), self.device("M5"), self.device("M7")
        first = self.stage(corner, spec["vcm_v"])["pair"]
        vcm = spec["vcm_v"]
        pcas = lookup(PMOS, corner, pcas_dev.l_um, corner.vdd - FOLD_VDS - vcm, FOLD_VDS, pcas_dev.density(scale))
        ncas = lookup(NMOS, corner, ncas_dev.l_um, vcm - SINK_VDS, SINK_VDS, ncas_dev.density(scale))
        cgg = first["cgg_ff_um"] * pair.w_um * 1e-15
        cgd = first["cgd_ff_um"] * pair.w_um * 1e-15
        cdd = (pcas["cdd_ff_um"] * pcas_dev.w_um + ncas["cdd_ff_um"] * ncas_dev.w_um) * 1e-15
        switch = SWITCH_PF * 1e-12
        a, b, p = relations.loading(spec, cdd, cgg, cgd, cswitch=switch)
        gm = first["gm_id"] * pair.current_ua * scale * 1e-6
        tau = relations.tau(spec, gm, cdd, cgg, cgd, cswitch=switch)
        needed_gm = relations.settling_gm(spec, cdd, cgg, cgd, cswitch=switch)

        # slewing: each output moves on half the tail until the input error falls into the pair's linear range
        cs = spec["cs_pf"] * 1e-12
        beta = a / (a + 1 + p)
        c_out = (spec["load_pf"] + spec["cmfb_pf"]) * 1e-12 + cdd + a * cs * (1 + p) / (a + 1 + p)
        linear = 2 * math.sqrt(2) / first["gm_id"]
        step = max(0.0, spec["full_scale_vpp"] - linear / beta)
        # each output slews on half the tail, or on its cascode branch if that is less
        per_output = min(self.tail_ua / 2, self.device("M5").current_ua) * scale * 1e-6
        slew = step * c_out / (2 * per_output)
        window = spec["t2_ns"] * 1e-9
        budget = (window - slew) / ((spec["n_left"] + 1) * math.log(2))
        return {"corner": corner_name, "gm": gm, "needed_gm": needed_gm, "tau": tau, "budget": budget,
                "slew": slew, "slew_step": step, "slew_current": per_output, "c_out": c_out, "beta": beta, "a": a, "b": b, "p": p,
                "gm_id": first["gm_id"], "cgg": cgg}

    # supply and its spread

    def bias_branches_ua(self):
        """The replica branches that bias the gates, at tt."""
        return sum(self.device(name).current_ua / self.device(name).fingers * share
                   for name, share in REPLICA.items())

    def supply_ma(self, corner_name="ff_hot"):
        """OTA with its leg at the corner's currents, nominal."""
        scale = self.bias.corner_ratio[corner_name]
        ota = 2 * self.device("M3").current_ua + self.bias_branches_ua()
        leg = self.bias.leg_current_ua(LEG, LEG_CODE, "tt")
        return scale * (ota + leg) / 1000, scale * ota / 1000, scale * leg / 1000

    def bias_devices(self):
        """The reference diode fed by the leg and the device that feeds the folding replica."""
        leg_ua = self.bias.leg_current_ua(LEG, LEG_CODE, "tt")
        feed_ua = self.device("M3").current_ua / self.device("M3").fingers

        def fingers(current_ua):
            return max(1, round(current_ua / BIAS_DENSITY / FINGER_UM))

        return {
            "MR": Device("MR", NMOS, BIAS_L, fingers(leg_ua), leg_ua, "reference diode, fed by the mdac1 leg"),
            "MF3": Device("MF3", NMOS, BIAS_L, fingers(feed_ua), feed_ua, "feeds the folding-source replica"),
        }

    def ota_mirror_terms(self):
        """Relative sigma of the OTA's supply from its own mirrors, at tt."""
        corner = self.corners["tt"]
        fold = self.device("M3")
        bias = self.bias_devices()
        sigmas = {}
        for name, device in bias.items():
            found = lookup(NMOS, corner, device.l_um, 1.0, 0.0, device.density(1.0))
            sigmas[name] = mismatch.device_sigma(NMOS, device.w_um, device.l_um, 1, found["gm_id"])
        folding = lookup(PMOS, corner, fold.l_um, FOLD_VDS, 0.0, fold.density(1.0))
        return {
            "reference diode to the folding bias": mismatch.pair_sigma(sigmas["MR"], sigmas["MF3"]),
            "folding replica to M3, M4": mismatch.pair_sigma(
                mismatch.device_sigma(PMOS, FINGER_UM, fold.l_um, 1, folding["gm_id"]),
                mismatch.device_sigma(PMOS, FINGER_UM, fold.l_um, 2 * fold.fingers, folding["gm_id"])),
        }

    def supply_spread(self):
        """(one-sigma relative spread of the supply, its terms)."""
        total, ota, leg = self.supply_ma("ff_hot")
        terms = {f"mdac1 leg, {name}": value for name, value in self.bias.terms[LEG_CODE].items()}
        mdac1 = mismatch.total(self.bias.terms[LEG_CODE].values())
        own = self.ota_mirror_terms()
        spread = math.sqrt(mdac1 ** 2 + (ota / total) ** 2 * mismatch.total(own.values()) ** 2)
        terms.update({f"OTA, {name}": value for name, value in own.items()})
        return spread, terms, mdac1

    def supply_check(self):
        total, _, _ = self.supply_ma("ff_hot")
        spread, _, _ = self.supply_spread()
        high = total * (1 + 3 * spread)
        return total, spread, high, self.supply_limit_ma - high


def _body_shift(corner, vsb):
    """Threshold shift of an nmos at Vsb, read at L = 1 um where the table has Vsb."""
    vsb = min(vsb, 0.7)
    density = 1.0
    at_zero = _point(NMOS, corner.process, corner.temp, 1, 1.0, 0.0, density)["vth_v"]
    at_vsb = _point(NMOS, corner.process, corner.temp, 1, 1.0, round(vsb, 6), density)["vth_v"]
    return at_vsb - at_zero


def smallest_near_least(ratios, band):
    """The least key whose value is within band of the least value; None when empty."""
    if not ratios:
        return None
    least = min(ratios.values())
    return min(key for key, value in ratios.items() if value <= least * (1 + band))


def lowest(gains):
    """(gain, corner, output index) of the lowest gain; the first one found on a tie."""
    found = None
    for corner, values in gains.items():
        for index, value in enumerate(values):
            if found is None or value < found[0]:
                found = (value, corner, index)
    if found is None:
        raise ZebrabiasError("no gain to choose from")
    return found


def fingers_for_margin(dev, l_um, current_ua, conditions, margin, corners, scales):
    """Fewest fingers whose Vds - Vdsat stays at margin or above in every (corner, Vds, Vsb)."""
    for fingers in range(1, MAX_FINGERS + 1):
        try:
            ok = all(vds - lookup(dev, corners[name], l_um, vds, vsb,
                                  current_ua * scales[name] / (fingers * FINGER_UM))["vdsat_v"] >= margin
                     for name, vds, vsb in conditions)
        except ZebrabiasError:
            ok = False
        if ok:
            return fingers
    return None


def size(spec, bias, supply_limit_ma=None, gain_target_db=GAIN_TARGET_DB, limits_path=limits.LIMITS):
    """Size the OTA; bias is the bias generator's design (corner_ratio, terms,
    leg_current_ua). Targets above the locked limits are refused."""
    if not isinstance(spec, dict):
        raise ZebrabiasError(f"spec must be the dict of spec.load('mdac1'), not {spec!r}")
    specs.check({key: dict(value) if isinstance(value, dict) else value for key, value in spec.items()}, "mdac")
    corners = limits.corners(limits_path)
    missing = [name for name in ("tt", "ss_hot", "ss_cold", "ff_hot") if name not in corners]
    if missing:
        raise ZebrabiasError(f"the locked limits lack the corners {', '.join(missing)}")
    corners = {name: corners[name] for name in ("tt", "ss_hot", "ss_cold", "ff_hot")}
    locked_supply = limits.row("supply_current", "max", limits_path)
    locked_gain = limits.row("dc_gain", "min", limits_path)
    if supply_limit_ma is None:
        supply_limit_ma = locked_supply
    if supply_limit_ma > locked_supply:
        raise ZebrabiasError(f"a supply budget of {supply_limit_ma:g} mA is over the locked {locked_supply:g} mA")
    if gain_target_db < locked_gain:
        raise ZebrabiasError(f"a gain target of {gain_target_db:g} dB is under the locked {locked_gain:g} dB")
    missing = [name for name in corners if name not in bias.corner_ratio]
    if missing:
        raise ZebrabiasError(f"the bias design has no current ratio for {', '.join(missing)}")

    scales = {name: bias.corner_ratio[name] for name in corners}
    design = None
    chosen = None
    # the pair and the tail current: the least current that settles at ss_hot with the guard
    for tail_ua in CURRENTS_UA:
        ratios = {}
        for fingers in PAIR_FINGERS:
            candidate = _draft(spec, bias, corners, tail_ua, fingers, supply_limit_ma, gain_target_db)
            try:
                settle = candidate.settling()
            except ZebrabiasError:
                continue
            ratios[fingers] = settle["tau"] / settle["budget"]
        best = smallest_near_least(ratios, PAIR_BAND)
        if best is not None and ratios[best] <= SETTLING_GUARD:
            chosen = (tail_ua, best)
            break
    if chosen is None:
        chosen = (CURRENTS_UA[-1], best if best is not None else PAIR_FINGERS[-1])
    design = _draft(spec, bias, corners, chosen[0], chosen[1], supply_limit_ma, gain_target_db)
    _size_rout(design, scales)
    _size_tail(design, scales)

    settle = design.settling()
    if settle["tau"] > settle["budget"] * SETTLING_GUARD:
        design.unmet.append(f"settling: tau {settle['tau'] * 1e9:.3f} ns at ss_hot against "
                            f"{SETTLING_GUARD:g} x {settle['budget'] * 1e9:.3f} ns; limited by the largest tail "
                            f"current searched, {CURRENTS_UA[-1]} uA")
    gain, where, index = design.lowest_gain()
    if gain < gain_target_db:
        design.unmet.append(f"dc gain: lowest {gain:.1f} dB at {where}, output {design.outputs()[index]:g} V, "
                            f"against {gain_target_db:g} dB")
    _, _, high, margin = design.supply_check()
    if margin < 0:
        design.unmet.append(f"supply: {high:.3f} mA at mean plus 3 sigma at ff_hot, over {supply_limit_ma:g} mA")
    return design


def _draft(spec, bias, corners, tail_ua, pair_fingers, supply_limit_ma, gain_target_db):
    """A design at a tail current and pair size, the other devices at starting densities."""
    pair_ua = tail_ua / 2
    branch_ua = tail_ua * CASCODE_SHARE
    fold_ua = pair_ua + branch_ua

    def fingers(current_ua, density):
        return max(1, math.ceil(current_ua / density / FINGER_UM))

    devices = {
        "M1": Device("M1", NMOS, PAIR_L, pair_fingers, pair_ua, "input pair"),
        "M2": Device("M2", NMOS, PAIR_L, pair_fingers, pair_ua, "input pair"),
        "MT": Device("MT", NMOS, TAIL_L, fingers(tail_ua, 2.25), tail_ua, "tail"),
        "M3": Device("M3", PMOS, 2, fingers(fold_ua, 1.45), fold_ua, "folding source"),
        "M5": Device("M5", PMOS, 1, fingers(branch_ua, 1.55), branch_ua, "PMOS cascode"),
        "M7": Device("M7", NMOS, 1, fingers(branch_ua, 2.5), branch_ua, "NMOS cascode"),
        "M9": Device("M9", NMOS, 2, fingers(branch_ua, 1.55), branch_ua, "sink"),
    }
    for first, second in (("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10")):
        source = devices[first]
        devices[second] = Device(second, source.dev, source.l_um, source.fingers, source.current_ua, source.role)
    return Design(spec, bias, corners, devices, tail_ua, supply_limit_ma, gain_target_db)


def _swing_conditions(design, name):
    """(corner, Vds, Vsb) at both ends of the swing for a device that sets Rout."""
    conditions = []
    for corner_name, corner in design.corners.items():
        for output in (design.outputs()[0], design.outputs()[-1]):
            if name == "M3":
                conditions.append((corner_name, FOLD_VDS, 0.0))
            elif name == "M5":
                conditions.append((corner_name, min(corner.vdd - FOLD_VDS - output, 1.5), FOLD_VDS))
            elif name == "M7":
                conditions.append((corner_name, output - SINK_VDS, SINK_VDS))
            else:
                conditions.append((corner_name, SINK_VDS, 0.0))
    return conditions


def _size_rout(design, scales):
    """Every L of 1, 2 and 3 um for the four Rout devices, each at the fewest fingers
    that keep MARGIN_V; the least gate area that meets the gain target wins."""
    names = ("M3", "M5", "M7", "M9")
    options = {}
    for name in names:
        device = design.device(name)
        conditions = _swing_conditions(design, name)
        options[name] = []
        for l_um in ROUT_L:
            count = fingers_for_margin(device.dev, l_um, device.current_ua, conditions, MARGIN_V,
                                       design.corners, scales)
            if count is not None:
                options[name].append((l_um, count))
        if not options[name]:
            raise ZebrabiasError(f"no L of {ROUT_L} keeps {name} {MARGIN_V} V above Vdsat in {MAX_FINGERS} fingers")

    best_met, best_any = None, None
    for m3 in options["M3"]:
        for m5 in options["M5"]:
            for m7 in options["M7"]:
                for m9 in options["M9"]:
                    choice = dict(zip(names, (m3, m5, m7, m9)))
                    _apply(design, choice)
                    try:
                        gain = design.lowest_gain()[0]
                    except ZebrabiasError:
                        continue
                    area = sum(2 * l_um * count * FINGER_UM for l_um, count in choice.values())
                    if gain >= design.gain_target_db and (best_met is None or area < best_met[0]):
                        best_met = (area, choice)
                    if best_any is None or gain > best_any[0]:
                        best_any = (gain, choice)
    if best_any is None:
        raise ZebrabiasError("no combination of the Rout devices could be evaluated")
    _apply(design, best_met[1] if best_met else best_any[1])


def _apply(design, choice):
    for name, (l_um, count) in choice.items():
        twin = {"M3": "M4", "M5": "M6", "M7": "M8", "M9": "M10"}[name]
        for each in (name, twin):
            design.devices[each].l_um = l_um
            design.devices[each].fingers = count


def _size_tail(design, scales):
    tail = design.device("MT")
    for count in range(1, MAX_FINGERS + 1):
        tail.fingers = count
        try:
            if all(design.tail_margin(corner)[0] >= TAIL_MARGIN_V for corner in design.corners.values()):
                return
        except ZebrabiasError:
            continue
    design.unmet.append(f"tail: no size up to {MAX_FINGERS} fingers keeps {TAIL_MARGIN_V} V above Vdsat")


def differential_gains(design, corner_name):
    """Gains (dB) at differential outputs of -0.5, 0 and +0.5 V from the half-circuit
    estimates: one output sits at each end of the swing, so the two halves average."""
    corner = design.corners[corner_name]
    low, mid, high = design.outputs()
    stages = {output: design.stage(corner, output) for output in (low, mid, high)}

    def combined(first, second):
        a, b = stages[first], stages[second]
        return 20 * math.log10((10 ** (a["gain_db"] / 20) + 10 ** (b["gain_db"] / 20)) / 2)

    return combined(low, high), stages[mid]["gain_db"], combined(high, low)


def report(design, corners=None, checks=None):
    """The report text. corners limits the per-corner tables to those names;
    checks is {corner: check deck figures} to print beside the estimates."""
    names = list(corners or design.corners)
    spec = design.spec
    settle = design.settling()
    lines = ["fcota sizing (specs/mdac1.yaml, the gm/Id table, the locked limits)", ""]

    lines += ["Relations", "",
              "| Relation | Value |", "|---|---|",
              f"| gain bound, eq. (3.29) | {relations.min_gain(spec):.0f} V/V, {relations.min_gain_db(spec):.1f} dB |",
              f"| largest tau, eq. (3.30) | {relations.max_tau(spec) * 1e9:.3f} ns |",
              f"| kT/C bound, eq. (3.30) | {relations.min_sampling_cap(spec) * 1e15:.2f} fF |",
              f"| a, b, p of eq. (3.28), ss_hot | {settle['a']:.2f}, {settle['b']:.3f}, {settle['p']:.3f} |",
              f"| feedback factor a / (1 + a + p) | {settle['beta']:.3f} |",
              f"| gm needed for the largest tau, ss_hot | {settle['needed_gm'] * 1e3:.2f} mS |",
              f"| gm reached, ss_hot | {settle['gm'] * 1e3:.2f} mS (gm/Id {settle['gm_id']:.2f}) |",
              f"| slew, ss_hot: {settle['slew_step']:.3f} V differential, {settle['slew_current'] * 1e6:.0f} uA into "
              f"{settle['c_out'] * 1e12:.2f} pF on each output | {settle['slew'] * 1e9:.2f} ns |",
              f"| tau, eq. (3.28), ss_hot | {settle['tau'] * 1e9:.3f} ns against a budget of "
              f"{settle['budget'] * 1e9:.3f} ns after slewing ({settle['tau'] / settle['budget'] * 100:.0f} %) |"]
    power, drain = relations.stage_power(spec, settle["needed_gm"], settle["gm_id"],
                                         2 * design.device("M3").current_ua / design.device("M1").current_ua)
    lines += [f"| eq. (4.4) for the gm needed, k = {2 * design.device('M3').current_ua / design.device('M1').current_ua:.2f}"
              f" | I_D {drain * 1e6:.0f} uA, P {power * 1e3:.2f} mW |",
              f"| capacitor scaling S, eq. (4.5) | {relations.stage_scale(spec):g} |", ""]

    lines += ["Transistors (fingers of 10 um)", "",
              "| Device | Type | Role | W/L (um) | Fingers | Current at tt (uA) |", "|---|---|---|---|---|---|"]
    for device in list(design.devices.values()) + list(design.bias_devices().values()):
        lines.append(f"| {device.name} | {device.dev} | {device.role} | {device.w_um:g} / {device.l_um:g} | "
                     f"{device.fingers} | {device.current_ua:.0f} |")
    lines += [f"| bias replicas | | one finger for MT and M3, a quarter finger for M5, M7 and M9 | | | "
              f"{design.bias_branches_ua():.0f} in all |", ""]

    lines += ["Currents", "", "| Corner | Scale | Tail (uA) | Cascode branch (uA) | OTA supply (mA) |",
              "|---|---|---|---|---|"]
    for name in names:
        scale = design.bias.corner_ratio[name]
        ota = scale * (2 * design.device("M3").current_ua + design.bias_branches_ua()) / 1000
        lines.append(f"| {name} | {scale:.3f} | {design.tail_ua * scale:.0f} | "
                     f"{design.device('M5').current_ua * scale:.0f} | {ota:.3f} |")
    lines.append("")

    gains = design.gains()
    low = lowest({name: gains[name] for name in names})
    outputs = design.outputs()
    lines += [f"DC gain estimate (dB), half circuit at each output; target {design.gain_target_db:g} dB", "",
              "| Corner | " + " | ".join(f"{v:g} V" for v in outputs) + " |", "|---|---|---|---|"]
    for name in names:
        cells = []
        for index, value in enumerate(gains[name]):
            mark = " (lowest)" if (name, index) == (low[1], low[2]) else ""
            cells.append(f"{value:.1f}{mark}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("")

    lines += ["Differential gain (dB) at -0.5 / 0 / +0.5 V, estimate and check deck", "",
              "| Corner | Estimate | Check deck | Estimate - deck |", "|---|---|---|---|"]
    for name in names:
        estimate = differential_gains(design, name)
        text = " / ".join(f"{v:.1f}" for v in estimate)
        if checks and name in checks:
            deck = (checks[name]["gain_low"], checks[name]["gain_mid"], checks[name]["gain_high"])
            lines.append(f"| {name} | {text} | {' / '.join(f'{v:.1f}' for v in deck)} | "
                         f"{' / '.join(f'{a - b:+.1f}' for a, b in zip(estimate, deck))} |")
        else:
            lines.append(f"| {name} | {text} | not run | |")
    lines.append("")

    lines += [f"Saturation margin Vds - Vdsat (V) at {outputs[0]:g} / {outputs[-1]:g} V; at least {MARGIN_V:g} V "
              f"for M3 to M10 and {TAIL_MARGIN_V:g} V for the tail",
              "", "| Corner | M3, M4 | M5, M6 | M7, M8 | M9, M10 | tail |", "|---|---|---|---|---|---|"]
    for name in names:
        corner = design.corners[name]
        ends = [design.stage(corner, output)["margins"] for output in (outputs[0], outputs[-1])]
        cells = [f"{ends[0][key]:.3f} / {ends[1][key]:.3f}" for key in ("M3", "M5", "M7", "M9")]
        cells.append(f"{design.tail_margin(corner)[0]:.3f}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("")

    total, spread, high, margin = design.supply_check()
    _, terms, mdac1 = design.supply_spread()
    lines += ["Supply at ff_hot and 3.3 V, OTA with its mdac1 leg", "",
              "| Term | One sigma |", "|---|---|"]
    lines += [f"| {name} | {value * 100:.2f} % |" for name, value in terms.items()]
    lines += [f"| mdac1 current, all its terms | {mdac1 * 100:.2f} % |",
              f"| supply, all terms | {spread * 100:.2f} % |", "",
              f"supply {total:.3f} mA nominal, {high:.3f} mA at mean plus 3 sigma, "
              f"{margin * 1000:+.0f} uA under the {design.supply_limit_ma:g} mA row"]
    if checks and "ff_hot_3v3" in checks:
        deck = checks["ff_hot_3v3"]["supply_ma"]
        estimate = design.bias.corner_ratio["ff_hot"] * (
            2 * design.device("M3").current_ua + design.bias_branches_ua()) / 1000
        lines.append(f"OTA supply at ff_hot and 3.3 V without the leg: estimate {estimate:.3f} mA, check deck "
                     f"{deck:.3f} mA ({(estimate / deck - 1) * 100:+.1f} %)")
    lines.append("")
    if design.unmet:
        lines += ["UNMET"] + [f"- {text}" for text in design.unmet]
    else:
        lines.append("every target met")
    return "\n".join(lines) + "\n"
