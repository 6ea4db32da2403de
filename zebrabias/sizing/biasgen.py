"""Sizes of the bias generator from the core check deck, the gm/Id table and the kit's mismatch parameters."""

import concurrent.futures
import functools
import math
import os
import time

from .. import paths
from ..errors import ZebrabiasError
from . import gmid, limits, mismatch, ngspice, spec as specs

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
DECK = paths.path("benches", "sizing", "core.cir")
PROBE_DECK = paths.path("benches", "sizing", "probes.cir")

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
PD_MODES = ("per_leg", "cyclic")
GRID_UM = 0.01
HALF_UNIT_MIN_W = 0.3        # the kit's PCells draw broken devices below this width

# core
K = 4
MASTER_UNITS = 2             # leg units in the master diode, and Iref in leg unit currents
R_UNITS = 6
# 2 um halves the string's mismatch against 1 um units of the same resistance
R_UNIT_W = 2.0
R_UNIT_MIN_L = 0.5           # Rppd.a
RSH_START = 260              # rppd sheet resistance at res_typ, for the first guess only
START_SLOPE = -1.5           # d log Iref / d log R of the first step, between weak (-1) and strong (-2) inversion
IREF_TOLERANCE = 0.01
# M1's cascode has its drain on M1's gate (wide swing), so the drains of M1, M2
# and the trim array sit this far below M1's Vgs
CASCODE_ROOM = 0.2

# PMOS side
MIRROR_UNIT = (8.0, 8.0)     # top mirror, ABBA: two units on each side
MIRROR_PER_SIDE = 2
LEG_UNIT = (8.0, 8.0)
# one for each leg unit, at L 1 um where the table has Vds and Vsb points. A powered-down leg leaks
# in proportion to its cascodes' W, so the unit is narrow (mdac1 leaks 1.07 nA at ff_hot with 8/2 um
# units and 0.75 nA with 4/1 um). 4/2 um leaks less but leaves the master 15 mV above Vdsat at code 0.
CASCODE_UNIT = (4.0, 1.0)
# core cascodes: NMOS at L 1 um with this much W for each half unit they carry, and the PMOS
# cascodes of the top pair, one under each pair unit, which keep its drains PAIR_ROOM above Vdsat
CORE_CASCODE_W_PER_HALF = 0.625
CORE_CASCODE_L = 1
PAIR_CASCODE = (8.0, 2.0)
PAIR_ROOM = 0.25

# the design size() chose from the candidates below: M1's half unit W, L and the rppd unit length (um),
# and the master stack's cascode bias diode (W, L in um)
DESIGN = (2.4, 5, 6.8)
BIAS_DIODE = (2.4, 8)

# candidates
HALF_UNIT_WIDTHS = (0.6, 1.2, 1.6, 2.4, 3.2, 4.8)
HALF_UNIT_LENGTHS = (4, 5, 6, 8)
BIAS_DIODE_WIDTHS = (0.3, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.6, 2, 2.4, 3, 4, 6, 8)
BIAS_DIODE_LENGTHS = (1, 2, 3, 4, 8)

# mdac1_spread holds the mdac1 sigma to 1.35 % on 50 samples, whose sigma has
# about 10 % standard error and is drawn afresh with every netlist change, so we
# size for 1.2 %.
SIGMA_TARGET = 0.012
# The core's current rises most at ff_hot, where the supply row is judged. Among
# the half units within the sigma target, those within 3 % (60 uA of 2 mA) of the
# least ff_hot supply factor count as equal, and the smallest of them is drawn.
SUPPLY_BAND = 0.03
# PSP's vdss undercuts the square law by about a fifth, so a margin on it is optimistic
MARGIN_TARGET_V = 0.1

# check deck
VTH_STEP = 1e-3
BETA_STEP = 0.01
DECK_FIGURES = ("excess_start", "coarse", "iref", "gate", "source2", "resistance", "trim_current_low",
                "trim_current_high", "m1_gm_id", "m2_gm_id", "m2_margin", "trim_margin", "m2_gds_id",
                "trim_gds_id", "iref_vth1", "iref_vth2", "iref_beta1", "iref_beta2", "iref_mirror",
                "iref_resistor", "resistance_scaled")
PROBE_FIGURES = ("pair_gds_id", "leg_gds_id_low", "leg_gds_id_high")


class Device:
    """W and L (um) of one unit and the number of units."""

    def __init__(self, kind, w_um, l_um, count=1):
        self.kind = kind
        self.w_um = w_um
        self.l_um = l_um
        self.count = count

    @property
    def area_um2(self):
        return self.w_um * self.l_um * self.count

    def __repr__(self):
        return f"Device({self.kind}, {self.w_um:g}/{self.l_um:g} um x {self.count})"


class Core:
    """What the check deck needs: M1's half unit (um), the rppd unit length (um),
    the cascode voltage (V) and the trim bits."""

    def __init__(self, half_unit, r_unit_l, v_cascode, trim_bits):
        self.half_unit = half_unit
        self.r_unit_l = r_unit_l
        self.v_cascode = v_cascode
        self.trim_bits = trim_bits

    @property
    def m1_count(self):
        return 2 ** (self.trim_bits + 1)

    def include(self, corner):
        width, length = self.half_unit
        nodes = ["s2"] + [f"r{unit}" for unit in range(1, R_UNITS)] + ["0"]
        string = "".join(f"XR{unit + 1} {nodes[unit]} {nodes[unit + 1]} 0 rppd w={R_UNIT_W:.4f}u "
                         "l={r_unit_l*rscale} b=0 m=1\n" for unit in range(R_UNITS))
        return (
            f".lib cornerMOShv.lib mos_{corner.process}\n"
            f".lib cornerRES.lib res_{corner.res}\n"
            f".option temp={corner.temp:g}\n"
            f".param half_w={width:.4f}u half_l={length:.4f}u m1_count={self.m1_count} "
            f"m2_count={K * self.m1_count}\n"
            f".param trim_low=2 trim_high={self.m1_count} r_unit_l={self.r_unit_l:.4f}u "
            f"v_cascode={self.v_cascode:.4f}\n"
            + string)


