"""MDAC and bias leg relations of "Pipeline ADC Design Methodology" (Hui Zhao, 2012).

Every function reads the spec dict of zebrabias.sizing.spec.load() on each
call. Results and device arguments are in SI units (F, s, S, A, W).
"""
import functools
import math
import numbers

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import spec as specs
from zebrabias.sizing.spec import bits_per_stage

BOLTZMANN = 1.380649e-23  # J/K
PICO = 1e-12
NANO = 1e-9


def _guarded(relation):
    """Hold every spec argument to its ranges first, and refuse an overflow of the rest.

    The relations also take spec dicts that spec.load() never checked. A huge
    stage_bits would make 2^(B - 1) a whole number too large to compute, and a
    float overflow either raises or returns inf without a word.
    """
    @functools.wraps(relation)
    def checked(*args, **kwargs):
        for spec in list(args) + list(kwargs.values()):
            if isinstance(spec, dict):
                try:
                    specs.check_ranges(spec, "biasgen" if "legs" in spec else "mdac")
                except ZebrabiasError as error:
                    raise ZebrabiasError(f"{relation.__name__}: {error}") from None
        try:
            result = relation(*args, **kwargs)
        except (OverflowError, ZeroDivisionError) as error:
            raise ZebrabiasError(f"{relation.__name__} overflows with these arguments: {error}") from None
        if not _finite(result):
            raise ZebrabiasError(f"{relation.__name__} overflows with these arguments: the result is not a finite number")
        return result
    return checked


def _finite(result):
    if isinstance(result, dict):
        return all(_finite(value) for value in result.values())
    if isinstance(result, (list, tuple)):
        return all(_finite(value) for value in result)
    if isinstance(result, float):
        return math.isfinite(result)
    return True


# Gain and settling, section 3.4.2

@_guarded
def feedback_ratio(spec):
    """a = Cf / Cs of section 3.4.2."""
    return _spec_number(spec, "cf_pf") / _spec_number(spec, "cs_pf")


@_guarded
def min_gain(spec):
    """Smallest open-loop gain in V/V, eq. (3.29): A > 2^(N_left - 1) (1 + 1/a)^2."""
    return 2 ** (_spec_number(spec, "n_left") - 1) * (1 + 1 / feedback_ratio(spec)) ** 2


@_guarded
def min_gain_db(spec):
    """min_gain() in dB."""
    return 20 * math.log10(min_gain(spec))


@_guarded
def max_tau(spec):
    """Largest closed-loop time constant in s, eq. (3.30): t2 > (N_left + 1) tau ln 2."""
    t2 = _spec_number(spec, "t2_ns") * NANO
    return t2 / ((_spec_number(spec, "n_left") + 1) * math.log(2))


@_guarded
def loading(spec, cdd, cgg, cgd, miller_gain=1.0, cswitch=0.0):
    """Return a, b and p of eq. (3.28), all relative to Cs.

    b holds the load, the CMFB capacitance and cdd, the drain capacitance on
    each output. p holds the input pair's cgg, miller_gain * cgd and cswitch,
    the switch capacitance on the summing node. Capacitances are in F. Note
    that cgg already contains one cgd, so miller_gain is the gate-to-drain
    gain of the input device alone.
    """
    _positive("cdd", cdd)
    _positive("cgg", cgg)
    _positive("cgd", cgd)
    _not_negative("miller_gain", miller_gain)
    _not_negative("cswitch", cswitch)

    cs = _spec_number(spec, "cs_pf") * PICO
    load = (_spec_number(spec, "load_pf") + _spec_number(spec, "cmfb_pf")) * PICO + cdd
    summing_node = cgg + miller_gain * cgd + cswitch
    return feedback_ratio(spec), load / cs, summing_node / cs


@_guarded
def tau_gm(spec, cdd, cgg, cgd, miller_gain=1.0, cswitch=0.0):
    """tau * gm in F, eq. (3.28): (C / gm) ((a + b)(1 + p) + ab) / a with C = Cs."""
    a, b, p = loading(spec, cdd, cgg, cgd, miller_gain, cswitch)
    cs = _spec_number(spec, "cs_pf") * PICO
    return cs * ((a + b) * (1 + p) + a * b) / a


@_guarded
def tau(spec, gm, cdd, cgg, cgd, miller_gain=1.0, cswitch=0.0):
    """Closed-loop time constant in s, eq. (3.28), for an input pair of gm in S."""
    _positive("gm", gm)
    return tau_gm(spec, cdd, cgg, cgd, miller_gain, cswitch) / gm


@_guarded
def settling_gm(spec, cdd, cgg, cgd, miller_gain=1.0, cswitch=0.0):
    """Smallest gm in S for which tau of eq. (3.28) meets max_tau() of eq. (3.30)."""
    return tau_gm(spec, cdd, cgg, cgd, miller_gain, cswitch) / max_tau(spec)


# Noise, eq. (3.30)

@_guarded
def min_sampling_cap(spec):
    """Smallest sampling capacitance in F for kT/C, eq. (3.30): C > 3 k T 2^(2N - 2) / Vswing^2.

    N is resolution_bits, T is noise_temperature_k and Vswing is full_scale_vpp.
    """
    bits = _spec_number(spec, "resolution_bits")
    temperature = _spec_number(spec, "noise_temperature_k")
    swing = _spec_number(spec, "full_scale_vpp")
    return 3 * BOLTZMANN * temperature * 2 ** (2 * bits - 2) / swing ** 2


