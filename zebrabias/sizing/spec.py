"""Specification files of the sizing (specs/*.yaml): loading and checking.

load() returns a plain dict with the keys of the file in file order, nested
mappings (vdd_v, legs) as dicts of their own. Numbers keep the units named in
their keys (pF, ns, MS/s, V, uA, K). Reading a spec writes nothing.
"""
import math
import numbers
import re
import reprlib
import stat
from pathlib import Path

import yaml

from zebrabias import paths
from zebrabias.errors import ZebrabiasError

SPEC_DIR = Path(paths.path("specs"))
# a spec file takes well under a kilobyte, so a megabyte is none
SIZE_LIMIT = 1 << 20
GDS_HEADER = b"\x00\x06\x00\x02"
EXAMPLES = {"mdac": "specs/mdac1.yaml", "biasgen": "specs/biasgen.yaml"}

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


# Plausible range of every key, both ends allowed: low, high and the unit of the key.
# A value outside it is a typing or unit slip (pF for fF, C for K), and the relations
# stay finite inside it.
VDD_RANGE = (1.0, 5.0, "V")
RANGES = {
    "mdac": {
        "resolution_bits": (6, 16, ""),
        "stage": (1, 15, ""),
        "stage_bits": (1.5, 4.5, ""),
        "n_left": (1, 15, ""),
        "cs_pf": (0.01, 100, "pF"),
        "cf_pf": (0.01, 100, "pF"),
        "load_pf": (0.01, 100, "pF"),
        "cmfb_pf": (0.001, 10, "pF"),
        "sample_rate_msps": (0.1, 1000, "MS/s"),
        "t2_ns": (0.1, 4000, "ns"),
        "full_scale_vpp": (0.1, 10, "V"),
        "vdd_v.min": VDD_RANGE,
        "vdd_v.typ": VDD_RANGE,
        "vdd_v.max": VDD_RANGE,
        "vcm_v": (0.1, 4.5, "V"),
        "vin_cm_v": (0.1, 4.5, "V"),
        "noise_temperature_k": (200, 450, "K"),
    },
    "biasgen": {
        "legs.mdac1": (1, 64, ""),
        "legs.mdac2": (1, 64, ""),
        "legs.mdac3": (1, 64, ""),
        "trim_bits": (1, 6, ""),
        "unit_current_ua": (0.1, 100, "uA"),
        "vdd_v.min": VDD_RANGE,
        "vdd_v.typ": VDD_RANGE,
        "vdd_v.max": VDD_RANGE,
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
    text = _read(path, kind)

    if kind is None:
        kind = _kind_of(path)

    try:
        values = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark is not None else ""
        problem = getattr(error, "problem", None) or str(error)
        raise ZebrabiasError(f"{path}: garbled YAML{where}: {problem}") from None
    except ValueError as error:
        # a whole number of more than 4300 digits, which int() refuses
        raise ZebrabiasError(f"{path}: garbled YAML: {error}") from None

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
    check_ranges(values, kind, source)
    _check_vdd(values, source)
    if kind == "mdac":
        _check_mdac(values, source)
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


def _read(path, kind):
    """The text of a spec file. A folder, a special file, a layout or any other
    binary file is refused with what a spec file must be."""
    try:
        mode = path.stat().st_mode
    except FileNotFoundError:
        raise ZebrabiasError(f"spec file {path} does not exist") from None
    except OSError as error:
        raise ZebrabiasError(f"cannot read spec file {path}: {error.strerror}") from None
    if stat.S_ISDIR(mode):
        _refuse(path, kind, "a folder")
    if not stat.S_ISREG(mode):
        _refuse(path, kind, "a special file")
    try:
        with open(path, "rb") as handle:
            data = handle.read(SIZE_LIMIT + 1)
    except OSError as error:
        raise ZebrabiasError(f"cannot read spec file {path}: {error.strerror}") from None

    if data.startswith(GDS_HEADER):
        _refuse(path, kind, "a GDS layout")
    if len(data) > SIZE_LIMIT:
        _refuse(path, kind, f"over {SIZE_LIMIT >> 20} MiB")
    if b"\0" in data:
        _refuse(path, kind, "a binary file")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        _refuse(path, kind, f"a binary file (byte 0x{data[error.start]:02x} at offset {error.start} is not UTF-8)")


def _refuse(path, kind, found):
    if kind is None:
        try:
            kind = _kind_of(path)
        except ZebrabiasError:
            pass
    if kind in EXAMPLES:
        expected = f"a YAML mapping of the {kind} spec keys (as in {EXAMPLES[kind]})"
    else:
        expected = f"a YAML mapping of the spec keys (as in {' or '.join(EXAMPLES.values())})"
    raise ZebrabiasError(f"spec file {path} is {found}, not {expected}")


# YAML that refuses a key given twice, and reads floats as YAML 1.2 does

class _Loader(yaml.SafeLoader):
    pass


# PyYAML follows YAML 1.1, which reads 1e0, 1E3 and +.5 as strings. YAML 1.2 reads
# them as floats, so they are added here. A number with neither a point nor an
# exponent stays a whole number.
FLOAT = re.compile(r"^[-+]?(?:\.[0-9]+(?:[eE][-+]?[0-9]+)?|[0-9]+\.[0-9]*(?:[eE][-+]?[0-9]+)?|[0-9]+[eE][-+]?[0-9]+)$")
_Loader.add_implicit_resolver("tag:yaml.org,2002:float", FLOAT, list("-+.0123456789"))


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
                raise ZebrabiasError(f"{source}: {name} must be a mapping with keys {', '.join(kind)}, "
                                     f"not {_shown(value)}")
            _check_keys(value, kind, source, name + ".")
        elif not _is_type(value, kind):
            raise ZebrabiasError(f"{source}: {name} must be {kind}, not {_shown(value)}")


def _shown(value):
    # YAML aliases can nest one list in itself many times over, and its full repr would take minutes
    return reprlib.repr(value)


def _is_type(value, kind):
    if isinstance(value, bool):
        return False
    if kind == WHOLE:
        return isinstance(value, int)
    # an infinity (1e400 overflows to one) is a number out of every range, which check_ranges says
    return isinstance(value, int) or isinstance(value, float) and not math.isnan(value)


# Ranges

def check_ranges(values, kind, source="spec"):
    """Refuse a key outside its range in RANGES. A key that is missing or not a number is left to check()."""
    for name, (low, high, unit) in RANGES[kind].items():
        value = values
        for key in name.split("."):
            value = value.get(key) if isinstance(value, dict) else None
        if not _is_type(value, NUMBER) or low <= value <= high:
            continue
        bound = f"{low:g} {unit}".rstrip() + " or more" if value < low else f"{high:g} {unit}".rstrip() + " or less"
        message = (f"{source}: {name} must be {bound}, not {_text(value)}; "
                   f"its range is " + f"{low:g} to {high:g} {unit}".rstrip())
        if unit == "K" and -273.15 <= value < low:
            message += f". A kelvin key takes no Celsius value ({value:g} C is {value + 273.15:g} K)"
        raise ZebrabiasError(message)


def _text(value):
    if isinstance(value, float):
        return f"{value:g}"
    digits = str(value)
    return digits if len(digits) <= 12 else f"{digits[:6]}... ({len(digits)} digits)"


# Values that contradict each other

def _check_vdd(values, source):
    vdd = values["vdd_v"]
    if not vdd["min"] <= vdd["typ"] <= vdd["max"]:
        raise ZebrabiasError(f"{source}: vdd_v must hold min <= typ <= max, not {vdd['min']}, {vdd['typ']}, {vdd['max']}")


def _check_mdac(values, source):
    for key in ("vcm_v", "vin_cm_v"):
        if not values[key] < values["vdd_v"]["min"]:
            raise ZebrabiasError(f"{source}: {key} {values[key]} V must lie below vdd_v.min {values['vdd_v']['min']} V")

    try:
        bits = bits_per_stage(values["stage_bits"])
    except ZebrabiasError as error:
        raise ZebrabiasError(f"{source}: {error}") from None
    n_left = values["resolution_bits"] - values["stage"] * (bits - 1)
    if values["n_left"] != n_left:
        raise ZebrabiasError(
            f"{source}: n_left {values['n_left']} contradicts resolution_bits {values['resolution_bits']}, "
            f"stage {values['stage']} and stage_bits {values['stage_bits']}, which give {n_left}")

    # phase 2 gets at most half of the sample period
    half_period_ns = 1e3 / (2 * values["sample_rate_msps"])
    if values["t2_ns"] >= half_period_ns:
        raise ZebrabiasError(
            f"{source}: t2_ns {values['t2_ns']} must be below half the sample period, {half_period_ns:g} ns "
            f"at sample_rate_msps {values['sample_rate_msps']}")