class Sizing:
    """The bias generator's sizes and figures; see report()."""

    def __init__(self, spec, legs, pd_mode, sigma_target):
        self.spec = spec
        self.legs = legs
        self.pd_mode = pd_mode
        self.sigma_target = sigma_target
        self.trim_bits = spec["trim_bits"]
        self.codes = (0, 2 ** self.trim_bits - 1)
        self.iref_target_ua = MASTER_UNITS * spec["unit_current_ua"]
        self.devices = {}
        self.unmet = []
        self.candidates = []
        self.bias_diodes = {}

    @property
    def half_unit(self):
        return self.devices["M1"].w_um, self.devices["M1"].l_um

    @property
    def k(self):
        return self.devices["M2"].count // self.devices["M1"].count

    def trim_half_units(self, code):
        return 2 * (code + 1)

    @property
    def trim_groups(self):
        """Half units of the trim array: the two that are always on, then one group for each bit."""
        return [2] + [2 ** (bit + 1) for bit in range(self.trim_bits)]

    def trim_groups_on(self, code):
        """Half units of each trim group that is on at a code."""
        return [self.trim_groups[0]] + [group for bit, group in enumerate(self.trim_groups[1:]) if code >> bit & 1]

    def leg_current_ua(self, leg, code, corner):
        """Current of one leg at a trim code and corner (uA), from the core check deck."""
        if leg not in self.spec["legs"]:
            raise ZebrabiasError(f"unknown leg '{leg}'; the spec has {', '.join(self.spec['legs'])}")
        if code not in self.codes:
            raise ZebrabiasError(f"trim code {code} was not simulated; codes {self.codes[0]} and {self.codes[1]} were")
        if corner not in self.master_ua:
            raise ZebrabiasError(f"unknown corner '{corner}'; known: {', '.join(CORNERS)}")
        return self.master_ua[corner][code] * self.spec["legs"][leg] / MASTER_UNITS

    @property
    def mdac1_ua(self):
        return {corner: {code: self.leg_current_ua("mdac1", code, corner) for code in self.codes}
                for corner in CORNERS}

    def report(self):
        return _report(self)


# Argument checks

def check_half_unit(w_um, l_um=None):
    """Refuse a half unit narrower than 0.3 um or off the 10 nm grid."""
    for name, value in (("half unit W", w_um), ("half unit L", l_um)):
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ZebrabiasError(f"{name} must be a number of um, not {value!r}")
        if value <= 0:
            raise ZebrabiasError(f"{name} must be positive, not {value:g} um")
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise ZebrabiasError(f"{name} {value:g} um is not on the {GRID_UM * 1000:g} nm grid")
    if w_um < HALF_UNIT_MIN_W - 1e-9:
        raise ZebrabiasError(
            f"half unit W {w_um:g} um is narrower than {HALF_UNIT_MIN_W} um; the kit's PCells draw broken devices below it")
    return w_um, l_um


def check_legs(spec, legs):
    known = list(spec["legs"])
    if legs is None:
        return known
    if isinstance(legs, str) or not isinstance(legs, (list, tuple)):
        raise ZebrabiasError(f"legs must be a list of leg names such as ['mdac1', 'mdac2'], not {legs!r}")
    if not legs:
        raise ZebrabiasError("legs is empty; name at least one of " + ", ".join(known))
    unknown = [leg for leg in legs if leg not in known]
    if unknown:
        raise ZebrabiasError(f"unknown legs {', '.join(map(repr, unknown))}; the spec has {', '.join(known)}")
    repeated = sorted({leg for leg in legs if legs.count(leg) > 1})
    if repeated:
        raise ZebrabiasError(f"legs {', '.join(repeated)} are given more than once")
    return list(legs)


# The OTA and its leg together are held to 2 mA, so a leg above half of that is a slip
LEG_LIMIT_UA = 1000


def check_leg_sizes(spec, mdac=None):
    """Refuse legs that break the scaling of eq. (4.5) by the S of the mdac spec
    (specs/mdac1.yaml when None), or that carry more than LEG_LIMIT_UA at the top code."""
    from . import relations

    if mdac is None:
        mdac = specs.load("mdac1")
    if not isinstance(mdac, dict):
        raise ZebrabiasError(f"mdac must be the dict of spec.load('mdac1') or None, not {mdac!r}")
    mdac = specs.check({key: dict(value) if isinstance(value, dict) else value for key, value in mdac.items()},
                       "mdac", source="mdac spec")
    relations.check_legs(spec, mdac)
    for leg, units in spec["legs"].items():
        current = units * spec["unit_current_ua"]
        if current > LEG_LIMIT_UA:
            raise ZebrabiasError(
                f"leg {leg} carries {current:g} uA ({units} units of {spec['unit_current_ua']:g} uA), "
                f"over the limit of {LEG_LIMIT_UA} uA for one leg")
    return spec


def check_pd_mode(pd_mode):
    if pd_mode not in PD_MODES:
        raise ZebrabiasError(f"unknown pd_mode {pd_mode!r}; known: {', '.join(PD_MODES)}")
    return pd_mode


def _check_spec(spec):
    if isinstance(spec, (str, os.PathLike)):
        return specs.load(spec)
    if not isinstance(spec, dict):
        raise ZebrabiasError(f"spec must be the dict of spec.load('biasgen') or a spec name, not {spec!r}")
    values = {key: dict(value) if isinstance(value, dict) else value for key, value in spec.items()}
    return specs.check(values, "biasgen")


def _check_r_unit(length):
    if (isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length)
            or length < R_UNIT_MIN_L or abs(length / GRID_UM - round(length / GRID_UM)) > 1e-6):
        raise ZebrabiasError(f"an rppd unit length must be at least {R_UNIT_MIN_L} um (Rppd.a) on the "
                             f"{GRID_UM * 1000:g} nm grid, not {length!r}")
    return length


def _check_target(sigma_target):
    if (isinstance(sigma_target, bool) or not isinstance(sigma_target, (int, float))
            or not 0 < sigma_target < 1):
        raise ZebrabiasError(f"sigma_target is a relative sigma between 0 and 1, not {sigma_target!r}")
    return sigma_target


# Picking

def largest(values):
    """Key of the largest value; the first one on a tie."""
    if not values:
        raise ZebrabiasError("nothing to pick from")
    return max(values, key=lambda key: values[key])


def smallest(values):
    """Key of the smallest value; the first one on a tie."""
    if not values:
        raise ZebrabiasError("nothing to pick from")
    return min(values, key=lambda key: values[key])


def least_supply(options, target, band=SUPPLY_BAND):
    """(key, met) of the option that gives the least supply at ff_hot; options are
    (key, area, sigma, supply factor), the factor being Iref(ff_hot) / Iref(tt)
    times (1 + 3 sigma). Only options within the sigma target count. Options within
    band of the least factor are taken as equal, and the least area among them wins,
    then the lower factor. When none meets the target, the one of lowest sigma is
    returned with met False."""
    if not options:
        raise ZebrabiasError("no candidate to choose from")
    meeting = [option for option in options if option[2] <= target]
    if not meeting:
        return min(options, key=lambda option: option[2])[0], False
    best = min(option[3] for option in meeting)
    near = [option for option in meeting if option[3] <= best * (1 + band)]
    return min(near, key=lambda option: (option[1], option[3]))[0], True


# Mismatch

def vth_sigma(device, w_um, l_um, count):
    """Sigma of the mean Vth (V) of count instances of w x l um."""
    return mismatch.parameters(device)[0] / math.sqrt(w_um * l_um * count)


def beta_sigma(device, w_um, l_um, count):
    """Relative sigma of the beta of count instances: mobility, W and L."""
    _, mobility, dw, dl = mismatch.parameters(device)
    each = math.sqrt(mobility ** 2 / (w_um * l_um) + (dw / (w_um * 1e-6)) ** 2 + (dl / (l_um * 1e-6)) ** 2)
    return each / math.sqrt(count)


