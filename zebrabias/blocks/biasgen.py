"""The bias generator at transistor level, from the sizing and the primitives' netlists.

A beta multiplier (M1 diode, M2 of K times M1 on the rppd string, a 1:1 PMOS
pair on top, cascodes on both sides from a wide-swing bias branch) sets Iref.
An NMOS trim array of half units, in one common-centroid array with M1, draws
Iref (code + 1) / 2^trim_bits from the cascoded PMOS master diode, which shares
one array with the legs. Each leg has its own cascode gate, which a
transmission gate moves to VDD for power-down.
"""

import math

from ..devices import um
from ..errors import ZebrabiasError
from ..prims import Mirror, Pair, ResistorString
from ..sizing import biasgen as sizing
from ..sizing import gmid
from ..sizing import spec as specs

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
GRID_NM = 10

# core cascodes and the top pair's cascodes, as the sizing's spread counts them
CASCODE_W_PER_HALF = sizing.CORE_CASCODE_W_PER_HALF
CASCODE_L = sizing.CORE_CASCODE_L
PAIR_CASCODE = sizing.PAIR_CASCODE
# the drains of M1, M2 and the trim array sit this far below M1's Vgs
DRAIN_ROOM = 0.3
# the top pair's drain keeps this much above its Vdsat
PAIR_ROOM = sizing.PAIR_ROOM
BIAS_L = 8
# NMOS half units whose copy of Iref feeds the PMOS cascode bias diode
PBIAS_HALF_UNITS = 4
# start-up: an injector from VDD into M1's gate. Its gate is held low by a weak sink (a stack of
# long NMOS with their gates on VDD) until a copy of the top pair's current lifts it to VDD.
# 2/2 um brings every leg into its 1 % band within 1.77 us of the ramp's start at every corner
# (0.3/4 um took 2.2 us at ss_hot and code 0).
STARTUP_INJECTOR = (2.0, 2)
STARTUP_SINK = (0.3, 8)
STARTUP_STACK = 4
# logic and switches, thin enough to stay small and long enough for the HV rules
SWITCH = {"n": (1.0, 0.45), "p": (1.0, 0.4)}
INVERTER = {"n": (1.0, 0.45), "p": (2.0, 0.4)}


def _nm(value_um):
    """um to whole nm on the 10 nm grid."""
    value = int(round(value_um * 1000 / GRID_NM)) * GRID_NM
    if value < 300:
        raise ZebrabiasError(f"a device width of {value_um:g} um is under the 0.3 um the PCells need")
    return value


def _vgs_for(dev, l_um, target, current_ua):
    """W (um) of a diode of L l_um that carries current_ua at Vgs target, tt and 27 C."""
    low, high = 1e-4, 200.0
    for _ in range(80):
        middle = math.sqrt(low * high)
        vgs = gmid.point(dev, "tt", 27, l_um, 1.0, 0.0, id_ua_um=middle)["vgs_v"]
        if vgs < target:
            low = middle
        else:
            high = middle
    return current_ua / math.sqrt(low * high)


