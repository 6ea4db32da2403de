import re

import pytest

from zebrabias.blocks import BiasGen
from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import biasgen as sizing

KIT = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")


def subckts(text):
    """{name: [instance lines]} of every subckt in a netlist."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            found[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and line and not line.startswith("*"):
            found[name].append(line)
    return found


def kit_devices(lines):
    """(model, w, l) of every kit device line."""
    found = []
    for line in lines:
        fields = line.split()
        model = next((field for field in fields if field in KIT), None)
        if model:
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            found.append((fields[0], model, params["w"], params["l"]))
    return found


CASES = [
    (["mdac1", "mdac2", "mdac3"], 3, "cyclic"),
    (["mdac1", "mdac2", "mdac3"], 3, "per_leg"),
    (["mdac1", "mdac3"], 3, "cyclic"),
    (["mdac1", "mdac2", "mdac3"], 4, "per_leg"),
    (["mdac2"], 4, "cyclic"),
]


@pytest.mark.parametrize("legs, trim_bits, pd_mode", CASES)
def test_ports(legs, trim_bits, pd_mode):
    block = BiasGen(legs=legs, trim_bits=trim_bits, pd_mode=pd_mode)
    expected = (["VDD", "VSS"] + [f"ibias_{leg}" for leg in legs] + [f"pd_{leg}" for leg in legs]
                + (["cyclic"] if pd_mode == "cyclic" else []) + [f"trim{bit}" for bit in range(trim_bits)])
    assert block.ports == expected
    header = next(line for line in block.netlist().splitlines() if line.startswith(".subckt biasgen "))
    assert header.split()[2:] == expected


@pytest.mark.parametrize("legs, trim_bits, pd_mode", CASES)
def test_devices_the_sizing_asks_for(legs, trim_bits, pd_mode):
    block = BiasGen(legs=legs, trim_bits=trim_bits, pd_mode=pd_mode)
    text = block.netlist()
    cells = subckts(text)
    half = f"w={sizing.DESIGN[0] * 16 / 2 ** (trim_bits + 1):g}u"
    units = {"mdac1": 4, "mdac2": 2, "mdac3": 1}

    # M1 and the trim groups: 2^(n+1) half units and 2, 2, 4, ... in one array with two end dummies a row
    core = kit_devices(cells["biasgen_core"])
    active = [entry for entry in core if entry[0].startswith("XM")]
    assert len(active) == 2 ** (trim_bits + 1) * 2
    assert all(f"w={entry[2]}".startswith(half.split("u")[0]) for entry in active)
    assert {entry[3] for entry in active} == {f"{sizing.DESIGN[1]:g}u"}

    top = kit_devices(cells["biasgen"])
    names = [entry[0] for entry in top]
    # M2 is K times M1, in half units of the same size
    m2 = [entry for entry in top if entry[0].startswith("XM2_")]
    assert len(m2) == sizing.K * 2 ** (trim_bits + 1)
    # the resistor: six rppd units and two dummies, all of the sized unit
    string = kit_devices(cells["biasgen_r"])
    assert len(string) == sizing.R_UNITS + 2
    assert {(entry[2], entry[3]) for entry in string} == {(f"{sizing.R_UNIT_W:g}u", f"{sizing.DESIGN[2]:g}u")}
    # top pair: two 8/8 units a side, ABBA, and two dummies
    pair = kit_devices(cells["biasgen_pair"])
    assert len([entry for entry in pair if entry[0].startswith("XM")]) == 2 * sizing.MIRROR_PER_SIDE
    # master diode and legs in one array
    leg_array = kit_devices(cells["biasgen_legs"])
    assert len([entry for entry in leg_array if entry[0].startswith("XM")]) == (
        sizing.MASTER_UNITS + sum(units[leg] for leg in legs))
    # one cascode unit per leg unit and per master unit
    for leg in legs:
        assert len([name for name in names if name.startswith(f"XLC_{leg}_")]) == units[leg]
    assert len([name for name in names if name.startswith("XMC_")]) == sizing.MASTER_UNITS
    # trim cascodes, switches and inverters: one always-on group and one switched group per bit
    assert len([name for name in names if re.fullmatch(r"XTC\d+", name)]) == trim_bits + 1
    assert len([name for name in names if re.fullmatch(r"XTS\d+[NP]", name)]) == 2 * trim_bits
    # power-down: an NMOS switch to the output and a dump to VSS per leg, a NOR for each leg
    # but the last in cyclic mode
    for leg in legs:
        assert [name for name in names if name.startswith(f"XPS_{leg}")] == [f"XPS_{leg}"]
        assert [name for name in names if name.startswith(f"XPD_{leg}")] == [f"XPD_{leg}"]
    assert not [name for name in names if name.startswith("XPU_")]
    nors = [name for name in names if name.startswith("XPN_")]
    assert len(nors) == (4 * (len(legs) - 1) if pd_mode == "cyclic" else 0)
    # the bias diode of the master and leg cascodes
    diode = next(entry for entry in top if entry[0] == "XBD")
    assert (diode[2], diode[3]) == (f"{sizing.BIAS_DIODE[0]:g}u", f"{sizing.BIAS_DIODE[1]:g}u")


@pytest.mark.parametrize("legs, trim_bits, pd_mode", CASES)
def test_no_switch_moves_a_gate(legs, trim_bits, pd_mode):
    """Power-down and trim steer drain currents; every cascode gate sits on its bias net, and
    the pins drive nothing but their first gate."""
    top = subckts(BiasGen(legs=legs, trim_bits=trim_bits, pd_mode=pd_mode).netlist())["biasgen"]
    gates = {line.split()[0]: line.split()[2] for line in top}
    for name, gate in gates.items():
        if re.fullmatch(r"XLC_\w+_\d+", name):
            assert gate == "vcll", name
        if re.fullmatch(r"X[TR]C\d+", name):
            assert gate == "vcn", name
    pins = {f"trim{bit}" for bit in range(trim_bits)} | {f"pd_{leg}" for leg in legs} | {"cyclic"}
    driven = {name for name, gate in gates.items() if gate in pins}
    # a trim pin meets the input pair of its Schmitt trigger, a pd or cyclic pin its inverter or NOR
    assert driven and all(re.fullmatch(r"XT\d+S[NP][12]|XP[IN]_\w+[NP]\d?", name) for name in driven), driven


@pytest.mark.parametrize("legs, trim_bits, pd_mode", CASES)
def test_only_kit_devices_and_no_multiplier(legs, trim_bits, pd_mode):
    text = BiasGen(legs=legs, trim_bits=trim_bits, pd_mode=pd_mode).netlist()
    own = set(subckts(text))
    for lines in subckts(text).values():
        for line in lines:
            assert line[0].upper() == "X", line
            fields = line.split()
            model = next(field for field in reversed(fields) if "=" not in field)
            assert model in KIT or model in own, line
            assert not any(field.startswith("m=") for field in fields), line


@pytest.mark.parametrize("trim_bits, width", [(3, 2.4), (4, 1.2), (6, 0.3)])
def test_trim_half_unit_is_its_share_of_m1(trim_bits, width):
    block = BiasGen(trim_bits=trim_bits)
    assert block.half_w == pytest.approx(width)
    assert block.half_w * block.m1_count == pytest.approx(sizing.DESIGN[0] * 16)
    assert block.half_w >= 0.3


def test_trim_half_unit_under_the_pcell_minimum_is_refused():
    # 38.4 um over 2^8 half units is 0.15 um
    with pytest.raises(ZebrabiasError, match="0.3 um"):
        BiasGen(trim_bits=7)


@pytest.mark.parametrize("kwargs, words", [
    (dict(legs=["mdac9"]), "mdac9"),
    (dict(legs=["mdac1", "mdac1"]), "more than once"),
    (dict(legs=[]), "empty"),
    (dict(trim_bits=0), "1 or more"),
    (dict(trim_bits=True), "1 or more"),
    (dict(pd_mode="sleepy"), "sleepy"),
])
def test_refusals(kwargs, words):
    with pytest.raises(ZebrabiasError, match=words):
        BiasGen(**kwargs)
