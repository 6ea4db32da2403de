import copy
import os
import re
from pathlib import Path

import klayout.db
import pytest
import yaml

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import relations, spec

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
    ("mdac1_alias_bomb.yaml", "mdac", "cs_pf must be a number, not [['x', 'x', 'x', 'x', 'x', 'x', ...], "),
]


def variant(values, **changes):
    values = copy.deepcopy(values)
    values.update(changes)
    return values


def vdd(low, typical, high):
    return {"min": low, "typ": typical, "max": high}


def listing(folder):
    return sorted((path.name, path.stat().st_mtime_ns) for path in Path(folder).iterdir())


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


# Ranges of every key

def set_key(values, name, value):
    values = copy.deepcopy(values)
    *path, last = name.split(".")
    target = values
    for key in path:
        target = target[key]
    target[last] = value
    return values


def past(low, high):
    """Values just below and just above a range: one step for whole bounds, 1 % otherwise."""
    if isinstance(low, int) and isinstance(high, int):
        return low - 1, high + 1
    return low * 0.99, high * 1.01


RANGE_CASES = [(kind, name, value) for kind in spec.RANGES for name, (low, high, _) in spec.RANGES[kind].items()
               for value in past(low, high)]


def test_every_key_has_a_range():
    for kind, schema in spec.SCHEMAS.items():
        names = [f"{key}.{inner}" if isinstance(value, dict) else key
                 for key, value in schema.items() for inner in (value if isinstance(value, dict) else [None])]
        assert sorted(names) == sorted(spec.RANGES[kind]), kind


@pytest.mark.parametrize("kind, name, value", RANGE_CASES)
def test_just_past_range_refused(mdac, biasgen, kind, name, value):
    low, high, unit = spec.RANGES[kind][name]
    values = set_key(mdac if kind == "mdac" else biasgen, name, value)
    with pytest.raises(ZebrabiasError) as error:
        spec.check(values, kind, source="case.yaml")
    message = str(error.value)
    assert message.startswith(f"case.yaml: {name} must be ")
    assert f"its range is {low:g} to {high:g} {unit}".rstrip() in message


# each end of every range, with the keys that the end contradicts moved along
MDAC_ENDS = [
    {"resolution_bits": 6, "n_left": 5, "stage": 1, "stage_bits": 1.5},
    {"resolution_bits": 16, "n_left": 15},
    {"resolution_bits": 16, "stage": 15, "n_left": 1},
    {"stage_bits": 4.5, "n_left": 6},
    {"cs_pf": 0.01, "cf_pf": 0.01, "load_pf": 0.01, "cmfb_pf": 0.001},
    {"cs_pf": 100, "cf_pf": 100, "load_pf": 100, "cmfb_pf": 10},
    {"sample_rate_msps": 0.1, "t2_ns": 4000},
    {"sample_rate_msps": 1000, "t2_ns": 0.1},
    {"full_scale_vpp": 0.1},
    {"full_scale_vpp": 10},
    {"vdd_v": vdd(1.0, 1.0, 1.0), "vcm_v": 0.1, "vin_cm_v": 0.1},
    {"vdd_v": vdd(5.0, 5.0, 5.0), "vcm_v": 4.5, "vin_cm_v": 4.5},
    {"noise_temperature_k": 200},
    {"noise_temperature_k": 450},
]
BIASGEN_ENDS = [
    {"legs": {"mdac1": 1, "mdac2": 1, "mdac3": 1}, "trim_bits": 1, "unit_current_ua": 0.1,
     "vdd_v": vdd(1.0, 1.0, 1.0)},
    {"legs": {"mdac1": 64, "mdac2": 64, "mdac3": 64}, "trim_bits": 6, "unit_current_ua": 100,
     "vdd_v": vdd(5.0, 5.0, 5.0)},
]


def flat(values, prefix=""):
    found = {}
    for key, value in values.items():
        if isinstance(value, dict):
            found.update(flat(value, f"{prefix}{key}."))
        else:
            found[prefix + key] = value
    return found


