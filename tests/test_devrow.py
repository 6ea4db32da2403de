import pytest

from zebrabias import grid
from zebrabias.errors import ZebrabiasError
from zebrabias.prims.devrow import DeviceRow, Transistor

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def nmos_row():
    # one source on the rail, one on a net of its own, and a gate shared by two devices
    return DeviceRow([
        Transistor("XM1", NMOS, 1000, 450, "a", "b", "VSS"),
        Transistor("XM2", NMOS, 2000, 1000, "c", "d", "e"),
        Transistor("XM3", NMOS, 1000, 450, "f", "b", "VSS"),
    ], "row_n")


def well_row():
    return DeviceRow([
        Transistor("XP1", PMOS, 1000, 400, "x", "y", "w"),
        Transistor("XP2", PMOS, 3000, 800, "z", "y", "VDD"),
    ], "row_w", net="w")


def test_row_refuses_mixed_polarity():
    devices = [Transistor("XM1", NMOS, 1000, 450, "a", "b", "VSS"),
               Transistor("XP1", PMOS, 1000, 400, "c", "b", "VDD")]
    with pytest.raises(ZebrabiasError, match="NMOS and PMOS cannot share one ring"):
        DeviceRow(devices, "row_mixed")


def test_row_refuses_no_devices():
    with pytest.raises(ZebrabiasError, match="at least one device"):
        DeviceRow([], "row_empty")


@pytest.mark.parametrize("make, ring_net", [(nmos_row, "VSS"), (well_row, "w")])
def test_netlist_bulk_on_ring_net(make, ring_net):
    row = make()
    assert row.net == ring_net
    lines = row.netlist().splitlines()
    assert lines[1] == f".subckt {row.name} {' '.join(row.ports)}"
    assert lines[-1] == ".ends"

    found = {fields[0]: fields for fields in (line.split() for line in lines[2:-1])}
    assert list(found) == [device.name for device in row.devices]
    for device in row.devices:
        fields = found[device.name]
        assert fields[1:6] == [device.drain, device.gate, device.source, ring_net, device.dev]


@pytest.mark.parametrize("make", [nmos_row, well_row])
def test_pins_one_track_each(make):
    row = make()
    pins = row.pins()

    expected = [row.net]
    for device in row.devices:
        if device.source != row.net:
            expected.append(device.source)
        expected += [device.gate, device.drain]
    assert sorted(net for net, _ in pins) == sorted(expected)

    xs = [x for _, x in pins]
    assert len(set(xs)) == len(xs)
    assert all(x % grid.TRACK == 0 for x in xs)
    assert [net for net, _ in pins].count(row.net) == 1


def test_well_of_its_own_is_a_port():
    row = well_row()
    assert "w" in row.ports
    assert "VDD" in row.ports
