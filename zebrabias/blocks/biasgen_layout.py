"""The bias generator's floorplan: its primitives and its loose devices in tiers."""

import re

from ..devices import parse_length
from ..errors import ZebrabiasError
from ..prims.array import Device, MosArray, Row
from ..prims.devrow import DeviceRow, Transistor
from ..prims.pattern import DUMMY
from .floorplan import Cell, Floorplan

# inner nets that the benches probe, labelled in the top cell beside the ports
PROBED = ("ng", "pg", "vcn", "vcp", "sug", "mdac1_d")
ROW_WIDTH = 90_000
MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
VDD_NETS = {"pm", "pl", "vcl", "vcll", "vcld", "vcp", "pg", "pa", "pb", "md", "sense", "hs", "sug"}


class Bank(MosArray):
    """Units of one size on one gate and one source, their drains as listed, in rows with end dummies."""

    def __init__(self, dev, w, l, gate, source, drains, rows, name):
        self.setup(dev, None)
        self.name = name
        nets = list(dict.fromkeys(drains))
        self.devices = [Device(gate, source, net) for net in nets]
        slots = [nets.index(net) for net in drains]
        per_row = -(-len(slots) // rows)
        self.rows = [Row(w, l, [DUMMY] + slots[k:k + per_row] + [DUMMY]) for k in range(0, len(slots), per_row)]
        self.dummies = True

    @property
    def ports(self):
        return self.nets + [self.rail]

    def title(self):
        return f"{self.dev} bank of {sum(len(row.slots) - 2 for row in self.rows)} units"


def top_lines(block):
    """Instance lines of the block's top cell."""
    lines = block.netlist().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {block.name} "))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(".ends"))
    return [line.split() for line in lines[start + 1:end] if line.startswith("X")]


def _device(fields):
    params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    return Transistor(fields[0], fields[5], parse_length(params["w"]), parse_length(params["l"]),
                      fields[1], fields[2], fields[3]), fields[4]


def _rows(devices, name, net, spread=1):
    """Devices of one ring kind and net, split into rows no wider than ROW_WIDTH."""
    rows = []
    chunk = []
    for device in devices:
        trial = DeviceRow(chunk + [device], f"{name}{len(rows) + 1}", net, spread)
        if chunk and trial.extent()[2] > ROW_WIDTH:
            rows.append(DeviceRow(chunk, f"{name}{len(rows) + 1}", net, spread))
            chunk = []
        chunk.append(device)
    rows.append(DeviceRow(chunk, f"{name}{len(rows) + 1}", net, spread))
    return rows


def _function(name):
    """The group of a loose device, from its instance name."""
    found = re.match(r"X(?:T|TS|TD|RS|RD)(\d+)", name)
    if found and not name.startswith("XTC"):
        return f"trim{found.group(1)}"
    # a switched group's cascode sits beside its switches, which keeps its drain short
    found = re.match(r"X[TR]C(\d+)$", name)
    if found and int(found.group(1)) > 0:
        return f"trim{int(found.group(1)) - 1}"
    if re.match(r"XP[NIBSD]_", name):
        return "power"
    if re.match(r"X(?:MC|LC)_|XBDD?$", name):
        return "leg"
    return "analog"


def follows_vdd(net):
    """Nets that must follow VDD: the PMOS gates and cascode biases, the nodes the trim groups steer
    into them, and the PMOS drains of the legs and the pair."""
    return net in VDD_NETS or bool(re.fullmatch(r"mdac\d+_d|[tr]g\d+c", net))


def _steers(name):
    return bool(re.match(r"X(?:TS|TD|RS|RD|TC|RC)\d", name))


def floorplan(block):
    prims = {prim.name: prim for prim in block.primitives().values()}
    arrays = []
    loose = []
    for fields in top_lines(block):
        if fields[-1] in prims:
            prim = prims[fields[-1]]
            nets = dict(zip(prim.ports, fields[1:-1]))
            arrays.append(Cell(prim, nets))
        elif fields[5] in MODELS:
            loose.append(_device(fields))
        else:
            raise ZebrabiasError(f"{block.name}: no layout for the line '{' '.join(fields)}'")

    m2 = [device for device, _ in loose if device.name.startswith("XM2_")]
    unit = m2[0]
    size = (unit.dev, unit.w, unit.l)
    halves = [device for device, _ in loose if device.gate == "ng" and device.source == "VSS"
              and (device.dev, device.w, device.l) == size]
    rest = [(device, bulk) for device, bulk in loose if device not in m2 and device not in halves]
    banks = [
        Cell(Bank(unit.dev, unit.w, unit.l, "ng", "m2s", [d.drain for d in m2], 4, f"{block.name}_m2")),
        Cell(Bank(unit.dev, unit.w, unit.l, "ng", "VSS", [d.drain for d in halves], 2, f"{block.name}_halves")),
    ]

    if any(bulk != "VSS" for device, bulk in rest if device.dev == "sg13_hv_nmos"):
        raise ZebrabiasError(f"{block.name}: an NMOS off VSS needs a well of its own, which the floorplan lacks")

    # loose devices by function: each trim bit's steering and switches, the power-down, the rest
    groups = {}
    wells = {}
    for device, bulk in rest:
        if device.dev == "sg13_hv_pmos" and bulk != "VDD":
            wells.setdefault(bulk, []).append(device)
            continue
        groups.setdefault(_function(device.name), []).append(device)
    bits = sorted(key for key in groups if key.startswith("trim"))

    def rows(key):
        found = []
        devices = groups.pop(key, [])
        for polarity, net in (("nmos", "VSS"), ("pmos", "VDD")):
            own = [device for device in devices if device.dev == f"sg13_hv_{polarity}"]
            # the switches and cascodes of a trim group face each other across the gap between
            # the NMOS row and the PMOS row, so their shared nodes stay short
            own.sort(key=lambda device: _steers(device.name) != (polarity == "pmos"))
            if own:
                spread = 2 if key in ("analog", "leg", "power") else 1
                found += [Cell(row) for row in _rows(own, f"{block.name}_{key}_{polarity[0]}", net, spread)]
        return found

    # the core at the bottom, the trim logic above it, and at the top the legs with everything on
    # their gates, cascodes and outputs, so that the nodes the legs share stay short
    by_port = {cell.nets.get("a"): cell for cell in arrays if "a" in cell.nets}
    resistor, gate_filter, cascode_filter = by_port["m2s"], by_port["pm"], by_port["vcl"]
    pair, legs = (cell for cell in arrays if cell.prim.ring == "ntap")
    analog = rows("analog")
    tiers = [arrays[:1] + banks[:1],
             banks[1:] + [resistor] + [cell for cell in analog if cell.prim.ring == "ptap"]]
    for first in range(0, len(bits), 2):
        tiers.append([cell for key in bits[first:first + 2] for cell in rows(key)])
    tiers[-1] += [pair] + [cell for cell in analog if cell.prim.ring == "ntap"]
    # the legs' gate filter sits beside the legs, and the leg cascodes' drains, which switch on
    # every pd edge, have their switches in the same tier, next along the row
    power = rows("power")
    tiers.append([legs, gate_filter] + rows("leg") + power[:1]
                 + [Cell(DeviceRow(devices, f"{block.name}_w_{bulk}", bulk)) for bulk, devices in wells.items()]
                 + power[1:] + [cascode_filter])
    if groups:
        raise ZebrabiasError(f"{block.name}: no place in the floorplan for {', '.join(sorted(groups))}")
    nets = {net for tier in tiers for cell in tier for net, _ in cell.pins()}
    return Floorplan(block.name, tiers, block.ports, PROBED, vdd_nets={net for net in nets if follows_vdd(net)})


def draw(block, canvas_class):
    """The block's top canvas, drawn; returns (canvas, plan)."""
    plan = floorplan(block)
    canvas = canvas_class(block.name)
    placed = plan.draw(canvas, canvas_class)
    return canvas, placed
