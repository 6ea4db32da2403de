"""Specification files of the sizing (specs/*.yaml): loading and checking.

load() returns a plain dict with the keys of the file in file order, nested
mappings (vdd_v, legs) as dicts of their own. Numbers keep the units named in
their keys (pF, ns, MS/s, V, uA, K). Reading a spec writes nothing.
"""
import math
import numbers
import re
from pathlib import Path

import yaml

from zebrabias.errors import ZebrabiasError

SPEC_DIR = Path(__file__).resolve().parents[2] / "specs"

NUMBER = "a number"
WHOLE = "a whole number"

VDD = {"min": NUMBER, "typ": NUMBER, "max": NUMBER}

SCHEMAS = {
    "mdac": {
        "resolution_bits": WHOLE,
        "stage": WHOLE,
        "stage_bits": NUMBER,
        "n_left": WHOLE,
        "cs_pf": NUMBER,
        "cf_pf": NUMBER,
        "load_pf": NUMBER,
        "cmfb_pf": NUMBER,
        "sample_rate_msps": NUMBER,
        "t2_ns": NUMBER,
        "full_scale_vpp": NUMBER,
        "vdd_v": VDD,
        "vcm_v": NUMBER,
        "vin_cm_v": NUMBER,
        "noise_temperature_k": NUMBER,
    },
    "biasgen": {
        "legs": {"mdac1": WHOLE, "mdac2": WHOLE, "mdac3": WHOLE},
        "trim_bits": WHOLE,
        "unit_current_ua": NUMBER,
        "vdd_v": VDD,
    },
}


def bits_per_stage(stage_bits):
    """B of the power chapter of "Pipeline ADC Design Methodology" for a stage of stage_bits.

    A x.5-bit stage has one bit of redundancy and 2^B - 2 comparators with
    B = stage_bits + 0.5, so a 1.5-bit stage is B = 2.
    """
    if (isinstance(stage_bits, bool) or not isinstance(stage_bits, numbers.Real)
            or stage_bits < 1.5 or (stage_bits - 0.5) % 1 != 0):
        raise ZebrabiasError(f"stage_bits must be 1.5, 2.5, 3.5 and so on, not {stage_bits!r}")
    return round(stage_bits + 0.5)