def test_ends_cover_every_range():
    for kind, ends in (("mdac", MDAC_ENDS), ("biasgen", BIASGEN_ENDS)):
        given = [flat(changes) for changes in ends]
        for name, (low, high, _) in spec.RANGES[kind].items():
            for end in (low, high):
                assert any(changes.get(name) == end for changes in given), (name, end)


@pytest.mark.parametrize("changes", MDAC_ENDS)
def test_mdac_range_ends_accepted(mdac, changes):
    spec.check(variant(mdac, **changes), "mdac")


@pytest.mark.parametrize("changes", BIASGEN_ENDS)
def test_biasgen_range_ends_accepted(biasgen, changes):
    spec.check(variant(biasgen, **changes), "biasgen")


@pytest.mark.parametrize("value", [85, 27, -40, 199.9])
def test_kelvin_key_refuses_celsius(mdac, value):
    with pytest.raises(ZebrabiasError) as error:
        spec.check(variant(mdac, noise_temperature_k=value), "mdac", source="case.yaml")
    message = str(error.value)
    assert "noise_temperature_k" in message and "200 to 450 K" in message
    assert f"Celsius value ({value:g} C is {value + 273.15:g} K)" in message


def test_huge_whole_number_refused(mdac):
    with pytest.raises(ZebrabiasError, match=r"resolution_bits must be 16 or less, not 100000\.\.\. \(401 digits\)"):
        spec.check(variant(mdac, resolution_bits=10 ** 400), "mdac")
    with pytest.raises(ZebrabiasError, match="cs_pf must be 100 pF or less"):
        spec.check(variant(mdac, cs_pf=10 ** 400), "mdac")


# Rules between keys

MDAC_ACCEPTED = [
    {"t2_ns": 24.99},
    {"vdd_v": vdd(3.3, 3.3, 3.6)},
    {"vdd_v": vdd(3.0, 3.6, 3.6)},
    {"vcm_v": 2.99},
    {"stage_bits": 2.5, "n_left": 8},
    {"stage": 2, "n_left": 8},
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
    ({"resolution_bits": 6, "n_left": 0}, "n_left"),
    ({"t2_ns": float("nan")}, "t2_ns"),
]


@pytest.mark.parametrize("changes", MDAC_ACCEPTED)
def test_mdac_just_inside_limit(mdac, changes):
    spec.check(variant(mdac, **changes), "mdac")


@pytest.mark.parametrize("changes, key", MDAC_REFUSED)
def test_mdac_just_past_limit(mdac, changes, key):
    with pytest.raises(ZebrabiasError, match=key):
        spec.check(variant(mdac, **changes), "mdac")


# Values that would overflow the relations

@pytest.mark.parametrize("relation, changes, words", [
    ("min_gain", {"cf_pf": 1e-300}, "cf_pf must be 0.01 pF or more, not 1e-300; its range is 0.01 to 100 pF"),
    ("min_gain_db", {"n_left": 2000}, "n_left must be 15 or less, not 2000; its range is 1 to 15"),
    ("min_sampling_cap", {"resolution_bits": 5000}, "resolution_bits must be 16 or less, not 5000"),
    ("stage_scale", {"stage_bits": 1e300}, "stage_bits must be 4.5 or less, not 1e+300"),
    ("max_tau", {"t2_ns": 1e308, "n_left": 10 ** 400}, "n_left must be 15 or less"),
])
def test_overflow_refused_by_range(mdac, relation, changes, words):
    with pytest.raises(ZebrabiasError) as error:
        getattr(relations, relation)(variant(mdac, **changes))
    assert str(error.value).startswith(f"{relation}: spec: ")
    assert words in str(error.value)


def test_overflow_of_device_figures_refused(mdac):
    with pytest.raises(ZebrabiasError, match="tau overflows with these arguments: the result is not a finite number"):
        relations.tau(mdac, 5e-324, 1e-15, 1e-15, 1e-15)