def spread_terms(half_unit, trim_groups, sensitivity, gm_id, gds_id, m1_count, m2_count, resistor,
                 master_units=MASTER_UNITS, leg_units=4):
    """Relative sigma of the mdac1 current, one independent term per group of devices.

    trim_groups holds the half units of each trim group that is on. sensitivity
    holds dI/I of the core per volt of Vth (vth1, vth2) and per unit of relative
    beta, gain or resistance (beta1, beta2, mirror, resistor). gm_id holds M1
    (also the trim array, which runs at M1's density), the top mirror, the leg
    unit and the three kinds of cascode. gds_id holds gds/Id of M1 (also the trim
    array), M2, a pair unit and a leg unit (also the master) under their cascodes.
    resistor is the rppd unit's W and L (um), the number of units and the part of
    the string's resistance that varies (the rest is the heads)."""
    width, length = half_unit
    m1_vth = vth_sigma(NMOS, width, length, m1_count)
    m1_beta = beta_sigma(NMOS, width, length, m1_count)
    m2_vth = vth_sigma(NMOS, width, length, m2_count)
    m2_beta = beta_sigma(NMOS, width, length, m2_count)
    # The trim array copies M1's gate voltage, so M1's own draws move the core
    # current and the copy together. They are one term, not two.
    m1 = math.hypot((sensitivity["vth1"] + gm_id["m1"]) * m1_vth, (sensitivity["beta1"] - 1) * m1_beta)
    m2 = math.hypot(sensitivity["vth2"] * m2_vth, sensitivity["beta2"] * m2_beta)
    side = mismatch.device_sigma(PMOS, *MIRROR_UNIT, MIRROR_PER_SIDE, gm_id["mirror"])
    top = abs(sensitivity["mirror"]) * mismatch.pair_sigma(side, side)
    trim = mismatch.device_sigma(NMOS, width, length, sum(trim_groups), gm_id["m1"])
    master = mismatch.device_sigma(PMOS, *LEG_UNIT, master_units, gm_id["leg"])
    leg = mismatch.device_sigma(PMOS, *LEG_UNIT, leg_units, gm_id["leg"])
    r_w, r_l, r_units, body = resistor
    string = abs(sensitivity["resistor"]) * mismatch.resistor_sigma(r_w, r_l, r_units, body)

    # A cascode's Vgs error moves the drain of the device under it, whose current
    # then moves by gds/Id times that. Under M1 and M2 this acts as a change of
    # their beta, under the pair as one of the mirror's gain, under a trim group
    # as its share of the array, and under the master as a shift of the legs' gate.
    gate = mismatch.gate_sigma
    core_gate = gate(NMOS, CORE_CASCODE_W_PER_HALF * m1_count, CORE_CASCODE_L, 1, gm_id["core cascode"])
    core = math.hypot((sensitivity["beta1"] - 1) * gds_id["m1"] * core_gate,
                      sensitivity["beta2"] * gds_id["m2"] * core_gate)
    pair_gate = gate(PMOS, *PAIR_CASCODE, MIRROR_PER_SIDE, gm_id["pair cascode"])
    pair = abs(sensitivity["mirror"]) * gds_id["pair"] * math.sqrt(2) * pair_gate
    on = sum(trim_groups)
    trim_cascodes = gds_id["m1"] * math.sqrt(sum(
        (group / on * gate(NMOS, CORE_CASCODE_W_PER_HALF * group, CORE_CASCODE_L, 1, gm_id["core cascode"])) ** 2
        for group in trim_groups))
    legs = gds_id["leg"] * math.hypot(gate(PMOS, *CASCODE_UNIT, master_units, gm_id["leg cascode"]),
                                      gate(PMOS, *CASCODE_UNIT, leg_units, gm_id["leg cascode"]))
    return {"M1": m1, "M2": m2, "top mirror": top, "trim array": trim,
            "master to leg": mismatch.pair_sigma(master, leg), "rppd string": string,
            "core cascodes": core, "pair cascodes": pair, "trim cascodes": trim_cascodes,
            "master and leg cascodes": legs}


def pair_ratio_sigma(unit_sigma, units_a, units_b):
    """Relative sigma of the ratio of two legs of units_a and units_b leg units."""
    return unit_sigma * math.sqrt(1 / units_a + 1 / units_b)


def leg_pairs(legs, units):
    """{'2_1': (units of mdac2, units of mdac1), ...} for every pair of the given legs."""
    stages = sorted((int(leg[4:]), leg) for leg in legs)
    pairs = {}
    for index, (low, low_leg) in enumerate(stages):
        for high, high_leg in stages[index + 1:]:
            pairs[f"{high}_{low}"] = (units[high_leg], units[low_leg])
    return pairs


# Core check deck

def _deck():
    try:
        with open(DECK) as handle:
            return handle.read()
    except OSError as error:
        raise ZebrabiasError(f"cannot read the core check deck {DECK}: {error.strerror}") from None


def _corner(name):
    corners = limits.corners()
    if name not in corners:
        raise ZebrabiasError(f"the locked limits have no corner {name}")
    return corners[name]


def core_run(folder, core, corner_name, iref_target_ua):
    """Run the core check deck at one corner. Returns the deck's figures (A, V, Ohm,
    1/V) with the sensitivities of the core current added, per V of Vth and per
    unit of relative beta or mirror gain."""
    corner = _corner(corner_name)
    target = iref_target_ua * 1e-6
    init = [
        f"set sweep_start = {target / 100:.6g}",
        f"set sweep_stop = {target * 5:.6g}",
        f"set sweep_step = {target / 100:.6g}",
        f"set fine_span = {target / 10:.6g}",
        f"set fine_step = {target / 2000:.6g}",
        f"set vth_step = {VTH_STEP:g}",
        f"set beta_step = {1 + BETA_STEP:g}",
    ]
    text = ngspice.run(folder, _deck(), name="core.cir", extra_init=init, files={"core.inc": core.include(corner)})
    found = ngspice.values(text, DECK_FIGURES, where=f"{folder}/ngspice.log")
    if found["excess_start"] <= 0:
        raise ZebrabiasError(
            f"{folder}: M2 carries less than the forced current at the start of the sweep, "
            "so the running point cannot be told from the zero-current state")
    if abs(found["iref"] - found["coarse"]) > target / 10:
        raise ZebrabiasError(
            f"{folder}: the fine crossing {found['iref']:g} A is far from the coarse one {found['coarse']:g} A")
    iref = found["iref"]
    found["sensitivity"] = {
        "vth1": (found["iref_vth1"] / iref - 1) / VTH_STEP,
        "vth2": (found["iref_vth2"] / iref - 1) / VTH_STEP,
        "beta1": (found["iref_beta1"] / iref - 1) / BETA_STEP,
        "beta2": (found["iref_beta2"] / iref - 1) / BETA_STEP,
        "mirror": (found["iref_mirror"] / iref - 1) / BETA_STEP,
        "resistor": (found["iref_resistor"] / iref - 1) / (found["resistance_scaled"] / found["resistance"] - 1),
    }
    # the longer units raise the body's resistance by BETA_STEP and leave the heads
    found["body_fraction"] = (found["resistance_scaled"] / found["resistance"] - 1) / BETA_STEP
    found["gds_id"] = {"m1": found["trim_gds_id"], "m2": found["m2_gds_id"]}
    return found


