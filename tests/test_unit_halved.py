import concurrent.futures
import os
import re

import benchrun
import pytest

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import limits

CASES = os.path.join(benchrun.ROOT, "tests", "cases", "unit_halved")
WIDTH = re.compile(r"\bw=(\d+(?:\.\d+)?)u\b", re.IGNORECASE)

# Hand figure of one mdac1 unit at half W
#   the bench takes ratio_2_1_pct = (I2 / I1 / (2 / 4) - 1) * 100, per unit, positive when mdac2 runs high
#   clean legs: I1 = 4 units, I2 = 2 units, so 0 %
#   halved: I1 = 3.5 units, so (2 / 3.5) / (2 / 4) - 1 = 4 / 3.5 - 1 = 1 / 7, or +14.29 %
HAND_PCT = (4 / 3.5 - 1) * 100


def mdac1_units(netlist):
    """Indices in netlist.splitlines() of the biasgen_legs units whose drain the top cell wires to mdac1_d."""
    rows = [line.split() for line in netlist.splitlines()]

    # port of the legs that carries mdac1
    calls = [words for words in rows if len(words) > 1 and words[0][0] in "xX"
             and words[-1].lower() == "biasgen_legs"]
    if len(calls) != 1:
        raise ZebrabiasError(f"{len(calls)} calls of biasgen_legs in the netlist, not one")
    nets = [net.lower() for net in calls[0][1:-1]]
    if "mdac1_d" not in nets:
        raise ZebrabiasError(f"the biasgen_legs call does not wire mdac1_d: {' '.join(calls[0])}")
    starts = [number for number, words in enumerate(rows)
              if [word.lower() for word in words[:2]] == [".subckt", "biasgen_legs"]]
    if len(starts) != 1:
        raise ZebrabiasError(f"{len(starts)} definitions of biasgen_legs in the netlist, not one")
    ports = rows[starts[0]][2:]
    if len(ports) != len(nets):
        raise ZebrabiasError(f"biasgen_legs has {len(ports)} ports and its call {len(nets)} nets")
    drain = ports[nets.index("mdac1_d")].lower()

    # units on that drain
    units = []
    for number in range(starts[0] + 1, len(rows)):
        words = rows[number]
        if words and words[0].lower() == ".ends":
            break
        pmos = len(words) > 5 and words[0][0] in "xX" and words[5].lower() == "sg13_hv_pmos"
        if pmos and words[1].lower() == drain:
            units.append(number)
    else:
        raise ZebrabiasError("biasgen_legs has no .ends")
    if not units:
        raise ZebrabiasError(f"no mdac1 unit on {drain} in biasgen_legs")
    return units


def halve_mdac1_unit(netlist):
    """The netlist with the first mdac1 unit of biasgen_legs at half its W, every other line as it was."""
    lines = netlist.splitlines(keepends=True)
    number = mdac1_units(netlist)[0]
    line = lines[number]
    width = WIDTH.search(line)
    if not width:
        raise ZebrabiasError(f"no width in um on the mdac1 unit: {line.strip()}")
    lines[number] = f"{line[:width.start(1)]}{float(width.group(1)) / 2:g}{line[width.end(1):]}"
    return "".join(lines)


def case(name):
    with open(os.path.join(CASES, f"{name}.spice")) as handle:
        return handle.read()


# Netlist edit

def test_committed_legs_have_four_mdac1_units():
    netlist = benchrun.committed()
    lines = netlist.splitlines()
    units = mdac1_units(netlist)
    assert len(units) == 4
    assert all(" w=8u " in lines[number] for number in units)


def test_edit_changes_one_mdac1_unit_only():
    netlist = benchrun.committed()
    clean = netlist.splitlines()
    halved = halve_mdac1_unit(netlist).splitlines()
    assert len(halved) == len(clean)

    changed = [number for number, (before, after) in enumerate(zip(clean, halved)) if before != after]
    assert len(changed) == 1
    assert changed[0] in mdac1_units(netlist)
    assert halved[changed[0]] == clean[changed[0]].replace(" w=8u ", " w=4u ")


@pytest.mark.parametrize("name, message", [
    ("no_mdac1_unit", "no mdac1 unit on d1"),
    ("mdac1_not_wired", "does not wire mdac1_d"),
    ("no_legs_call", "0 calls of biasgen_legs"),
    ("width_in_metres", "no width in um"),
])
def test_edit_refuses_netlist_without_mdac1_unit(name, message):
    with pytest.raises(ZebrabiasError, match=message):
        halve_mdac1_unit(case(name))


# Schematic stand-in against the hand figure

def test_halved_unit_moves_ratio_2_1_by_hand(tmp_path):
    clean = benchrun.committed()
    netlists = {"clean": clean, "halved": halve_mdac1_unit(clean)}
    with concurrent.futures.ThreadPoolExecutor(len(netlists)) as pool:
        runs = {name: pool.submit(benchrun.run, tmp_path / name, "mismatch", text, corner="tt", trim=7)
                for name, text in netlists.items()}
        found = {name: run.result()["ratio_2_1_pct"] for name, run in runs.items()}

    # The kit's 4 um unit carries 0.506 of an 8 um one at the same bias, so the move lands
    # about 1.4 % under the hand figure.
    assert found["halved"] - found["clean"] == pytest.approx(HAND_PCT, rel=0.02)
    assert found["halved"] > limits.row("leg_ratio_2_1", "max")