def test_every_relation_is_guarded():
    public = [name for name, value in vars(relations).items()
              if callable(value) and not name.startswith("_") and getattr(value, "__module__", "") == relations.__name__]
    assert public
    for name in public:
        assert getattr(relations, name).__wrapped__, name


@pytest.mark.parametrize("name, words", [
    ("mdac1_celsius.yaml", "noise_temperature_k must be 200 K or more, not 85; its range is 200 to 450 K. "
                           "A kelvin key takes no Celsius value (85 C is 358.15 K)"),
    ("mdac1_tiny_cf.yaml", "cf_pf must be 0.01 pF or more, not 1e-300; its range is 0.01 to 100 pF"),
    ("mdac1_huge_resolution.yaml", "resolution_bits must be 16 or less, not 100000; its range is 6 to 16"),
])
def test_range_file_refused_and_nothing_written(name, words):
    before = listing(CASES) + listing(spec.SPEC_DIR)
    with pytest.raises(ZebrabiasError) as error:
        spec.load(CASES / name, kind="mdac")
    assert str(error.value) == f"{CASES / name}: {words}"
    assert listing(CASES) + listing(spec.SPEC_DIR) == before


# Biasgen keys

@pytest.mark.parametrize("changes, key", [
    ({"legs": {"mdac1": 4, "mdac2": 2, "mdac3": 0}}, "legs.mdac3"),
    ({"trim_bits": 0}, "trim_bits"),
    ({"unit_current_ua": 0}, "unit_current_ua"),
])
def test_biasgen_just_past_limit(biasgen, changes, key):
    with pytest.raises(ZebrabiasError, match=key):
        spec.check(variant(biasgen, **changes), "biasgen")


def test_bits_per_stage():
    assert spec.bits_per_stage(1.5) == 2
    assert spec.bits_per_stage(2.5) == 3
    for bad in (1.0, 2.0, True, "1.5"):
        with pytest.raises(ZebrabiasError, match="stage_bits"):
            spec.bits_per_stage(bad)


# Floats as YAML 1.2 reads them

def test_yaml12_floats_load_as_the_committed_spec(mdac):
    values = spec.load(CASES / "mdac1_yaml12_floats.yaml", kind="mdac")
    assert values == mdac
    assert isinstance(values["cf_pf"], float) and isinstance(values["resolution_bits"], int)


@pytest.mark.parametrize("text, value", [
    ("1e0", 1.0), ("1E3", 1000.0), ("+1.5", 1.5), (".5", 0.5), ("1.e-3", 0.001), ("-.5e+2", -50.0),
    ("+.5", 0.5), ("5E-1", 0.5), ("1.5e+1", 15.0), ("2.", 2.0),
])
def test_yaml12_float_read(text, value):
    found = yaml.load(f"cf_pf: {text}", Loader=spec._Loader)["cf_pf"]
    assert isinstance(found, float) and found == value


@pytest.mark.parametrize("text", ["10", "+10", "-3"])
def test_whole_number_stays_whole(text):
    assert isinstance(yaml.load(f"n: {text}", Loader=spec._Loader)["n"], int)


def test_plain_yaml_loader_is_left_alone():
    assert yaml.safe_load("cf_pf: 1e0")["cf_pf"] == "1e0"


@pytest.mark.parametrize("text", ["1e", "e3", "1.2.3", "1.5pF", "1e0.5", "+-1", ".e1", "true", "yes", "on", "'1e0'"])
def test_not_a_number_refused(mdac, text):
    found = yaml.load(f"cf_pf: {text}", Loader=spec._Loader)["cf_pf"]
    with pytest.raises(ZebrabiasError, match=r"case.yaml: cf_pf must be a number, not "):
        spec.check(variant(mdac, cf_pf=found), "mdac", source="case.yaml")