def probe_run(folder, points):
    """gds/Id (1/V) at tt of a top pair unit and of a leg unit at the lowest and
    highest code, at the currents and Vsd of pmos_points()."""
    corner = _corner("tt")
    try:
        with open(PROBE_DECK) as handle:
            deck = handle.read()
    except OSError as error:
        raise ZebrabiasError(f"cannot read the probe deck {PROBE_DECK}: {error.strerror}") from None
    include = (
        f".lib cornerMOShv.lib mos_{corner.process}\n"
        f".option temp={corner.temp:g}\n"
        f".param pair_w={MIRROR_UNIT[0]:g}u pair_l={MIRROR_UNIT[1]:g}u "
        f"pair_current={points['pair'][0]:.6g}u pair_vsd={points['pair'][1]:.4f}\n"
        f".param leg_w={LEG_UNIT[0]:g}u leg_l={LEG_UNIT[1]:g}u "
        f"leg_current_low={points['low'][0]:.6g}u leg_vsd_low={points['low'][1]:.4f} "
        f"leg_current_high={points['high'][0]:.6g}u leg_vsd_high={points['high'][1]:.4f}\n")
    text = ngspice.run(folder, deck, name="probes.cir", files={"probes.inc": include})
    found = ngspice.values(text, PROBE_FIGURES, where=f"{folder}/ngspice.log")
    return {"pair": found["pair_gds_id"], "leg": {"low": found["leg_gds_id_low"], "high": found["leg_gds_id_high"]}}


def _on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 4)


def _m1_point(half_unit, m1_count, iref_ua, count=None):
    width, length = half_unit
    return _table(NMOS, _corner("tt"), length, iref_ua / ((count or m1_count) * width))


def cascode_voltage(half_unit, m1_count, iref_ua):
    """Drain voltage of M1, M2 and the trim array: M1's Vgs at tt less CASCODE_ROOM."""
    return round(_m1_point(half_unit, m1_count, iref_ua)["vgs_v"] - CASCODE_ROOM, 2)


def resistor_start(half_unit, m1_count, iref_ua):
    """First guess of the rppd unit length from the table: (Vgs1 - Vgs2) / Iref."""
    vgs1 = _m1_point(half_unit, m1_count, iref_ua)["vgs_v"]
    vgs2 = _m1_point(half_unit, m1_count, iref_ua, K * m1_count)["vgs_v"]
    ohms = max(vgs1 - vgs2, 0.01) / (iref_ua * 1e-6)
    return max(_on_grid(ohms / R_UNITS / RSH_START * R_UNIT_W), R_UNIT_MIN_L)


def size_resistor(folder, half_unit, trim_bits, iref_target_ua, start=None, runs=6):
    """The core whose rppd unit length (on the grid) gives Iref closest to the
    target at tt, and the figures of its tt run. start is a first rppd unit length
    to try (um), from the table when None."""
    m1_count = 2 ** (trim_bits + 1)
    v_cascode = cascode_voltage(half_unit, m1_count, iref_target_ua)
    tried = {}
    length = resistor_start(half_unit, m1_count, iref_target_ua) if start is None else start

    def error(found):
        return abs(found["iref"] * 1e6 / iref_target_ua - 1)

    for run in range(runs):
        core = Core(half_unit, length, v_cascode, trim_bits)
        found = core_run(os.path.join(folder, f"tt_{run}"), core, "tt", iref_target_ua)
        tried[length] = found
        # one grid step moves R by about GRID_UM / length
        if error(found) < GRID_UM / length / 2:
            break

        # secant of log Iref against log L through the two closest runs
        points = sorted(tried.items(), key=lambda item: error(item[1]))[:2]
        slope = START_SLOPE
        if len(points) == 2:
            (first_l, first), (second_l, second) = points
            measured = math.log(second["iref"] / first["iref"]) / math.log(second_l / first_l)
            if measured < 0:
                slope = measured
        best_l, best = points[0]
        new = _on_grid(best_l * math.exp(math.log(iref_target_ua * 1e-6 / best["iref"]) / slope))
        if new < R_UNIT_MIN_L:
            raise ZebrabiasError(
                f"half unit {half_unit[0]:g}/{half_unit[1]:g} um needs rppd units shorter than {R_UNIT_MIN_L} um "
                f"(Rppd.a) for {iref_target_ua:g} uA")
        if new in tried:
            break
        length = new
    length = min(tried, key=lambda key: error(tried[key]))
    return Core(half_unit, length, v_cascode, trim_bits), tried[length]


def pmos_points(iref_ua, trim_bits):
    """Current (uA) and Vsd (V) at tt of a top pair unit ('pair') and of a leg unit
    at the lowest and highest code ('low', 'high'), for the probe deck.

    The pair's drain sits PAIR_ROOM above its Vdsat. A leg unit runs at the
    master's Vsd, which the table gives with the committed bias diode; where that
    is a range, its middle is taken."""
    tt = _corner("tt")
    pair_ua = iref_ua / MIRROR_PER_SIDE
    pair = _table(PMOS, tt, MIRROR_UNIT[1], pair_ua / MIRROR_UNIT[0])
    points = {"pair": (pair_ua, pair["vdsat_v"] + PAIR_ROOM)}
    for name, code in (("low", 0), ("high", 2 ** trim_bits - 1)):
        unit_ua = iref_ua * (code + 1) / 2 ** trim_bits / MASTER_UNITS
        stack = stack_margins(tt, unit_ua, Device(PMOS, *BIAS_DIODE))
        vsd = sum(stack["master_vds"]) / 2 if stack["bound"] else stack["master_vds"]
        points[name] = (unit_ua, vsd)
    return points


# Table figures

def _table(device, corner, l_um, density, vds=1.0, vsb=0.0):
    return _point(device, corner.process, corner.temp, l_um, round(vds, 9), round(vsb, 9), round(density, 12))


@functools.lru_cache(maxsize=100000)
def _point(device, process, temp, l_um, vds, vsb, density):
    return gmid.point(device, process, temp, l_um, vds, vsb, id_ua_um=density)