class BiasGen:
    """The bias generator block; netlist() gives the schematic netlist."""

    def __init__(self, legs=None, trim_bits=3, pd_mode="per_leg", spec=None, name="biasgen", mdac=None):
        if spec is None:
            spec = specs.load("biasgen")
        if not isinstance(spec, dict):
            raise ZebrabiasError(f"spec must be the dict of spec.load('biasgen') or None, not {spec!r}")
        self.spec = specs.check({key: dict(value) if isinstance(value, dict) else value
                                 for key, value in spec.items()}, "biasgen")
        sizing.check_leg_sizes(self.spec, mdac)
        self.legs = sizing.check_legs(self.spec, legs)
        self.pd_mode = sizing.check_pd_mode(pd_mode)
        if isinstance(trim_bits, bool) or not isinstance(trim_bits, int) or trim_bits < 1:
            raise ZebrabiasError(f"trim_bits must be a whole number of 1 or more, not {trim_bits!r}")
        most = specs.RANGES["biasgen"]["trim_bits"][1]
        if trim_bits > most:
            raise ZebrabiasError(f"trim_bits {trim_bits} is over {most}, the top of its range; every bit doubles "
                                 "the half units that share M1, and each must stay at least 0.3 um wide")
        self.trim_bits = trim_bits
        self.name = name

        # M1 keeps the sized gate; its 2^(trim_bits + 1) half units share it
        width, length, r_unit_l = sizing.DESIGN
        self.m1_count = 2 ** (trim_bits + 1)
        m1_w = 2 ** (self.spec["trim_bits"] + 1) * width
        self.half_w = round(m1_w / self.m1_count, 6)
        sizing.check_half_unit(round(self.half_w * 100) / 100, length)
        if abs(self.half_w * 100 - round(self.half_w * 100)) > 1e-6:
            raise ZebrabiasError(
                f"{m1_w:g} um of M1 over {self.m1_count} half units is {self.half_w:g} um, off the 10 nm grid")
        self.half_l = length
        self.k = sizing.K
        self.r_unit = (sizing.R_UNIT_W, r_unit_l, sizing.R_UNITS)
        self.iref_ua = sizing.MASTER_UNITS * self.spec["unit_current_ua"]
        self.units = {leg: self.spec["legs"][leg] for leg in self.legs}
        self.groups = [2] + [2 * 2 ** bit for bit in range(trim_bits)]
        self._bias_sizes()

    # sizes

    def _bias_sizes(self):
        """Cascode bias diodes of the core from the table at tt."""
        iref = self.iref_ua
        m1 = gmid.point(NMOS, "tt", 27, self.half_l, 1.0, 0.0, id_ua_um=iref / (self.m1_count * self.half_w))
        drain = m1["vgs_v"] - DRAIN_ROOM
        cascode_w = CASCODE_W_PER_HALF * self.m1_count
        cascode = gmid.point(NMOS, "tt", 27, CASCODE_L, DRAIN_ROOM, min(drain, 0.7), id_ua_um=iref / cascode_w)
        self.vcn_target = drain + cascode["vgs_v"]
        # the NMOS bias diode carries one top-pair unit's current
        self.nbias_ua = iref / sizing.MIRROR_PER_SIDE
        self.nbias_w = _vgs_for(NMOS, BIAS_L, self.vcn_target, self.nbias_ua)

        pair_w, pair_l = sizing.MIRROR_UNIT
        pair = gmid.point(PMOS, "tt", 27, pair_l, 1.0, 0.0, id_ua_um=iref / (sizing.MIRROR_PER_SIDE * pair_w))
        pair_vsd = pair["vdsat_v"] + PAIR_ROOM
        cascode_w, cascode_l = PAIR_CASCODE
        pcascode = gmid.point(PMOS, "tt", 27, cascode_l, 0.7, min(pair_vsd, 0.7),
                              id_ua_um=iref / (sizing.MIRROR_PER_SIDE * cascode_w))
        self.vsg_pbias_target = pair_vsd + pcascode["vgs_v"]
        self.pbias_ua = iref * PBIAS_HALF_UNITS / self.m1_count
        self.pbias_w = _vgs_for(PMOS, BIAS_L, self.vsg_pbias_target, self.pbias_ua)

    @property
    def ports(self):
        ports = ["VDD", "VSS"] + [f"ibias_{leg}" for leg in self.legs] + [f"pd_{leg}" for leg in self.legs]
        if self.pd_mode == "cyclic":
            ports.append("cyclic")
        return ports + [f"trim{bit}" for bit in range(self.trim_bits)]

    # netlist

    def primitives(self):
        """The primitive cells the block is built from, by role."""
        half = (_nm(self.half_w), int(round(self.half_l * 1000)))
        leg_w, leg_l = sizing.LEG_UNIT
        pair_w, pair_l = sizing.MIRROR_UNIT
        r_w, r_l, r_units = self.r_unit
        return {
            "core": Mirror(dev=NMOS, units=[self.m1_count] + self.groups, w=half[0], l=half[1], rows=2,
                           name=f"{self.name}_core"),
            "pair": Pair(dev=PMOS, w=int(pair_w * 1000), l=int(pair_l * 1000), units=sizing.MIRROR_PER_SIDE,
                         pattern="ABBA", name=f"{self.name}_pair"),
            "legs": Mirror(dev=PMOS, units=[sizing.MASTER_UNITS] + [self.units[leg] for leg in self.legs],
                           w=int(leg_w * 1000), l=int(leg_l * 1000), name=f"{self.name}_legs"),
            "resistor": ResistorString(w=int(r_w * 1000), l=int(round(r_l * 1000)), units=r_units,
                                       name=f"{self.name}_r"),
        }

    def netlist(self):
        prims = self.primitives()
        body = Body()
        half = f"w={um(_nm(self.half_w))} l={um(int(round(self.half_l * 1000)))}"

        # core: M1 and the trim groups in one array, M2 on the resistor
        core_drains = ["m1d"] + [f"tg{k}d" for k in range(len(self.groups))]
        body.add(f"Xcore {' '.join(core_drains)} ng VSS {prims['core'].name}")
        for k in range(self.k * self.m1_count):
            body.add(f"XM2_{k + 1} m2d ng m2s VSS {NMOS} {half} ng=1")
        body.add(f"Xres m2s VSS VSS {prims['resistor'].name}")

        # NMOS cascodes: M1's on its gate (wide swing), M2's to the pair's diode side
        # both carry Iref at one density, so M1's and M2's drains sit at one voltage
        body.device("XC1", "ng", "vcn", "m1d", "VSS", NMOS, CASCODE_W_PER_HALF * self.m1_count, CASCODE_L)
        body.device("XC2", "pg", "vcn", "m2d", "VSS", NMOS, CASCODE_W_PER_HALF * self.m1_count, CASCODE_L)

        # top pair: A is the diode side on M2's branch, B returns the current into M1's branch
        body.add(f"Xpair pa pb pg pg VDD VDD {prims['pair'].name}")
        for k in range(sizing.MIRROR_PER_SIDE):
            body.device(f"XCPA_{k + 1}", "pg", "vcp", "pa", "VDD", PMOS, *PAIR_CASCODE)
            body.device(f"XCPB_{k + 1}", "ng", "vcp", "pb", "VDD", PMOS, *PAIR_CASCODE)

        # wide-swing cascode bias: a pair unit into an NMOS diode, an NMOS copy out of a PMOS diode
        pair_w, pair_l = sizing.MIRROR_UNIT
        body.device("XBNS", "vcn", "pg", "VDD", "VDD", PMOS, pair_w, pair_l)
        body.device("XBN", "vcn", "vcn", "VSS", "VSS", NMOS, self.nbias_w, BIAS_L)
        for k in range(PBIAS_HALF_UNITS):
            body.add(f"XBPS_{k + 1} vcp ng VSS VSS {NMOS} {half} ng=1")
        body.device("XBP", "vcp", "vcp", "VDD", "VDD", PMOS, self.pbias_w, BIAS_L)

        # start-up: the injector pulls M1's gate up until a copy of the pair's current lifts its gate
        body.device("XSU", "ng", "sug", "VDD", "VDD", PMOS, *STARTUP_INJECTOR)
        # vcn comes from the pair's current, so it gets its own injector, or the core could rest with it at 0
        body.device("XSUN", "vcn", "sug", "VDD", "VDD", PMOS, *STARTUP_INJECTOR)
        body.device("XSUC", "sug", "pg", "VDD", "VDD", PMOS, pair_w, pair_l)
        for k in range(STARTUP_STACK):
            top = "sug" if k == 0 else f"sus{k}"
            bottom = "VSS" if k == STARTUP_STACK - 1 else f"sus{k + 1}"
            body.device(f"XSUS_{k + 1}", top, "VDD", bottom, "VSS", NMOS, *STARTUP_SINK)

        # trim: each group's cascode gate is vcn, or VSS when its bit is low; the first group is always on
        for k, group in enumerate(self.groups):
            gate = "vcn" if k == 0 else f"tgg{k}"
            body.device(f"XTC{k}", "pm", gate, f"tg{k}d", "VSS", NMOS, CASCODE_W_PER_HALF * group, CASCODE_L)
            if k:
                bit = k - 1
                body.inverter(f"XTI{bit}", f"trim{bit}", f"trim{bit}_b")
                body.gate_switch(f"XTS{bit}", "vcn", gate, f"trim{bit}", f"trim{bit}_b")
                body.device(f"XTP{bit}", gate, f"trim{bit}_b", "VSS", "VSS", NMOS, *SWITCH["n"])

        # master diode and legs in one array; the master's gate is on its cascode's drain
        leg_drains = ["md"] + [f"{leg}_d" for leg in self.legs]
        body.add(f"Xlegs {' '.join(leg_drains)} pm VDD {prims['legs'].name}")
        cascode_w, cascode_l = sizing.CASCODE_UNIT
        for k in range(sizing.MASTER_UNITS):
            body.device(f"XMC_{k + 1}", "pm", "vcl", "md", "VDD", PMOS, cascode_w, cascode_l)
        for leg in self.legs:
            for k in range(self.units[leg]):
                body.device(f"XLC_{leg}_{k + 1}", f"ibias_{leg}", f"{leg}_g", f"{leg}_d", "VDD", PMOS,
                            cascode_w, cascode_l)

        # leg cascode bias: a half-size replica of the trim array, switched by the same cascode
        # gates, carries one leg unit's current into the bias diode, so vcl follows the code
        for k, group in enumerate(self.groups):
            gate = "vcn" if k == 0 else f"tgg{k}"
            body.device(f"XRC{k}", "vcl", gate, f"rg{k}d", "VSS", NMOS, CASCODE_W_PER_HALF * group / 2,
                        CASCODE_L)
            for unit in range(group // 2):
                body.add(f"XRG{k}_{unit + 1} rg{k}d ng VSS VSS {NMOS} {half} ng=1")
        diode_w, diode_l = sizing.BIAS_DIODE
        body.device("XBD", "vcl", "vcl", "VDD", "VDD", PMOS, diode_w, diode_l)

        # power-down: a leg's cascode gate follows vcl while enabled and is pulled to VDD when down
        for number, leg in enumerate(self.legs):
            enable = f"{leg}_en"
            if self.pd_mode == "cyclic" and number < len(self.legs) - 1:
                body.nor(f"XPN_{leg}", f"pd_{leg}", "cyclic", enable)
            else:
                body.inverter(f"XPI_{leg}", f"pd_{leg}", enable)
            body.inverter(f"XPB_{leg}", enable, f"{leg}_enb")
            body.gate_switch(f"XPS_{leg}", "vcl", f"{leg}_g", enable, f"{leg}_enb")
            body.device(f"XPU_{leg}", f"{leg}_g", enable, "VDD", "VDD", PMOS, *SWITCH["p"])

        title = (f"* {self.name}: beta-multiplier bias generator, legs {', '.join(self.legs)}, "
                 f"{self.trim_bits} trim bits, pd_mode {self.pd_mode}")
        parts = [prims[key].netlist() for key in ("core", "pair", "legs", "resistor")]
        top = [title, f".subckt {self.name} {' '.join(self.ports)}"] + body.lines + [".ends"]
        return "\n".join(parts) + "\n".join(top) + "\n"

    def devices(self):
        """(kit device, W nm, L nm) of every transistor and resistor, with the primitives' units expanded."""
        found = []
        for line in self.netlist().splitlines():
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            model = next((field for field in fields if field in (NMOS, PMOS, "rppd")), None)
            if model is None:
                continue
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            found.append((model, params["w"], params["l"]))
        return found


class Body:
    """Instance lines of the top cell, with the small gates it repeats."""

    def __init__(self):
        self.lines = []

    def add(self, line):
        self.lines.append(line)

    def device(self, name, drain, gate, source, bulk, model, w_um, l_um):
        self.lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={um(_nm(w_um))} "
                          f"l={um(int(round(l_um * 1000)))} ng=1")

    def inverter(self, name, node_in, node_out):
        self.device(f"{name}N", node_out, node_in, "VSS", "VSS", NMOS, *INVERTER["n"])
        self.device(f"{name}P", node_out, node_in, "VDD", "VDD", PMOS, *INVERTER["p"])

    def nor(self, name, first, second, node_out):
        self.device(f"{name}N1", node_out, first, "VSS", "VSS", NMOS, *INVERTER["n"])
        self.device(f"{name}N2", node_out, second, "VSS", "VSS", NMOS, *INVERTER["n"])
        self.device(f"{name}P1", f"{name}_mid", first, "VDD", "VDD", PMOS, *INVERTER["p"])
        self.device(f"{name}P2", node_out, second, f"{name}_mid", "VDD", PMOS, *INVERTER["p"])

    def gate_switch(self, name, node_a, node_b, on, on_b):
        """Transmission gate from node_a to node_b, closed when on is high."""
        self.device(f"{name}N", node_b, on, node_a, "VSS", NMOS, *SWITCH["n"])
        self.device(f"{name}P", node_b, on_b, node_a, "VDD", PMOS, *SWITCH["p"])
