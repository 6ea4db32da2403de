import copy
from pathlib import Path

import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import spec

CASES = Path(__file__).parent / "cases" / "specs"

# committed specs with one fault each, and the words their message must hold
BAD_FILES = [
    ("mdac1_missing_key.yaml", "mdac", "missing key t2_ns"),
    ("mdac1_string_number.yaml", "mdac", "cs_pf must be a number"),
    ("mdac1_bool_number.yaml", "mdac", "load_pf must be a number"),
    ("mdac1_float_whole.yaml", "mdac", "n_left must be a whole number"),
    ("mdac1_vdd_not_mapping.yaml", "mdac", "vdd_v must be a mapping"),
    ("mdac1_unknown_key.yaml", "mdac", "unknown key gain_db"),
    ("mdac1_unknown_vdd_key.yaml", "mdac", "unknown key vdd_v.nom"),
    ("mdac1_garbled.yaml", "mdac", "garbled YAML at line 7"),
    ("mdac1_duplicate_key.yaml", "mdac", "line 10: key cs_pf is given twice"),
    ("mdac1_empty.yaml", "mdac", "empty"),
    ("mdac1_list.yaml", "mdac", "must be a mapping of keys, not a list"),
    ("mdac1_n_left.yaml", "mdac", "n_left 8 contradicts"),
    ("mdac1_vdd_order.yaml", "mdac", "vdd_v must hold min <= typ <= max"),
    ("biasgen_float_whole.yaml", "biasgen", "trim_bits must be a whole number"),
    ("biasgen_unknown_leg.yaml", "biasgen", "unknown key legs.mdac4"),
    ("biasgen_missing_leg.yaml", "biasgen", "missing key legs.mdac2"),
]


def variant(values, **changes):
    values = copy.deepcopy(values)
    values.update(changes)
    return values


def vdd(low, typical, high):
    return {"min": low, "typ": typical, "max": high}


# Committed specs

def test_committed_specs_load(mdac, biasgen):
    assert mdac["n_left"] == 9
    assert mdac["cs_pf"] == pytest.approx(1.0, rel=1e-12)
    assert mdac["vdd_v"] == vdd(3.0, 3.3, 3.6)
    assert list(biasgen["legs"].items()) == [("mdac1", 4), ("mdac2", 2), ("mdac3", 1)]
    assert biasgen["trim_bits"] == 3


def test_load_by_path_equals_load_by_name(mdac):
    assert spec.load(spec.SPEC_DIR / "mdac1.yaml") == mdac
    assert spec.load(str(spec.SPEC_DIR / "biasgen.yaml")) == spec.load("biasgen")


def test_loading_writes_nothing():
    folders = [spec.SPEC_DIR, CASES]
    before = [sorted((p.name, p.stat().st_mtime_ns) for p in folder.iterdir()) for folder in folders]
    spec.load("mdac1")
    spec.load("biasgen")
    with pytest.raises(ZebrabiasError):
        spec.load(CASES / "mdac1_garbled.yaml", kind="mdac")
    assert [sorted((p.name, p.stat().st_mtime_ns) for p in folder.iterdir()) for folder in folders] == before


# Bad files

@pytest.mark.parametrize("name, kind, words", BAD_FILES)
def test_bad_file_refused(name, kind, words):
    with pytest.raises(ZebrabiasError) as error:
        spec.load(CASES / name, kind=kind)
    assert name in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("name", ["mdac9", str(CASES / "nokit.yaml")])
def test_missing_file_refused(name):
    with pytest.raises(ZebrabiasError, match="does not exist") as error:
        spec.load(name)
    assert Path(name).stem in str(error.value)


def test_kind_needed_for_other_names():
    with pytest.raises(ZebrabiasError, match="kind"):
        spec.load(CASES / "mdac1_n_left.yaml")
    with pytest.raises(ZebrabiasError, match="nokit"):
        spec.check({}, "nokit")


# Limits of the mdac checks

POSITIVE = ["cs_pf", "cf_pf", "load_pf", "cmfb_pf", "sample_rate_msps", "t2_ns", "full_scale_vpp", "noise_temperature_k"]


@pytest.mark.parametrize("key", POSITIVE)
def test_zero_refused_small_accepted(mdac, key):
    with pytest.raises(ZebrabiasError, match=key):
        spec.check(variant(mdac, **{key: 0}), "mdac")
    spec.check(variant(mdac, **{key: 1e-6}), "mdac")


MDAC_ACCEPTED = [
    {"t2_ns": 24.99},
    {"vdd_v": vdd(3.3, 3.3, 3.6)},
    {"vdd_v": vdd(3.0, 3.6, 3.6)},
    {"vcm_v": 2.99},
    {"vin_cm_v": 0.01},
    {"stage_bits": 2.5, "n_left": 8},
    {"stage": 2, "n_left": 8},
    {"resolution_bits": 2, "n_left": 1},
]
MDAC_REFUSED = [
    ({"t2_ns": 25}, "t2_ns"),  # half of 50 ns at 20 MS/s
    ({"vdd_v": vdd(3.31, 3.3, 3.6)}, "vdd_v"),
    ({"vdd_v": vdd(3.0, 3.61, 3.6)}, "vdd_v"),
    ({"vdd_v": vdd(0, 3.3, 3.6)}, "vdd_v.min"),
    ({"vcm_v": 3.0}, "vcm_v"),
    ({"vcm_v": 0}, "vcm_v"),
    ({"vin_cm_v": 3.0}, "vin_cm_v"),
    ({"stage_bits": 2.0}, "stage_bits"),
    ({"stage_bits": 0.5, "n_left": 10}, "stage_bits"),
    ({"stage": 0, "n_left": 10}, "stage"),
    ({"n_left": 10}, "n_left"),
    ({"resolution_bits": 1, "n_left": 0}, "n_left"),
    ({"t2_ns": float("nan")}, "t2_ns"),
]


@pytest.mark.parametrize("changes", MDAC_ACCEPTED)
def test_mdac_just_inside_limit(mdac, changes):
    spec.check(variant(mdac, **changes), "mdac")


@pytest.mark.parametrize("changes, key", MDAC_REFUSED)
def test_mdac_just_past_limit(mdac, changes, key):
    with pytest.raises(ZebrabiasError, match=key):
        spec.check(variant(mdac, **changes), "mdac")


# Limits of the biasgen checks

@pytest.mark.parametrize("changes, key", [
    ({"legs": {"mdac1": 4, "mdac2": 2, "mdac3": 0}}, "legs.mdac3"),
    ({"trim_bits": 0}, "trim_bits"),
    ({"unit_current_ua": 0}, "unit_current_ua"),
])
def test_biasgen_just_past_limit(biasgen, changes, key):
    with pytest.raises(ZebrabiasError, match=key):
        spec.check(variant(biasgen, **changes), "biasgen")


def test_biasgen_just_inside_limit(biasgen):
    spec.check(variant(biasgen, trim_bits=1, unit_current_ua=1e-6), "biasgen")


def test_bits_per_stage():
    assert spec.bits_per_stage(1.5) == 2
    assert spec.bits_per_stage(2.5) == 3
    for bad in (1.0, 2.0, True, "1.5"):
        with pytest.raises(ZebrabiasError, match="stage_bits"):
            spec.bits_per_stage(bad)