def stack_margins(corner, unit_ua, bias_diode):
    """Vds and Vds - Vdsat (V) of the master diode and of its cascode at one corner,
    with unit_ua in each leg unit.

    The master's gate is on the cascode's drain (wide swing), so the cascode keeps
    Vsg(master) - Vsd(master). The cascode gate sits one bias diode Vsg below VDD,
    and the bias diode carries one leg unit's current, so the gate follows the code.
    The cascode's body is on VDD, and the table ends at Vsb 0.7 V and Vds 0.2 V.
    When the master's Vds lies beyond the edge that these set, each figure is a
    (low, high) range instead: the master's Vds is above the edge and below the
    value found with the cascode read at the edge, because the cascode's Vsg only
    grows with Vsb. Raises ZebrabiasError where the point is outside the table
    otherwise."""
    master = _table(PMOS, corner, LEG_UNIT[1], unit_ua / LEG_UNIT[0])
    diode = _table(PMOS, corner, bias_diode.l_um, unit_ua / bias_diode.w_um)
    cascode_w, cascode_l = CASCODE_UNIT
    table = gmid.table()
    vds_swept = table.values(PMOS, corner.process, [corner.temp, cascode_l])
    vsb_swept = table.values(PMOS, corner.process, [corner.temp, cascode_l, vds_swept[0]])
    # Vsb is the master's Vds, and the cascode's Vds is Vsg(master) less that
    edge = min(max(vsb_swept), master["vgs_v"] - min(vds_swept))
    low = max(0.0, master["vgs_v"] - max(vds_swept))
    if low > edge:
        raise ZebrabiasError(
            f"the master's Vsg {master['vgs_v']:.2f} V at {corner.name} leaves no cascode Vds in the table")

    def settle(vsb):
        cascode = _table(PMOS, corner, cascode_l, unit_ua / cascode_w, vds=master["vgs_v"] - vsb, vsb=vsb)
        return diode["vgs_v"] - cascode["vgs_v"], cascode

    at_edge, cascode = settle(edge)
    if at_edge > edge:
        return {
            "bound": True,
            "master_vds": (edge, at_edge),
            "master_margin": (edge - master["vdsat_v"], at_edge - master["vdsat_v"]),
            "cascode_vds": (master["vgs_v"] - at_edge, master["vgs_v"] - edge),
            "cascode_margin": (master["vgs_v"] - at_edge - cascode["vdsat_v"],
                               master["vgs_v"] - edge - cascode["vdsat_v"]),
        }
    at_low, _ = settle(low)
    if at_low < low:
        raise ZebrabiasError(
            f"bias diode {bias_diode.w_um:g}/{bias_diode.l_um:g} um at {corner.name}, {unit_ua:.3g} uA: the master's "
            f"Vds is below {low:.2f} V, where the cascode's Vds leaves the table or the master has none")

    # the master's Vds falls as Vsb rises: regula falsi (Illinois) between low and the edge
    high = edge
    low_value, high_value = at_low - low, at_edge - edge
    master_vds = low
    for _ in range(60):
        master_vds = (low * high_value - high * low_value) / (high_value - low_value)
        value, cascode = settle(master_vds)
        value -= master_vds
        if abs(value) < 1e-6:
            break
        if value > 0:
            low, low_value = master_vds, value
            high_value /= 2
        else:
            high, high_value = master_vds, value
            low_value /= 2
    else:
        raise ZebrabiasError(f"the master cascode's bias did not settle at {corner.name}")
    cascode_vds = master["vgs_v"] - master_vds
    return {
        "bound": False,
        "master_vds": master_vds,
        "master_margin": master_vds - master["vdsat_v"],
        "cascode_vds": cascode_vds,
        "cascode_margin": cascode_vds - cascode["vdsat_v"],
    }


def choose_bias_diode(unit_currents, corners):
    """The bias diode (W/L from the candidates) whose least margin is greatest;
    unit_currents is {(corner, code): uA in each leg unit}. Every code 0 point must
    lie inside the table, and points beyond its edge do not count.
    Returns (device, {candidate: least margin, or the reason it was dropped})."""
    least = {}
    notes = {}
    # the highest currents first: most candidates fail there, and fail fast
    unit_currents = dict(sorted(unit_currents.items(), key=lambda item: -item[1]))
    for length in BIAS_DIODE_LENGTHS:
        for width in BIAS_DIODE_WIDTHS:
            key = (width, length)
            try:
                margins = {point: stack_margins(corners[point[0]], current, Device(PMOS, width, length))
                           for point, current in unit_currents.items()}
            except ZebrabiasError as error:
                notes[key] = str(error)
                continue
            beyond = [point[0] for point, value in margins.items() if value["bound"] and point[1] == 0]
            if beyond:
                notes[key] = f"code 0 beyond the table's edge at {', '.join(beyond)}"
                continue
            least[key] = min(min(value["master_margin"], value["cascode_margin"])
                             for value in margins.values() if not value["bound"])
            notes[key] = least[key]
    if not least:
        raise ZebrabiasError("no bias diode candidate keeps the master stack inside the gm/Id table at code 0")
    width, length = largest(least)
    return Device(PMOS, width, length), notes


# Sizing

def _candidate(work, candidate, trim_bits, iref_target_ua):
    half_unit, start = tuple(candidate[:2]), (candidate[2] if len(candidate) == 3 else None)
    folder = os.path.join(work, f"half_{half_unit[0]:g}x{half_unit[1]:g}")
    try:
        core, found = size_resistor(folder, half_unit, trim_bits, iref_target_ua, start)
    except ZebrabiasError as error:
        return {"half_unit": half_unit, "note": str(error)}
    low = min(found["m2_margin"], found["trim_margin"])
    if low < MARGIN_TARGET_V:
        return {"half_unit": half_unit, "note": f"M2 or the trim array has {low * 1000:.0f} mV above Vdsat at tt"}
    # the supply corner as well, for the report
    try:
        hot = core_run(os.path.join(folder, "ff_hot"), core, "ff_hot", iref_target_ua)
    except ZebrabiasError as error:
        return {"half_unit": half_unit, "note": f"ff_hot: {error}"}
    return {"half_unit": half_unit, "core": core, "tt": found, "ff_hot": hot}


def _gm_ids(half_unit, m1_count, iref_ua, unit_ua):
    width, length = half_unit
    tt = _corner("tt")
    return {
        "m1": _table(NMOS, tt, length, iref_ua / (m1_count * width))["gm_id"],
        "mirror": _table(PMOS, tt, MIRROR_UNIT[1], iref_ua / (MIRROR_PER_SIDE * MIRROR_UNIT[0]))["gm_id"],
        "leg": _table(PMOS, tt, LEG_UNIT[1], unit_ua / LEG_UNIT[0])["gm_id"],
        "core cascode": _table(NMOS, tt, CORE_CASCODE_L, iref_ua / (CORE_CASCODE_W_PER_HALF * m1_count))["gm_id"],
        "pair cascode": _table(PMOS, tt, PAIR_CASCODE[1],
                               iref_ua / (MIRROR_PER_SIDE * PAIR_CASCODE[0]))["gm_id"],
        "leg cascode": _table(PMOS, tt, CASCODE_UNIT[1], unit_ua / CASCODE_UNIT[0])["gm_id"],
    }