# Power and capacitor scaling, section 4.2

@_guarded
def stage_power(spec, gm, gm_id, k, vdd="typ"):
    """Return the stage power P in W and the input device current I_D in A, eq. (4.4).

    P = k VDD I_D with I_D = gm VOD / 2. We take VOD from the gm/Id table as
    the square-law overdrive 2 / (gm/Id) instead of 5 % of VDD, so
    I_D = gm / (gm/Id). gm is in S, gm_id in 1/V, k is the total amplifier
    current over one input device's current and vdd picks a corner of vdd_v.
    """
    _positive("gm", gm)
    _positive("gm_id", gm_id)
    _at_least_one("k", k)
    supplies = _spec_field(spec, "vdd_v")
    if vdd not in ("min", "typ", "max") or not isinstance(supplies, dict) or vdd not in supplies:
        raise ZebrabiasError(f"vdd must be 'min', 'typ' or 'max' of the spec's vdd_v, not {vdd!r}")
    supply = _positive(f"vdd_v.{vdd}", supplies[vdd])

    current = gm / gm_id
    return k * supply * current, current


@_guarded
def stage_scale(spec):
    """S = 2^(B - 1), the capacitor and power scaling from one stage to the next (2 for 1.5-bit stages)."""
    return 2 ** (bits_per_stage(_spec_field(spec, "stage_bits")) - 1)


@_guarded
def scale_down(first, scale, count):
    """Values of count stages from the first one, eq. (4.5): C_L(i+1) = C_L(i) / S, P(i+1) = P(i) / S."""
    _positive("first", first)
    _at_least_one("scale", scale)
    _count("count", count)
    most = specs.RANGES["mdac"]["resolution_bits"][1]
    if count > most:
        raise ZebrabiasError(f"count {count} is over {most}, the most stages a pipeline of the spec's range holds")
    return [first / scale ** stage for stage in range(count)]


@_guarded
def total_power_ratio(spec, power_ratio, scale=None):
    """Total power over one comparator's power, F of eq. (4.5).

    F = (1 - S^-n) / (1 - S^-1) R + n (2^B - 2) with n = (N - 1) / (B - 1)
    stages. power_ratio is R = P_MDAC0 / P_comp, and scale is S, by default
    stage_scale().
    """
    _positive("power_ratio", power_ratio)
    if scale is None:
        scale = stage_scale(spec)
    _number("scale", scale)
    if scale <= 1:
        raise ZebrabiasError(f"scale must be above 1, not {scale!r}")

    bits = bits_per_stage(_spec_field(spec, "stage_bits"))
    stages = (_spec_number(spec, "resolution_bits") - 1) / (bits - 1)
    return (1 - scale ** -stages) / (1 - 1 / scale) * power_ratio + stages * (2 ** bits - 2)


# Bias legs

@_guarded
def leg_units(first_units, scale, count=3):
    """Whole leg units of stages 1 to count, scaled down by S from the first stage's units."""
    _count("first_units", first_units)
    units = []
    for stage, value in enumerate(scale_down(first_units, scale, count), start=1):
        if abs(value - round(value)) > 1e-9 or round(value) < 1:
            raise ZebrabiasError(
                f"{first_units} units scaled down by {scale} give {value:g} units at stage {stage}, "
                "which is not a whole number of units")
        units.append(round(value))
    return units


@_guarded
def check_legs(biasgen, mdac):
    """Check the legs of the biasgen spec against capacitor scaling by the S of the mdac spec.

    The leg of stage i is named mdac<i>. Return the expected units as a dict
    in leg order, or raise naming the first leg that differs.
    """
    legs = _spec_field(biasgen, "legs")
    if not isinstance(legs, dict) or "mdac1" not in legs:
        raise ZebrabiasError(f"legs must be a mapping that holds mdac1, not {legs!r}")
    scale = stage_scale(mdac)
    try:
        expected = leg_units(legs["mdac1"], scale, len(legs))
    except ZebrabiasError as error:
        raise ZebrabiasError(f"legs break the scaling by S = {scale} of eq. (4.5): {error}") from None

    wanted = {f"mdac{stage}": units for stage, units in enumerate(expected, start=1)}
    for leg, units in legs.items():
        if leg not in wanted:
            raise ZebrabiasError(f"leg {leg} is not one of {', '.join(wanted)}")
        if units != wanted[leg]:
            raise ZebrabiasError(
                f"leg {leg} has {units} units, but scaling by S = {scale} from mdac1's {legs['mdac1']} units "
                f"gives {wanted[leg]}, eq. (4.5)")
    return wanted


# Argument checks

def _spec_field(spec, key):
    if not isinstance(spec, dict) or key not in spec:
        raise ZebrabiasError(f"the spec has no key {key}")
    return spec[key]


def _spec_number(spec, key):
    return _positive(key, _spec_field(spec, key))


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ZebrabiasError(f"{name} must be a number, not {value!r}")
    return value


def _positive(name, value):
    if _number(name, value) <= 0:
        raise ZebrabiasError(f"{name} must be positive, not {value!r}")
    return value


def _not_negative(name, value):
    if _number(name, value) < 0:
        raise ZebrabiasError(f"{name} must not be negative, not {value!r}")
    return value


def _at_least_one(name, value):
    if _number(name, value) < 1:
        raise ZebrabiasError(f"{name} must be 1 or more, not {value!r}")
    return value


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ZebrabiasError(f"{name} must be a whole number of 1 or more, not {value!r}")
    return value