@pytest.mark.parametrize("text, words", [
    ("9.9e-3", "cf_pf must be 0.01 pF or more, not 0.0099; its range is 0.01 to 100 pF"),
    ("1.01E2", "cf_pf must be 100 pF or less, not 101; its range is 0.01 to 100 pF"),
])
def test_exponent_just_past_range_refused(mdac, text, words):
    found = yaml.load(f"cf_pf: {text}", Loader=spec._Loader)["cf_pf"]
    with pytest.raises(ZebrabiasError, match=re.escape(words)):
        spec.check(variant(mdac, cf_pf=found), "mdac")


@pytest.mark.parametrize("text", ["1e-2", "1E2"])
def test_exponent_at_range_end_accepted(mdac, text):
    spec.check(variant(mdac, cf_pf=yaml.load(f"cf_pf: {text}", Loader=spec._Loader)["cf_pf"]), "mdac")


def test_exponent_on_a_whole_key_refused(mdac):
    found = yaml.load("n_left: 9e0", Loader=spec._Loader)["n_left"]
    with pytest.raises(ZebrabiasError, match="n_left must be a whole number, not 9.0"):
        spec.check(variant(mdac, n_left=found), "mdac")


@pytest.mark.parametrize("name, words", [
    ("mdac1_exponent_tiny_cf.yaml", "cf_pf must be 0.01 pF or more, not 1e-200; its range is 0.01 to 100 pF"),
    ("mdac1_exponent_huge_cf.yaml", "cf_pf must be 100 pF or less, not inf; its range is 0.01 to 100 pF"),
])
def test_exponent_file_refused_by_range(name, words):
    with pytest.raises(ZebrabiasError) as error:
        spec.load(CASES / name, kind="mdac")
    assert str(error.value) == f"{CASES / name}: {words}"


def test_nan_is_not_a_number(mdac):
    with pytest.raises(ZebrabiasError, match="cf_pf must be a number, not nan"):
        spec.check(variant(mdac, cf_pf=yaml.load("x: .nan", Loader=spec._Loader)["x"]), "mdac")


# Files that are no spec at all

MDAC_EXPECTED = "not a YAML mapping of the mdac spec keys (as in specs/mdac1.yaml)"


def gds(path):
    layout = klayout.db.Layout()
    layout.create_cell("TOP")
    layout.write(str(path))
    return path


@pytest.mark.parametrize("make, found", [
    (lambda folder: folder, "a folder"),
    (lambda folder: gds(folder / "mdac1.gds"), "a GDS layout"),
    (lambda folder: write_bytes(folder / "mdac1.yaml", bytes(range(256))), "a binary file"),
    (lambda folder: write_bytes(folder / "mdac1.yaml", b"cs_pf: \xff\xfe\n"),
     "a binary file (byte 0xff at offset 7 is not UTF-8)"),
    (lambda folder: fifo(folder / "mdac1.yaml"), "a special file"),
    (lambda folder: write_bytes(folder / "mdac1.yaml", b" " * (spec.SIZE_LIMIT + 1)), "over 1 MiB"),
])
def test_no_spec_file_refused(tmp_path, make, found):
    path = make(tmp_path)
    with pytest.raises(ZebrabiasError) as error:
        spec.load(path, kind="mdac")
    assert str(error.value) == f"spec file {path} is {found}, {MDAC_EXPECTED}"


def test_spec_at_size_limit_is_read(tmp_path):
    path = write_bytes(tmp_path / "mdac1.yaml", b" " * spec.SIZE_LIMIT)
    with pytest.raises(ZebrabiasError, match="the file is empty"):
        spec.load(path)


def test_kind_unknown_names_both_examples(tmp_path):
    path = gds(tmp_path / "cell.gds")
    with pytest.raises(ZebrabiasError) as error:
        spec.load(path)
    assert str(error.value) == (f"spec file {path} is a GDS layout, not a YAML mapping of the spec keys "
                                "(as in specs/mdac1.yaml or specs/biasgen.yaml)")


def write_bytes(path, data):
    path.write_bytes(data)
    return path


def fifo(path):
    os.mkfifo(path)
    return path