def _spread(result, core, found, leg_units):
    """gm/Id, gds/Id, spread terms and their total at each code, from one tt run."""
    iref_ua = found["iref"] * 1e6
    resistor = (R_UNIT_W, core.r_unit_l, R_UNITS, found["body_fraction"])
    figures = {}
    for code, side in zip(result.codes, ("low", "high")):
        unit_ua = iref_ua * (code + 1) / 2 ** result.trim_bits / MASTER_UNITS
        gm_id = _gm_ids(core.half_unit, core.m1_count, iref_ua, unit_ua)
        gds_id = dict(found["gds_id"], pair=result.probes["pair"], leg=result.probes["leg"][side])
        terms = spread_terms(core.half_unit, result.trim_groups_on(code), found["sensitivity"], gm_id, gds_id,
                             core.m1_count, K * core.m1_count, resistor, MASTER_UNITS, leg_units)
        figures[code] = {"gm_id": gm_id, "gds_id": gds_id, "terms": terms, "sigma": mismatch.total(terms.values())}
    return figures


def size(spec, legs=None, pd_mode="per_leg", work="build/sizing/biasgen", sigma_target=SIGMA_TARGET,
         candidates=None, jobs=None):
    """Size the bias generator and return a Sizing. candidates are the (W, L) in um
    of M1's half unit to try, every width and length above by default; a third
    number is the rppd unit length (um) to start from. jobs is the number of
    ngspice runs at once, the cores this process may use when None."""
    started = time.monotonic()
    spec = _check_spec(spec)
    legs = check_legs(spec, legs)
    pd_mode = check_pd_mode(pd_mode)
    sigma_target = _check_target(sigma_target)
    if not isinstance(work, (str, os.PathLike)) or not str(work):
        raise ZebrabiasError(f"work must be a folder name, not {work!r}")
    if candidates is None:
        candidates = [(width, length) for length in HALF_UNIT_LENGTHS for width in HALF_UNIT_WIDTHS]
    candidates = list(candidates)
    if not candidates:
        raise ZebrabiasError("no half unit candidates given")
    for candidate in candidates:
        if not isinstance(candidate, (list, tuple)) or len(candidate) not in (2, 3):
            raise ZebrabiasError(f"a half unit candidate is (W, L) or (W, L, rppd unit L) in um, not {candidate!r}")
        check_half_unit(*candidate[:2])
        if len(candidate) == 3:
            _check_r_unit(candidate[2])
    half_units = [tuple(candidate[:2]) for candidate in candidates]
    if len(set(half_units)) < len(half_units):
        raise ZebrabiasError("a half unit is given more than once among the candidates")
    corners = {name: _corner(name) for name in CORNERS}
    _deck()
    jobs = min(ngspice.check_jobs(jobs), len(candidates))

    result = Sizing(spec, legs, pd_mode, sigma_target)
    trim_bits = spec["trim_bits"]
    leg_units = spec["legs"]["mdac1"]
    top = result.codes[1]

    # PMOS under cascodes, the same for every half unit
    result.probe_points = pmos_points(result.iref_target_ua, trim_bits)
    result.probes = probe_run(os.path.join(work, "probes"), result.probe_points)

    # M1's half unit: R for Iref at tt, then the mdac1 sigma at the top code
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda candidate: _candidate(work, candidate, trim_bits, result.iref_target_ua),
                             candidates))
    options = []
    for index, run in enumerate(runs):
        width, length = run["half_unit"]
        entry = dict(run, area_um2=2 ** (trim_bits + 1) * width * length)
        if "core" in run:
            entry["figures"] = _spread(result, run["core"], run["tt"], leg_units)
            entry["sigma"] = entry["figures"][top]["sigma"]
            entry["ff_hot_ratio"] = run["ff_hot"]["iref"] / run["tt"]["iref"]
            entry["supply_factor"] = entry["ff_hot_ratio"] * (1 + 3 * entry["sigma"])
            options.append((index, entry["area_um2"], entry["sigma"], entry["supply_factor"]))
        result.candidates.append(entry)
    if not options:
        raise ZebrabiasError("no half unit candidate gave a working core: "
                             + "; ".join(entry["note"] for entry in result.candidates))
    index, result.target_met = least_supply(options, sigma_target)
    chosen = result.candidates[index]
    chosen["chosen"] = True
    core = result.core = chosen["core"]
    width, length = core.half_unit

    result.devices["M1"] = Device(NMOS, width, length, core.m1_count)
    result.devices["M2"] = Device(NMOS, width, length, K * core.m1_count)
    result.devices["trim array"] = Device(NMOS, width, length, core.m1_count)
    result.devices["top mirror"] = Device(PMOS, *MIRROR_UNIT, MIRROR_PER_SIDE)
    result.devices["master diode"] = Device(PMOS, *LEG_UNIT, MASTER_UNITS)
    result.devices["leg unit"] = Device(PMOS, *LEG_UNIT, 1)
    result.devices["cascode unit"] = Device(PMOS, *CASCODE_UNIT, 1)
    result.r_unit = Device("rppd", R_UNIT_W, core.r_unit_l, R_UNITS)
    result.r_ohms = chosen["tt"]["resistance"]

    # every corner with R at its tt length
    result.runs = {"tt": chosen["tt"], "ff_hot": chosen["ff_hot"]}
    others = [name for name in CORNERS if name not in result.runs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs, len(others))) as pool:
        done = pool.map(lambda name: core_run(os.path.join(work, "design", name), core, name,
                                              result.iref_target_ua), others)
        result.runs.update(zip(others, done))
    result.iref_ua = {name: result.runs[name]["iref"] * 1e6 for name in CORNERS}
    result.corner_ratio = {name: result.iref_ua[name] / result.iref_ua["tt"] for name in CORNERS}
    # the trim array carries the master diode's current
    low, high = result.codes
    result.master_ua = {name: {low: result.runs[name]["trim_current_low"] * 1e6,
                               high: result.runs[name]["trim_current_high"] * 1e6} for name in CORNERS}
    result.sensitivity = chosen["tt"]["sensitivity"]

    # spread of the mdac1 current and the leg pairs, at tt
    figures = chosen["figures"]
    result.gm_id = {code: figures[code]["gm_id"] for code in result.codes}
    result.gds_id = {code: figures[code]["gds_id"] for code in result.codes}
    result.body_fraction = chosen["tt"]["body_fraction"]
    result.terms = {code: figures[code]["terms"] for code in result.codes}
    result.mdac1_sigma = {code: figures[code]["sigma"] for code in result.codes}
    result.leg_sigma = {}
    result.pair_error = {}
    result.worst_pair = {}
    pairs = leg_pairs(legs, spec["legs"])
    for code in result.codes:
        result.leg_sigma[code] = mismatch.device_sigma(PMOS, *LEG_UNIT, 1, result.gm_id[code]["leg"])
        result.pair_error[code] = {name: 3 * pair_ratio_sigma(result.leg_sigma[code], *units)
                                   for name, units in pairs.items()}
        if pairs:
            result.worst_pair[code] = largest(result.pair_error[code])

    # cascode bias branch and the master stack, from the table
    unit_currents = {(name, code): result.master_ua[name][code] / MASTER_UNITS
                     for name in CORNERS for code in result.codes}
    diode, result.bias_diodes = choose_bias_diode(unit_currents, corners)
    result.devices["bias diode"] = diode
    # a half-size replica of the trim array, switched with it, feeds the bias diode one leg unit's current
    result.devices["bias replica"] = Device(NMOS, width, length, core.m1_count // 2)
    result.margins = {}
    for (name, code), current in unit_currents.items():
        try:
            result.margins[(name, code)] = stack_margins(corners[name], current, diode)
        except ZebrabiasError as error:
            result.margins[(name, code)] = str(error)

    # the master cascode at code 0 and the lowest supply
    lowest = min(corner.vdd for corner in corners.values())
    result.master_cascode_margin = {
        name: result.margins[(name, low)]["cascode_margin"] for name in CORNERS
        if corners[name].vdd == lowest and isinstance(result.margins[(name, low)], dict)
        and not result.margins[(name, low)]["bound"]}
    if result.master_cascode_margin:
        result.master_cascode_worst = smallest(result.master_cascode_margin)

    _unmet(result)
    result.elapsed_s = time.monotonic() - started
    return result


def _unmet(result):
    top = result.codes[1]
    if not result.target_met:
        result.unmet.append(
            f"mdac1 sigma at code {top}: best {result.mdac1_sigma[top] * 100:.2f} % against "
            f"{result.sigma_target * 100:g} %, limited by the {largest(result.terms[top])} term")
    error = result.iref_ua["tt"] / result.iref_target_ua - 1
    if abs(error) > IREF_TOLERANCE:
        result.unmet.append(f"Iref at tt: {result.iref_ua['tt']:.2f} uA, {error * 100:+.2f} % from "
                            f"{result.iref_target_ua:g} uA, limited by the rppd grid")
    for name in CORNERS:
        run = result.runs[name]
        for part, key in (("M2", "m2_margin"), ("the trim array", "trim_margin")):
            if run[key] < MARGIN_TARGET_V:
                result.unmet.append(
                    f"{part} at {name}: {run[key] * 1000:.0f} mV above Vdsat against {MARGIN_TARGET_V * 1000:.0f} mV, "
                    f"limited by the cascode voltage of {result.core.v_cascode:g} V")
    for code in result.codes:
        for pair, value in result.pair_error[code].items():
            limit = _pair_limit(pair)
            if limit is not None and value * 100 > limit:
                result.unmet.append(f"leg ratio {pair} at code {code}: {value * 100:.2f} % at 3 sigma against "
                                    f"{limit:g} %, limited by the leg unit's gm/Id")
    for (name, code), value in result.margins.items():
        if isinstance(value, str):
            result.unmet.append(f"master stack at {name}, code {code}: outside the gm/Id table ({value})")
            continue
        for part in ("master", "cascode"):
            margin = value[f"{part}_margin"]
            high = margin[1] if value["bound"] else margin
            if high < MARGIN_TARGET_V:
                shown = f"at most {high * 1000:.0f} mV" if value["bound"] else f"{high * 1000:.0f} mV"
                result.unmet.append(
                    f"{part} margin of the master stack at {name}, code {code}: {shown} against "
                    f"{MARGIN_TARGET_V * 1000:.0f} mV, limited by one bias diode serving both codes")


def _pair_limit(pair):
    try:
        return limits.row(f"leg_ratio_{pair}", "max")
    except ZebrabiasError:
        return None


# Report

def _margin_cell(value, key):
    figure = value[key]
    flag = ""
    if key.endswith("margin"):
        high = figure[1] if value["bound"] else figure
        flag = " UNMET" if high < MARGIN_TARGET_V else ""
    if value["bound"]:
        return f"{figure[0]:.3f} to {figure[1]:.3f}{flag}"
    return f"{figure:.3f}{flag}"


def _report(result):
    devices = result.devices
    core = result.core
    width, length = result.half_unit
    low, top = result.codes
    tt = result.runs["tt"]
    lines = [f"Bias generator sizing, legs {', '.join(result.legs)}, {result.pd_mode} power-down", ""]

    # sizes
    diode = devices["bias diode"]
    lines += [
        "| Device | Size |",
        "|---|---|",
        f"| M1 (diode) | {devices['M1'].count} half units of {width:g}/{length:g} um, gate area "
        f"{devices['M1'].area_um2:.1f} um^2 |",
        f"| M2 | {devices['M2'].count} half units, K = {result.k} |",
        f"| R | {result.r_unit.count} rppd units of {result.r_unit.w_um:g} x {result.r_unit.l_um:g} um in series, "
        f"{result.r_ohms / 1000:.3f} kOhm at tt |",
        f"| trim array | half units {' + '.join(str(group) for group in result.trim_groups)}, "
        f"{result.trim_half_units(low)} at code {low} and "
        f"{result.trim_half_units(top)} at code {top} |",
        f"| top mirror | ABBA, {MIRROR_PER_SIDE} units of {MIRROR_UNIT[0]:g}/{MIRROR_UNIT[1]:g} um on each side |",
        f"| master diode | {MASTER_UNITS} leg units |",
        f"| leg unit | {LEG_UNIT[0]:g}/{LEG_UNIT[1]:g} um; "
        + ", ".join(f"{leg} {result.spec['legs'][leg]} units" for leg in result.legs) + " |",
        f"| cascode unit | {CASCODE_UNIT[0]:g}/{CASCODE_UNIT[1]:g} um, one for each leg unit |",
        f"| core cascodes | NMOS, L {CORE_CASCODE_L:g} um, {CORE_CASCODE_W_PER_HALF:g} um of W for each half unit "
        f"below: {CORE_CASCODE_W_PER_HALF * core.m1_count:g} um on M1 and on M2 |",
        f"| pair cascodes | PMOS {PAIR_CASCODE[0]:g}/{PAIR_CASCODE[1]:g} um, one under each pair unit |",
        f"| cascode bias diode | {diode.w_um:g}/{diode.l_um:g} um |",
        f"| bias replica | half the trim array ({core.m1_count // 2} half units at code {top}), switched with it, "
        "into the bias diode |",
        "",
        f"The check deck holds the drains of M2 and the trim array at {core.v_cascode:g} V, M1's Vgs at tt less "
        f"{CASCODE_ROOM:g} V, and returns M2's current into M1 through an ideal 1:1 mirror. The mdac1 current "
        "takes the master-to-leg ratio as exact. The probe deck holds a pair unit at a Vsd of "
        f"{result.probe_points['pair'][1]:.3f} V and a leg unit at {result.probe_points['low'][1]:.3f} V "
        f"(code {low}) and {result.probe_points['high'][1]:.3f} V (code {top}).",
        "",
    ]

    # corners
    lines += [
        f"| Corner | Process, temp, VDD, rppd | Iref (uA) | Iref / Iref(tt) | mdac1 code {low} (uA) | "
        f"mdac1 code {top} (uA) | M2, trim above Vdsat (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name in CORNERS:
        corner = _corner(name)
        run = result.runs[name]
        marks = ["" if run[key] >= MARGIN_TARGET_V else " UNMET" for key in ("m2_margin", "trim_margin")]
        lines.append(
            f"| {name} | {corner.process}, {corner.temp:g} C, {corner.vdd:g} V, res_{corner.res} | "
            f"{result.iref_ua[name]:.2f} | {result.corner_ratio[name]:.3f} | {result.mdac1_ua[name][low]:.2f} | "
            f"{result.mdac1_ua[name][top]:.2f} | {run['m2_margin'] * 1000:.0f}{marks[0]}, "
            f"{run['trim_margin'] * 1000:.0f}{marks[1]} |")
    lines += ["", "Iref does not depend on the trim code.", ""]

    # spread
    sens = result.sensitivity
    lines += [
        f"Sensitivities of Iref at tt: M1 Vth {sens['vth1'] / 10:+.3f} %/mV, M2 Vth {sens['vth2'] / 10:+.3f} %/mV, "
        f"M1 beta {sens['beta1']:+.3f} %/%, M2 beta {sens['beta2']:+.3f} %/%, mirror gain {sens['mirror']:+.3f} %/%, "
        f"rppd string {sens['resistor']:+.3f} %/%. "
        f"In the deck M1 runs at gm/Id {tt['m1_gm_id']:.2f} 1/V and M2 at {tt['m2_gm_id']:.2f} 1/V. "
        f"The rppd bodies carry {result.body_fraction * 100:.1f} % of the string's resistance and the heads the rest.",
        "",
        "| Spread of the mdac1 current at tt, 27 C (sigma) | " + " | ".join(f"code {code}" for code in result.codes)
        + " |",
        "|---|---|---|",
    ]
    for name in result.terms[low]:
        lines.append(f"| {name} | " + " | ".join(f"{result.terms[code][name] * 100:.3f} %" for code in result.codes)
                     + " |")
    mark = "" if result.target_met else " UNMET"
    lines.append("| total (RSS) | " + " | ".join(f"{result.mdac1_sigma[code] * 100:.3f} %" for code in result.codes)
                 + f"{mark} |")
    lines += [
        "",
        "M1's term holds its Vth and beta through the core and through the trim array's copy of its gate voltage. "
        "A cascode's term is its Vgs sigma times the gds/Id of the device below it, weighted as that device's "
        f"current moves the mdac1 current. The target is {result.sigma_target * 100:g} % at code {top}.",
        "gm/Id from the table (tt, 27 C, Vds 1 V), in 1/V: " + "; ".join(
            f"code {code}: M1 and trim array {result.gm_id[code]['m1']:.3f}, top mirror "
            f"{result.gm_id[code]['mirror']:.3f}, leg unit {result.gm_id[code]['leg']:.3f}, core cascode "
            f"{result.gm_id[code]['core cascode']:.3f}, pair cascode {result.gm_id[code]['pair cascode']:.3f}, "
            f"leg cascode {result.gm_id[code]['leg cascode']:.3f}" for code in result.codes) + ".",
        "gds/Id under the cascodes from the decks, in 1/V: " + "; ".join(
            f"code {code}: M1 and trim array {result.gds_id[code]['m1']:.4f}, M2 {result.gds_id[code]['m2']:.4f}, "
            f"pair unit {result.gds_id[code]['pair']:.4f}, leg unit {result.gds_id[code]['leg']:.4f}"
            for code in result.codes) + ".",
        "",
    ]

    # legs
    lines += [
        "| Leg figure at tt | " + " | ".join(f"code {code}" for code in result.codes) + " |",
        "|---|---|---|",
        "| leg unit current | " + " | ".join(f"{result.master_ua['tt'][code] / MASTER_UNITS:.3f} uA"
                                           for code in result.codes) + " |",
        "| leg unit sigma | " + " | ".join(f"{result.leg_sigma[code] * 100:.3f} %" for code in result.codes) + " |",
    ]
    for pair in result.pair_error[low]:
        limit = _pair_limit(pair)
        cells = []
        for code in result.codes:
            value = result.pair_error[code][pair] * 100
            worst = " (worst)" if result.worst_pair.get(code) == pair else ""
            flag = " UNMET" if limit is not None and value > limit else ""
            cells.append(f"{value:.3f} %{worst}{flag}")
        lines.append(f"| ratio {pair} at 3 sigma | " + " | ".join(cells) + " |")
    lines.append("")

    # master stack
    lowest = min(_corner(name).vdd for name in CORNERS)
    lines += [
        "| Master stack (table) | Code | Master Vds (V) | Master margin (V) | Cascode Vds (V) | Cascode margin (V) |",
        "|---|---|---|---|---|---|",
    ]
    for name in CORNERS:
        for code in result.codes:
            value = result.margins[(name, code)]
            if isinstance(value, str):
                lines.append(f"| {name} | {code} | outside the table: {value} | | | |")
                continue
            cells = [_margin_cell(value, key) for key in ("master_vds", "master_margin", "cascode_vds", "cascode_margin")]
            lines.append(f"| {name} | {code} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "The cascode gate and the master both hang from VDD, so the supply does not enter these margins. A range "
        "stands where the master's Vds lies beyond the table's Vsb of 0.7 V or the cascode's Vds below 0.2 V.",
    ]
    if result.master_cascode_margin:
        lines.append(f"Master cascode margin at code {low} and {lowest:g} V: " + ", ".join(
            f"{name} {value:.3f} V" for name, value in result.master_cascode_margin.items())
            + f", least at {result.master_cascode_worst}.")
    else:
        lines.append(f"The table does not cover the master cascode at code {low} and {lowest:g} V.")
    lines.append("")

    # candidates
    lines += [f"| M1 half unit (um) | Gate area of M1 (um^2) | rppd unit L (um) | mdac1 sigma, code {top} | "
              "Iref ff_hot / tt | ff_hot supply factor | |",
              "|---|---|---|---|---|---|---|"]
    for entry in sorted(result.candidates, key=lambda item: item["area_um2"]):
        width, length = entry["half_unit"]
        if "core" not in entry:
            lines.append(f"| {width:g}/{length:g} | {entry['area_um2']:.1f} | | | | | {entry['note']} |")
            continue
        lines.append(f"| {width:g}/{length:g} | {entry['area_um2']:.1f} | {entry['core'].r_unit_l:g} | "
                     f"{entry['sigma'] * 100:.3f} % | {entry['ff_hot_ratio']:.3f} | {entry['supply_factor']:.3f} | "
                     f"{'chosen' if entry.get('chosen') else ''} |")
    lines += ["", f"The supply factor is Iref(ff_hot) / Iref(tt) times (1 + 3 sigma). Within the sigma target, "
              f"half units within {SUPPLY_BAND * 100:g} % of the least factor count as equal and the smallest "
              "is chosen."]

    lines += ["", f"Sizing took {result.elapsed_s:.1f} s.", ""]
    if result.unmet:
        lines += [f"UNMET {item}" for item in result.unmet]
    else:
        lines.append("Every target is met.")
    return "\n".join(lines) + "\n"
