"""The bias generator at transistor level, from the sizing and the primitives' netlists.

A beta multiplier (M1 diode, M2 of K times M1 on the rppd string, a 1:1 PMOS
pair on top, cascodes on both sides from a wide-swing bias branch) sets Iref.
An NMOS trim array of half units, in one common-centroid array with M1, draws
Iref (code + 1) / 2^trim_bits from the cascoded PMOS master diode, which shares
one array with the legs. Trim and power-down steer drain currents and never
switch a gate: a trim group's current goes to the master or to VDD, and a leg's
to its output or to VSS.
"""

import math

from ..devices import um
from ..errors import ZebrabiasError
from ..grid import TRACK
from ..prims import Mirror, Pair, ResistorString
from ..prims.array import Device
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
# 2/2 um brings every leg into its 1 % band within 1.85 us of the ramp's start at every corner
# (0.3/4 um took 2.2 us at ss_hot and code 0).
STARTUP_INJECTOR = (2.0, 2)
STARTUP_SINK = (0.3, 8)
STARTUP_STACK = 4
# logic and switches, thin enough to stay small and long enough for the HV rules
SWITCH = {"n": (1.0, 0.45), "p": (1.0, 0.4)}
OUTPUT_SWITCH = (4.0, 0.4)
INVERTER = {"n": (1.0, 0.45), "p": (2.0, 0.4)}
SCHMITT_FEEDBACK = {"n": (1.0, 0.45), "p": (2.0, 0.4)}
DELAY = {"n": (0.5, 2.0), "p": (1.0, 2.0)}
# rppd units (about 15 kOhm each) between the master's gate and the legs' gates, and between vcl and
# the leg cascodes' gates. The gate filter gives the legs' gates a time constant of about 46 ns at tt.
FILTER_UNIT = (0.5, 30.0)
GATE_FILTER_UNITS = 2
CASCODE_FILTER_UNITS = 4
# start-up help: a sense PMOS on pm against a weak NMOS on ng, and the pull-down's half units
HELP_SENSE = (2.0, 8)
HELP_SINK = (0.3, 8)
HELP_HALF_UNITS = 8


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
        leg_units = [sizing.MASTER_UNITS] + [self.units[leg] for leg in self.legs]
        filter_w, filter_l = (_nm(value) for value in FILTER_UNIT)
        return {
            "core": Mirror(dev=NMOS, units=[self.m1_count] + self.groups, w=half[0], l=half[1], rows=2,
                           name=f"{self.name}_core"),
            "pair": Pair(dev=PMOS, w=int(pair_w * 1000), l=int(pair_l * 1000), units=sizing.MIRROR_PER_SIDE,
                         pattern="ABBA", name=f"{self.name}_pair"),
            "legs": MasterMirror(dev=PMOS, units=leg_units, w=int(leg_w * 1000), l=int(leg_l * 1000),
                                 name=f"{self.name}_legs"),
            "resistor": ResistorString(w=int(r_w * 1000), l=int(round(r_l * 1000)), units=r_units,
                                       name=f"{self.name}_r"),
            "gate_filter": ResistorString(w=filter_w, l=filter_l, units=GATE_FILTER_UNITS,
                                          name=f"{self.name}_rg"),
            "cascode_filter": ResistorString(w=filter_w, l=filter_l, units=CASCODE_FILTER_UNITS,
                                             name=f"{self.name}_rc"),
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

        # start-up help for pm: at code 0 the trim current alone took 0.7 us to pull pm away from VDD
        # after the ramp. While the sense PMOS carries less than the weak NMOS on ng, about a quarter of
        # its code-0 current, half of Iref pulls pm down. There is no inverter, so the help eases off as
        # pm comes down. It waits for sug, so it never pulls pm while the supply is still ramping.
        body.device("XHS", "sense", "pm", "VDD", "VDD", PMOS, *HELP_SENSE)
        body.device("XHN", "sense", "ng", "VSS", "VSS", NMOS, *HELP_SINK)
        body.device("XHD", "hs", "sense", "pm", "VDD", PMOS, *SWITCH["p"])
        body.device("XHE", "hs", "sug", "hc", "VSS", NMOS, *SWITCH["n"])
        for k in range(HELP_HALF_UNITS):
            body.add(f"XHC_{k + 1} hc ng VSS VSS {NMOS} {half} ng=1")

        # trim: every group draws its current all the time, and its cascode's drain is steered to the
        # master diode when its bit is high and to VDD when low, so no gate is ever switched
        for k, group in enumerate(self.groups):
            drain = "pm" if k == 0 else f"tg{k}c"
            body.device(f"XTC{k}", drain, "vcn", f"tg{k}d", "VSS", NMOS, CASCODE_W_PER_HALF * group, CASCODE_L)
            if k:
                bit = k - 1
                body.steering(f"XT{bit}", f"trim{bit}")
                body.gate_switch(f"XTS{bit}", drain, "pm", f"trim{bit}_on", f"trim{bit}_onb")
                body.device(f"XTD{bit}", drain, f"trim{bit}_dump", "VDD", "VDD", PMOS, *SWITCH["p"])

        # master diode and legs in one array; the master's gate is on its cascode's drain
        leg_drains = ["md"] + [f"{leg}_d" for leg in self.legs]
        body.add(f"Xlegs {' '.join(leg_drains)} pm pl VDD {prims['legs'].name}")
        cascode_w, cascode_l = sizing.CASCODE_UNIT
        for k in range(sizing.MASTER_UNITS):
            body.device(f"XMC_{k + 1}", "pm", "vcl", "md", "VDD", PMOS, cascode_w, cascode_l)
        for leg in self.legs:
            for k in range(self.units[leg]):
                body.device(f"XLC_{leg}_{k + 1}", f"{leg}_c", "vcll", f"{leg}_d", "VDD", PMOS,
                            cascode_w, cascode_l)

        # The legs' gates (pl) and cascode gates (vcll) follow pm and vcl through rppd. A code step moves
        # pm within a few ns, and a leg unit's drain then gives up part of the charge its channel gains,
        # which left the legs 30 % low on the step from 0 to 7. The filter holds that under 5 %.
        body.add(f"Xrg pm pl VSS {prims['gate_filter'].name}")
        body.add(f"Xrc vcl vcll VSS {prims['cascode_filter'].name}")

        # leg cascode bias: a half-size replica of the trim array, steered with it, carries one leg
        # unit's current into the bias diode, so vcl follows the code
        for k, group in enumerate(self.groups):
            drain = "vcl" if k == 0 else f"rg{k}c"
            body.device(f"XRC{k}", drain, "vcn", f"rg{k}d", "VSS", NMOS, CASCODE_W_PER_HALF * group / 2,
                        CASCODE_L)
            for unit in range(group // 2):
                body.add(f"XRG{k}_{unit + 1} rg{k}d ng VSS VSS {NMOS} {half} ng=1")
            if k:
                bit = k - 1
                body.gate_switch(f"XRS{bit}", drain, "vcl", f"trim{bit}_on", f"trim{bit}_onb")
                body.gate_switch(f"XRD{bit}", drain, "vcld", f"trim{bit}_dumpb", f"trim{bit}_dump")
        diode_w, diode_l = sizing.BIAS_DIODE
        body.device("XBD", "vcl", "vcl", "VDD", "VDD", PMOS, diode_w, diode_l)
        # the groups that are off run into a copy of the bias diode, which sits at or below vcl
        # whenever a group is switched in, so the switch never lifts vcl
        body.device("XBDD", "vcld", "vcld", "VDD", "VDD", PMOS, diode_w, diode_l)

        # power-down: a leg keeps its current, which is steered to the output while enabled and
        # to VSS when down, so the leg and master units and vcl never see a switched gate
        for number, leg in enumerate(self.legs):
            enable = f"{leg}_en"
            if self.pd_mode == "cyclic" and number < len(self.legs) - 1:
                body.nor(f"XPN_{leg}", f"pd_{leg}", "cyclic", enable)
            else:
                body.inverter(f"XPI_{leg}", f"pd_{leg}", enable)
            body.inverter(f"XPB_{leg}", enable, f"{leg}_enb")
            # The leg passes through a PMOS whose gate is low while the leg is on and whose well is
            # its own source, so neither the switch's gate nor its well carries VDD onto the output.
            body.device(f"XPS_{leg}", f"ibias_{leg}", f"{leg}_enb", f"{leg}_c", f"{leg}_c", PMOS, *OUTPUT_SWITCH)
            body.device(f"XPD_{leg}", f"{leg}_c", f"{leg}_enb", "VSS", "VSS", NMOS, *SWITCH["n"])

        title = (f"* {self.name}: beta-multiplier bias generator, legs {', '.join(self.legs)}, "
                 f"{self.trim_bits} trim bits, pd_mode {self.pd_mode}")
        parts = [prims[key].netlist() for key in ("core", "pair", "legs", "resistor", "gate_filter",
                                                  "cascode_filter")]
        top = [title, f".subckt {self.name} {' '.join(self.ports)}"] + body.lines + [".ends"]
        return "\n".join(parts) + "\n".join(top) + "\n"

    def layout(self, path, backend=None, report_file=None):
        """Write the GDS and its report (by default the same stem, .report.txt); returns the report text."""
        from ..backend import select
        from ..backend.canvas import write_atomic, write_text_atomic
        from ..prims.base import check_output, report_path
        from . import biasgen_layout

        if not str(path).endswith(".gds"):
            raise ZebrabiasError(f"layout path '{path}' must end in .gds")
        report_file = report_file or report_path(path)
        check_output(path)
        check_output(report_file)
        canvas_class, reason = select(backend)
        canvas, plan = biasgen_layout.draw(self, canvas_class)
        layout, top = canvas.layout()
        box = top.bbox()
        cells = [cell for tier in plan["tiers"] for cell, _, _ in tier["cells"]]
        report = "\n".join([
            f"cell: {self.name}",
            f"backend: {canvas.backend} ({reason})",
            f"size: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um",
            f"tiers: {len(plan['tiers'])}, cells: {len(cells)}, spines: {len(plan['spines'])}",
        ]) + "\n"
        write_atomic(path, layout.write)
        write_text_atomic(report_file, report)
        return report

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


class MasterMirror(Mirror):
    """Mirror whose first device, the master, has its own gate gm. Its tracks and trunks run at
    twice the pitch, because the master's drain and gate move on every code step and couple
    into the legs' drains and gate along the whole array."""

    track_pitch = 2 * TRACK

    def __init__(self, **options):
        super().__init__(**options)
        self.devices[0] = Device("gm", self.rail, self.drains[0])

    @property
    def ports(self):
        return self.drains + ["gm", "g", self.rail]


class Body:
    """Instance lines of the top cell, with the small gates it repeats."""

    def __init__(self):
        self.lines = []

    def add(self, line):
        self.lines.append(line)

    def device(self, name, drain, gate, source, bulk, model, w_um, l_um):
        self.lines.append(f"{name} {drain} {gate} {source} {bulk} {model} w={um(_nm(w_um))} "
                          f"l={um(int(round(l_um * 1000)))} ng=1")

    def inverter(self, name, node_in, node_out, sizes=INVERTER):
        self.device(f"{name}N", node_out, node_in, "VSS", "VSS", NMOS, *sizes["n"])
        self.device(f"{name}P", node_out, node_in, "VDD", "VDD", PMOS, *sizes["p"])

    def nor(self, name, first, second, node_out):
        self.device(f"{name}N1", node_out, first, "VSS", "VSS", NMOS, *INVERTER["n"])
        self.device(f"{name}N2", node_out, second, "VSS", "VSS", NMOS, *INVERTER["n"])
        self.device(f"{name}P1", f"{name}_mid", first, "VDD", "VDD", PMOS, *INVERTER["p"])
        self.device(f"{name}P2", node_out, second, f"{name}_mid", "VDD", PMOS, *INVERTER["p"])

    def delay(self, name, node_in, node_out):
        self.inverter(f"{name}1", node_in, f"{name}_mid", DELAY)
        self.inverter(f"{name}2", f"{name}_mid", node_out, DELAY)

    def nand(self, name, first, second, node_out):
        self.device(f"{name}N1", node_out, first, f"{name}_mid", "VSS", NMOS, *INVERTER["n"])
        self.device(f"{name}N2", f"{name}_mid", second, "VSS", "VSS", NMOS, *INVERTER["n"])
        self.device(f"{name}P1", node_out, first, "VDD", "VDD", PMOS, *INVERTER["p"])
        self.device(f"{name}P2", node_out, second, "VDD", "VDD", PMOS, *INVERTER["p"])

    def schmitt(self, name, node_in, node_out):
        """Inverting Schmitt trigger; the feedback pair sets the hysteresis."""
        self.device(f"{name}P1", f"{name}_p", node_in, "VDD", "VDD", PMOS, *INVERTER["p"])
        self.device(f"{name}P2", node_out, node_in, f"{name}_p", "VDD", PMOS, *INVERTER["p"])
        self.device(f"{name}PF", "VSS", node_out, f"{name}_p", "VDD", PMOS, *SCHMITT_FEEDBACK["p"])
        self.device(f"{name}N1", f"{name}_n", node_in, "VSS", "VSS", NMOS, *INVERTER["n"])
        self.device(f"{name}N2", node_out, node_in, f"{name}_n", "VSS", NMOS, *INVERTER["n"])
        self.device(f"{name}NF", "VDD", node_out, f"{name}_n", "VSS", NMOS, *SCHMITT_FEEDBACK["n"])

    def steering(self, name, pin):
        """Controls of one trim group's two paths, from its pin: {pin}_on and {pin}_onb close the path
        to the master, {pin}_dump low turns the dump to VDD on. The pin enters through a Schmitt trigger, so a
        slow pin gives one fast edge, and the NAND and NOR cross-couple so that the closed path always
        opens before the other one closes."""
        self.schmitt(f"{name}S", pin, f"{pin}_n")
        self.inverter(f"{name}I", f"{pin}_n", f"{pin}_i")
        self.nand(f"{name}A", f"{pin}_i", f"{pin}_dumpd", f"{pin}_onb")
        self.inverter(f"{name}B", f"{pin}_onb", f"{pin}_on")
        self.nor(f"{name}O", f"{pin}_i", f"{pin}_ond", f"{pin}_dumpb")
        self.inverter(f"{name}D", f"{pin}_dumpb", f"{pin}_dump")

        # two slow inverters in each cross path hold the paths apart by about a nanosecond
        self.delay(f"{name}E", f"{pin}_dump", f"{pin}_dumpd")
        self.delay(f"{name}F", f"{pin}_on", f"{pin}_ond")

    def gate_switch(self, name, node_a, node_b, on, on_b):
        """Transmission gate from node_a to node_b, closed when on is high."""
        self.device(f"{name}N", node_b, on, node_a, "VSS", NMOS, *SWITCH["n"])
        self.device(f"{name}P", node_b, on_b, node_a, "VDD", PMOS, *SWITCH["p"])
