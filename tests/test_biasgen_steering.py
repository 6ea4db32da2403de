import re

import benchrun
import pytest

from zebrabias.blocks import BiasGen
from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import limits, ngspice

# a trim pin's steering devices and the gates they drive, the switches' other ends on steady levels
STEERING = re.compile(r"^(XT0[SIABODEF]\w*|XTS0[NP]|XTD0|XRS0[NP]|XRD0[NP]) ")
LEVELS = {"pm": "vdd - 1.5", "tg1c": "vdd - 1.5", "vcl": "vdd - 2", "vcld": "vdd - 2", "rg1c": "vdd - 2"}

DECK = """* one trim pin's steering on a 1 us ramp up and down
Vsup VDD 0 {vdd}
Vgnd VSS 0 0
Vpin trim0 0 pwl(0 0 100n 0 1.1u {vdd} 2u {vdd} 3u 0)
SOURCES
DEVICES
.control
save v(trim0) v(trim0_on) v(trim0_onb) v(trim0_dump) v(trim0_dumpb) v(VDD)
tran 0.1n 4u 0 0.2n
linearize
let half = v(VDD)[0] / 2
meas tran on_up when v(trim0_on)=$&half rise=1
meas tran onb_down when v(trim0_onb)=$&half fall=1
meas tran dump_up when v(trim0_dump)=$&half rise=1
meas tran on_down when v(trim0_on)=$&half fall=1
meas tran onb_up when v(trim0_onb)=$&half rise=1
meas tran dump_down when v(trim0_dump)=$&half fall=1
let low = 0.1 * v(VDD)[0]
let high = 0.9 * v(VDD)[0]
meas tran rise_10 when v(trim0_on)=$&low rise=1
meas tran rise_90 when v(trim0_on)=$&high rise=1
* the dump opens before either side of the switch closes, and the switch opens before the dump closes
let make_gap_ns = (min(on_up, onb_down) - dump_up) * 1e9
let break_gap_ns = (dump_down - max(on_down, onb_up)) * 1e9
let edge_ns = (rise_90 - rise_10) * 1e9
print make_gap_ns break_gap_ns edge_ns
.endc
.end
"""


def steering_deck(corner, netlist):
    lines = [line for line in netlist.splitlines() if STEERING.match(line)]
    if len(lines) < 20:
        raise ZebrabiasError(f"only {len(lines)} steering devices of trim0 in the netlist")
    sources = "\n".join(f"V{net} {net} 0 {{{level}}}" for net, level in LEVELS.items())
    text = DECK.replace("SOURCES", sources).replace("DEVICES", "\n".join(lines))
    deck_lines = text.splitlines()
    header = [line for line in benchrun.header(corner, 7) if not line.startswith(".include")]
    return "\n".join(deck_lines[:1] + header + deck_lines[1:]) + "\n"


def gaps(tmp_path, corner, netlist):
    output = ngspice.run(str(tmp_path), steering_deck(corner, netlist), name="steering.sp")
    return ngspice.values(output, ["make_gap_ns", "break_gap_ns", "edge_ns"], where=f"{tmp_path}/ngspice.log")


@pytest.mark.parametrize("corner", list(limits.corners()))
def test_switch_breaks_before_it_makes(tmp_path, corner):
    netlist = BiasGen(legs=["mdac1", "mdac2", "mdac3"], pd_mode="cyclic").netlist()
    found = gaps(tmp_path, corner, netlist)
    # the 1 us ramp gives a fast edge behind the Schmitt trigger, and the two paths never conduct at once
    assert found["edge_ns"] < 2
    assert found["make_gap_ns"] > 0.5
    assert found["break_gap_ns"] > 0.5


def test_dump_on_the_pin_edge_fails(tmp_path):
    # a deliberate wiring fault: the dump's inverter takes the buffered pin instead of the NOR, so the
    # dump closes as soon as the pin falls, while the switch is still opening
    netlist = BiasGen(legs=["mdac1", "mdac2", "mdac3"], pd_mode="cyclic").netlist()
    faulty = re.sub(r"(?m)^(XT0D[NP] trim0_dump) trim0_dumpb ", r"\1 trim0_n ", netlist)
    assert faulty.count("trim0_dump trim0_n ") == 2
    found = gaps(tmp_path, "tt", faulty)
    assert found["break_gap_ns"] < 0.5


def test_netlist_without_steering_refused():
    with pytest.raises(ZebrabiasError, match="steering devices"):
        steering_deck("tt", "* empty\n")