def load(name_or_path, kind=None):
    """Read and check one spec file; return its values as a dict.

    A bare name such as "mdac1" reads specs/mdac1.yaml in the repository. A
    path is read as given. kind ("mdac" or "biasgen") picks the schema and is
    taken from the file name (mdac<n>, biasgen) when not given.
    """
    path = _locate(name_or_path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ZebrabiasError(f"spec file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ZebrabiasError(f"cannot read spec file {path}: {error}") from None

    if kind is None:
        kind = _kind_of(path)

    try:
        values = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark is not None else ""
        problem = getattr(error, "problem", None) or str(error)
        raise ZebrabiasError(f"{path}: garbled YAML{where}: {problem}") from None

    return check(values, kind, source=str(path))


def check(values, kind, source="spec"):
    """Check values against the schema and the rules of kind; return them unchanged."""
    if kind not in SCHEMAS:
        raise ZebrabiasError(f"{source}: unknown spec kind {kind!r}, use one of {', '.join(SCHEMAS)}")
    if values is None:
        raise ZebrabiasError(f"{source}: the file is empty")
    if not isinstance(values, dict):
        raise ZebrabiasError(f"{source}: the top level must be a mapping of keys, not a {type(values).__name__}")

    _check_keys(values, SCHEMAS[kind], source, "")
    _check_vdd(values, source)
    if kind == "mdac":
        _check_mdac(values, source)
    else:
        _check_biasgen(values, source)
    return values


# Locating the file

def _locate(name_or_path):
    if isinstance(name_or_path, Path):
        return name_or_path
    if not isinstance(name_or_path, str) or not name_or_path:
        raise ZebrabiasError(f"spec name or path must be a string, not {name_or_path!r}")
    if re.fullmatch(r"[a-z][a-z0-9_]*", name_or_path):
        return SPEC_DIR / f"{name_or_path}.yaml"
    return Path(name_or_path)


def _kind_of(path):
    if path.stem == "biasgen":
        return "biasgen"
    if re.fullmatch(r"mdac\d+", path.stem):
        return "mdac"
    raise ZebrabiasError(f"cannot tell the spec kind of {path} from its name, pass kind='mdac' or kind='biasgen'")


# YAML that refuses a key given twice

class _Loader(yaml.SafeLoader):
    pass


def _construct_mapping(loader, node):
    mapping = loader.construct_mapping(node)
    if len(mapping) < len(node.value):
        seen = set()
        for key_node, _ in node.value:
            key = loader.construct_object(key_node)
            if key in seen:
                raise yaml.constructor.ConstructorError(None, None, f"key {key} is given twice", key_node.start_mark)
            seen.add(key)
    return mapping


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)


# Keys and types

def _check_keys(values, schema, source, prefix):
    for key in values:
        if key not in schema:
            raise ZebrabiasError(f"{source}: unknown key {prefix}{key}, expected one of {', '.join(schema)}")
    for key, kind in schema.items():
        name = prefix + key
        if key not in values:
            raise ZebrabiasError(f"{source}: missing key {name}")
        value = values[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise ZebrabiasError(f"{source}: {name} must be a mapping with keys {', '.join(kind)}, not {value!r}")
            _check_keys(value, kind, source, name + ".")
        elif not _is_type(value, kind):
            raise ZebrabiasError(f"{source}: {name} must be {kind}, not {value!r}")


def _is_type(value, kind):
    if isinstance(value, bool):
        return False
    if kind == WHOLE:
        return isinstance(value, int)
    return isinstance(value, (int, float)) and math.isfinite(value)


# Values that contradict each other

def _check_vdd(values, source):
    vdd = values["vdd_v"]
    for corner in ("min", "typ", "max"):
        _positive(vdd[corner], f"vdd_v.{corner}", source)
    if not vdd["min"] <= vdd["typ"] <= vdd["max"]:
        raise ZebrabiasError(f"{source}: vdd_v must hold min <= typ <= max, not {vdd['min']}, {vdd['typ']}, {vdd['max']}")


def _check_mdac(values, source):
    for key in ("cs_pf", "cf_pf", "load_pf", "cmfb_pf", "sample_rate_msps", "t2_ns",
                "full_scale_vpp", "noise_temperature_k"):
        _positive(values[key], key, source)

    for key in ("vcm_v", "vin_cm_v"):
        if not 0 < values[key] < values["vdd_v"]["min"]:
            raise ZebrabiasError(f"{source}: {key} {values[key]} V must lie between 0 and vdd_v.min {values['vdd_v']['min']} V")

    if values["stage"] < 1:
        raise ZebrabiasError(f"{source}: stage must be 1 or more, not {values['stage']}")
    try:
        bits = bits_per_stage(values["stage_bits"])
    except ZebrabiasError as error:
        raise ZebrabiasError(f"{source}: {error}") from None
    n_left = values["resolution_bits"] - values["stage"] * (bits - 1)
    if values["n_left"] != n_left:
        raise ZebrabiasError(
            f"{source}: n_left {values['n_left']} contradicts resolution_bits {values['resolution_bits']}, "
            f"stage {values['stage']} and stage_bits {values['stage_bits']}, which give {n_left}")
    if n_left < 1:
        raise ZebrabiasError(f"{source}: n_left must be 1 or more, not {n_left}")

    # phase 2 gets at most half of the sample period
    half_period_ns = 1e3 / (2 * values["sample_rate_msps"])
    if values["t2_ns"] >= half_period_ns:
        raise ZebrabiasError(
            f"{source}: t2_ns {values['t2_ns']} must be below half the sample period, {half_period_ns:g} ns "
            f"at sample_rate_msps {values['sample_rate_msps']}")


def _check_biasgen(values, source):
    for leg, units in values["legs"].items():
        if units < 1:
            raise ZebrabiasError(f"{source}: legs.{leg} must be 1 unit or more, not {units}")
    if values["trim_bits"] < 1:
        raise ZebrabiasError(f"{source}: trim_bits must be 1 or more, not {values['trim_bits']}")
    _positive(values["unit_current_ua"], "unit_current_ua", source)


def _positive(value, key, source):
    if value <= 0:
        raise ZebrabiasError(f"{source}: {key} must be positive, not {value}")
