"""Write the biasgen stand-in netlists (*.spice in this folder) that tests/test_biasgen_benches.py
and tests/test_biasgen_startup.py run.

    cd tests/cases/biasgen && python3 make_standins.py

Each stand-in is a subckt biasgen with the ports of the real one, whose legs are ideal
current sources from VDD into ibias_mdac1..3, so we know exactly what the benches must
print. The explain decks probe XC2, XLC_mdac1_1 and XMC_1, the line bench probes the net
mdac1_d, every bench sets nodesets on the core's inner nets, and ngspice stops on a probe
or nodeset that has nothing behind it. So every stand-in holds those nets at VSS through
1 MOhm, and every one except mismatch_no_probes carries idle kit devices under those
names. The modes stand-ins take their dips from windows of time at the edges of the modes
bench, in its long form (benches/modes_long.sp) or, named *_short, its short form
(benches/modes.sp), and the levels stand-ins switch their legs at a threshold of their own
for each pin.
"""

import math
from pathlib import Path

PORTS = "VDD VSS ibias_mdac1 ibias_mdac2 ibias_mdac3 pd_mdac1 pd_mdac2 pd_mdac3 cyclic trim0 trim1 trim2"
NODESET_NETS = ("ng", "pg", "vcn", "vcp", "sug", "pm", "vcl")

NETS = [
    "* held nets for the benches' nodesets and probes",
    *(f"Rhold_{net} {net} VSS 1meg" for net in NODESET_NETS + ("mdac1_d",)),
]
DEVICES = [
    "* idle devices for the benches' probes",
    "XC2 VSS ng VSS VSS sg13_hv_nmos w=1u l=1u ng=1",
    "XLC_mdac1_1 mdac1_d VDD VDD VDD sg13_hv_pmos w=1u l=1u ng=1",
    "XMC_1 pm VDD VDD VDD sg13_hv_pmos w=1u l=1u ng=1",
]

# trim pins as logic levels, and the code they make
BITS = {f"b{bit}": f"u(v(trim{bit}, VSS) - v(VDD, VSS) / 2)" for bit in range(3)}
CODE = "({b0} + 2 * {b1} + 4 * {b2})".format(**BITS)
CODE3 = "{b0} * {b1} * (1 - {b2})".format(**BITS)
CODE5 = "{b0} * (1 - {b1}) * {b2}".format(**BITS)
TRIMMED = f"5u * (1 + {CODE})"

# the legs follow VDD up to 3 V, so an operating point at any sign-off supply sees their full current
SUPPLY = "min(1, v(VDD, VSS) / 3)"
PD = {leg: f"u(v(pd_{leg}, VSS) - v(VDD, VSS) / 2)" for leg in ("mdac1", "mdac2", "mdac3")}
CYCLIC = "u(v(cyclic, VSS) - v(VDD, VSS) / 2)"
OFF = {"mdac1": f"max({PD['mdac1']}, {CYCLIC})", "mdac2": f"max({PD['mdac2']}, {CYCLIC})", "mdac3": PD["mdac3"]}
PINS = {**{f"pd_{leg}": level for leg, level in PD.items()}, "cyclic": CYCLIC}
RAMP = 1e-6


def settling(current, entry, side):
    """A leg that moves to current from the end of the ramp, from below (side -1) or above (+1),
    with a time constant of (entry - 1 us) / ln 100, so that it is 1 % away at entry.

    The operating point runs at time 0, where (time > 0) is 0, so it sees the full current.
    u(time) would not do, because u(0) is 0.5 in ngspice."""
    tau = (entry - RAMP) / math.log(100)
    away = f"(time > 0) * min(1, exp(({RAMP:g} - time) / {tau:.6g}))"
    return f"{current:g} * {SUPPLY} * (1 {'+' if side > 0 else '-'} {away})"


def running(factor, units):
    """A leg at factor times its nominal 10 uA x units x (code + 1) / 8."""
    return f"{factor * units * 1.25e-6:g} * (1 + {CODE}) * {SUPPLY}"


def leaking(leg, current, off, moves=()):
    """A leg that sources off when powered down, and moves by (fraction, pin) while on."""
    on = "".join(f" {'-' if fraction < 0 else '+'} {abs(fraction):g} * {pin}" for fraction, pin in moves)
    scale = f" * (1{on})" if moves else ""
    return f"{off:g} * {OFF[leg]} + {current:g} * (1 - {OFF[leg]}){scale}"


def fed(leg, current, slope, resistance, inductance, capacitance):
    """A leg whose current rises by slope per volt of VDD, plus the current of a series RLC from VDD.

    The RLC ends in a 0 V source, and an F source copies its current into the leg."""
    expression = f"{current:g} * (1 {'-' if slope < 0 else '+'} {abs(slope):g} * (v(VDD, VSS) - 3.3))"
    lines = [
        f"Rfeed_{leg} VDD feed_{leg}_r {resistance}",
        f"Lfeed_{leg} feed_{leg}_r feed_{leg}_l {inductance}",
        f"Cfeed_{leg} feed_{leg}_l feed_{leg}_c {capacitance}",
        f"Vfeed_{leg} feed_{leg}_c VSS 0",
        f"Ffeed_{leg} VDD ibias_{leg} Vfeed_{leg} 1",
    ]
    return expression, lines


# the pd and cyclic moves of the powered legs, each 0.8 % in one sense or the other
SMALL_MOVES = {
    "mdac1": ((0.008, PD["mdac2"]), (-0.008, PD["mdac3"])),
    "mdac2": ((-0.008, PD["mdac1"]), (0.008, PD["mdac3"])),
    "mdac3": ((0.008, PD["mdac1"]), (-0.008, PD["mdac2"]), (0.008, CYCLIC)),
}
OFF_CURRENTS = {"mdac1": 0.5e-9, "mdac2": 0.3e-9, "mdac3": 0.2e-9}
NOMINAL = {"mdac1": 40e-6, "mdac2": 20e-6, "mdac3": 10e-6}
# a leg that moves 1.2 % when a pin is asserted: stand-in name, leg, pin, sense
LARGE_MOVES = [
    ("leak_pd1_moves_mdac2", "mdac2", "pd_mdac1", 1),
    ("leak_pd1_moves_mdac3", "mdac3", "pd_mdac1", -1),
    ("leak_pd2_moves_mdac1", "mdac1", "pd_mdac2", -1),
    ("leak_pd2_moves_mdac3", "mdac3", "pd_mdac2", 1),
    ("leak_pd3_moves_mdac1", "mdac1", "pd_mdac3", 1),
    ("leak_pd3_moves_mdac2", "mdac2", "pd_mdac3", -1),
    ("leak_cyclic_moves_mdac3", "mdac3", "cyclic", 1),
]


def leak_legs(moved=None, pin=None, sense=0):
    legs = []
    for leg in ("mdac1", "mdac2", "mdac3"):
        moves = SMALL_MOVES[leg] if moved is None else ()
        if leg == moved:
            moves = ((0.012 * sense, PINS[pin]),)
        legs.append(leaking(leg, NOMINAL[leg], OFF_CURRENTS[leg], moves))
    return legs


# name: (what it is, mdac1, mdac2, mdac3); a number is an I source in A, a string a B source
# expression, and an (expression, lines) pair a B source with more elements of its own
CASES = {
    "mismatch_nominal": ("legs at their nominal 40, 20 and 10 uA", 40e-6, 20e-6, 10e-6),
    "mismatch_mdac2_high": ("mdac2 1 % high (20.2 uA)", 40e-6, 20.2e-6, 10e-6),
    "mismatch_mdac2_low": ("mdac2 1 % low (19.8 uA)", 40e-6, 19.8e-6, 10e-6),
    "mismatch_swapped_1_3": ("mdac1 and mdac3 exchanged (10, 20, 40 uA)", 10e-6, 20e-6, 40e-6),
    "mismatch_no_probes": ("nominal legs without XC2, XLC_mdac1_1 and XMC_1, so only the explain decks must fail", 40e-6, 20e-6, 10e-6),
    "trim_exact": ("mdac1 exactly (code + 1) / 8 of 40 uA", TRIMMED, 20e-6, 10e-6),
    "trim_code3_high_6pct": ("as trim_exact, with code 3 6 % high", f"{TRIMMED} * (1 + 0.06 * {CODE3})", 20e-6, 10e-6),
    "trim_code3_high_4p9pct": ("as trim_exact, with code 3 4.9 % high", f"{TRIMMED} * (1 + 0.049 * {CODE3})", 20e-6, 10e-6),
    "trim_code5_low_6pct": ("as trim_exact, with code 5 6 % low", f"{TRIMMED} * (1 - 0.06 * {CODE5})", 20e-6, 10e-6),
    "line_rising": ("mdac1 40 uA at 3.3 V, 1 % up for every 0.3 V of VDD",
                    "40u * (1 + 0.01 * (v(VDD, VSS) - 3.3) / 0.3)", 20e-6, 10e-6),
    "line_falling": ("mdac1 40 uA at 3.3 V, 1.02 % down for every 0.3 V of VDD",
                     "40u * (1 - 0.0102 * (v(VDD, VSS) - 3.3) / 0.3)", 20e-6, 10e-6),
    "startup_settle_1p5us": ("legs rise after the ramp, mdac2 last, into its 1 % band from below at 1.5 us",
                             settling(40e-6, 1.3e-6, 1), settling(20e-6, 1.5e-6, -1), settling(10e-6, 1.2e-6, -1)),
    "startup_settle_2p5us": ("legs rise after the ramp, mdac3 last, into its 1 % band from above at 2.5 us",
                             settling(40e-6, 2.2e-6, -1), settling(20e-6, 1.5e-6, 1), settling(10e-6, 2.5e-6, 1)),
    "startup_dead_core": ("legs at nominal in the operating point, off in the transient",
                                  *(f"{current:g} * {SUPPLY} * (1 - (time > 0))" for current in (40e-6, 20e-6, 10e-6))),
}

# running currents against nominal
UNITS = {"mdac1": 4, "mdac2": 2, "mdac3": 1}
for factor, leg in [(0.4, "mdac1"), (2.2, "mdac1"), (0.4, "mdac2"), (2.2, "mdac2"), (0.4, "mdac3"), (2.2, "mdac3"),
                    (0.48, "mdac3"), (2.04, "mdac1")]:
    CASES[f"running_{factor:g}_{leg}".replace(".", "p")] = (
        f"{leg} runs at {factor:g} times its nominal current, the others at nominal, all trimmed",
        *(running(factor if other == leg else 1, units) for other, units in UNITS.items()))
# a core that rests in its zero-current state at DC: every leg under 1 % of nominal, or one leg just above
for name, factors in [("rest_0p9pct_all", (0.009, 0.009, 0.009)),
                      ("rest_1p1pct_all", (0.011, 0.011, 0.011)),
                      ("rest_1p1pct_mdac1", (0.011, 0.005, 0.005)),
                      ("rest_1p1pct_mdac3", (0.005, 0.005, 0.011))]:
    CASES[f"startup_{name}"] = (f"legs at {', '.join(f'{100 * factor:g} %' for factor in factors)} of their "
                                "nominal currents, trimmed, in the operating point and the transient",
                                *(running(factor, units) for factor, units in zip(factors, UNITS.values())))
for factor in (0.52, 0.6, 1.8, 1.96):
    CASES[f"running_{factor:g}_all".replace(".", "p")] = (
        f"every leg runs at {factor:g} times its nominal current, trimmed",
        *(running(factor, units) for units in UNITS.values()))



def ending(current, offset):
    """A leg at its current in the operating point that ends the transient offset (a fraction) away."""
    return f"{current:g} * {SUPPLY} * (1 {'-' if offset < 0 else '+'} {abs(offset):g} * (time > 0))"


# how far each leg ends from its running current: the worst first, in the middle and last
for name, offsets in [("startup_end_0p9pct_mdac2", (0.004, -0.009, 0.002)),
                      ("startup_end_1p1pct_mdac3", (-0.003, 0.005, -0.011)),
                      ("startup_end_1p1pct_mdac1", (0.011, -0.005, 0.003)),
                      ("startup_end_0p9pct_mdac1", (-0.009, 0.006, -0.002))]:
    CASES[name] = (f"legs end the transient {', '.join(f'{100 * offset:+g} %' for offset in offsets)} "
                   "from their running currents", *(ending(current, offset) for current, offset
                                                     in zip(NOMINAL.values(), offsets)))

# power-down
CASES["leak_small_moves"] = ("off legs source 0.5, 0.3 and 0.2 nA, on legs move 0.8 % with other pins",
                             *leak_legs())
for name, leg, pin, sense in LARGE_MOVES:
    CASES[name] = (f"as leak_small_moves, with {leg} {'up' if sense > 0 else 'down'} 1.2 % when {pin} "
                   "is asserted and no other move", *leak_legs(leg, pin, sense))

# supply rejection
for name, resistance in (("psrr_19p95db", "1.22meg"), ("psrr_20p04db", "1.24meg")):
    CASES[name] = (f"legs of 1 % per V of VDD or less, each with a series RLC from VDD, mdac1's R {resistance}",
                   fed("mdac1", 40e-6, 0.01, resistance, "25.33m", "1p"),
                   fed("mdac2", 20e-6, 0.002, "2meg", "253.3m", "10p"),
                   fed("mdac3", 10e-6, -0.003, "4meg", "2.533", "100p"))


def sloped(current, slope, supply="v(VDD, VSS)"):
    """current at 3.3 V, rising by slope per volt of supply."""
    return f"{current:g} * (1 {'-' if slope < 0 else '+'} {abs(slope):g} * ({supply} - 3.3))"


def bypassed(leg, current, slope, resistance, capacitance):
    """A sloped leg plus the current of a series RC from VDD, copied in as in fed."""
    lines = [
        f"Rpass_{leg} VDD pass_{leg}_r {resistance}",
        f"Cpass_{leg} pass_{leg}_r pass_{leg}_c {capacitance}",
        f"Vpass_{leg} pass_{leg}_c VSS 0",
        f"Fpass_{leg} VDD ibias_{leg} Vpass_{leg} 1",
    ]
    return sloped(current, slope), lines


def filtered(leg, current, slope, resistance, capacitance):
    """A leg that sees VDD through an RC low-pass."""
    lines = [
        f"Rlow_{leg} VDD low_{leg} {resistance}",
        f"Clow_{leg} low_{leg} VSS {capacitance}",
    ]
    return sloped(current, slope, f"v(low_{leg}, VSS)"), lines


CASES["psrr_flat"] = ("legs 1 %, 0.3 % and -2 % per V of VDD at every frequency",
                      sloped(40e-6, 0.01), sloped(20e-6, 0.003), sloped(10e-6, -0.02))
CASES["psrr_falling"] = ("legs 1 %, 0.5 % and 0.2 % per V of VDD, each with a series RC from VDD "
                         "(100 kOhm with 20, 10 and 5 fF), so the worst is at 10 MHz",
                         bypassed("mdac1", 40e-6, 0.01, "100k", "20f"),
                         bypassed("mdac2", 20e-6, 0.005, "100k", "10f"),
                         bypassed("mdac3", 10e-6, 0.002, "100k", "5f"))
CASES["psrr_rising"] = ("legs 1 %, 2 % and -1 % per V of VDD through RC low-passes "
                        "(1 MOhm 100 pF, 1 MOhm 10 pF, 100 kOhm 100 pF), so the worst is at 1 Hz",
                        filtered("mdac1", 40e-6, 0.01, "1meg", "100p"),
                        filtered("mdac2", 20e-6, 0.02, "1meg", "10p"),
                        filtered("mdac3", 10e-6, -0.01, "100k", "100p"))
for name, fractions in [("leak_off_0p9pct_mdac2", (0.005, 0.009, 0.007)),
                        ("leak_off_1p1pct_mdac3", (0.004, 0.006, 0.011)),
                        ("leak_off_1p1pct_mdac1", (0.011, 0.003, 0.003))]:
    CASES[name] = (f"steady legs of 40, 20 and 10 uA that source {', '.join(f'{100 * f:g} %' for f in fractions)} "
                   "of it when powered down", *(leaking(leg, current, current * fraction)
                                                for (leg, current), fraction in zip(NOMINAL.items(), fractions)))
CASES["leak_off_1p2na"] = ("steady legs of 40, 20 and 10 uA that source 1.2 nA each when powered down",
                           *(leaking(leg, current, 1.2e-9) for leg, current in NOMINAL.items()))


# mode changes: trimmed legs that are off while powered down, with dips in windows of time
# that start at the modes bench's edges. In the long form, pd and cyclic edges are 1 us apart
# from 1 us, code steps at 10, 11, 13 and 14 us and slow code steps at 20, 23 and 26 us; in the
# short form, the pd and cyclic edges are 0.5 us apart from 0.5 us, the code steps at 5.5, 6,
# 7.5 and 8 us and the slow code steps at 9.5, 11.5 and 13.5 us. Each window is a PWL source,
# so the time steps land on its ends. The legs follow the code through a 100 ns low-pass, as the
# master's node would, so a code that passes through 0 or 7 for 2 ns moves them by no more than
# about 1.5 %. The short form's stand-ins keep a 50 ns low-pass. The form starts each rising step
# 1 us after the code last moved, but reads a falling step's new current 0.5 us after the step,
# when through 100 ns a leg is still 0.7 % of the step away: modes_dip_12pct_short would read
# 5.16 % at its step 4 to 3 where the hand has 5 %.
def filtered_code(resistance):
    """The code on the net code_lp, through resistance into 1 pF."""
    return [
        f"Bcode code VSS V = {CODE}",
        f"Rcode code code_lp {resistance}",
        "Ccode code_lp VSS 1p",
    ]


def window(name, start_us, length_ns):
    start = start_us * 1000
    return f"V{name} {name} VSS pwl(0 0 {start:g}n 0 {start + 0.1:g}n 1 {start + length_ns:g}n 1 {start + length_ns + 0.1:g}n 0)"


def moded(leg, dips=(), holds=(), resistance="100k"):
    """A trimmed leg, off while powered down, that falls by depth in each (start us, ns, depth) of dips,
    and reads value in each (start us, ns, value in A) of holds. mdac1 also carries the code's low-pass,
    whose resistance into 1 pF sets its time constant."""
    current = f"{UNITS[leg] * 1.25e-6:g} * (1 + v(code_lp, VSS)) * {SUPPLY} * (1 - {OFF[leg]})"
    lines = []
    for number, (start, length, depth) in enumerate(dips):
        name = f"dip_{leg}_{number}"
        lines.append(window(name, start, length))
        current += f" * (1 - {depth:g} * v({name}, VSS))"
    for number, (start, length, value) in enumerate(holds):
        name = f"hold_{leg}_{number}"
        lines.append(window(name, start, length))
        current = f"({current}) * (1 - v({name}, VSS)) + {value:g} * {SUPPLY} * v({name}, VSS)"
    return current, lines + (filtered_code(resistance) if leg == "mdac1" else [])


def at_code(leg, code, factor=1.0):
    return factor * UNITS[leg] * 1.25e-6 * (code + 1)


MODE_CASES = {
    "modes_back_40ns": ("mdac2 5 % low for 20 ns after pd_mdac1 rises, mdac1 5 % low for 40 ns after pd_mdac3 "
                        "falls", {"mdac1": {"dips": [(6, 40, 0.05)]}, "mdac2": {"dips": [(1, 20, 0.05)]}}),
    "modes_back_60ns": ("mdac3 5 % low for 60 ns after pd_mdac1 falls and for 20 ns after cyclic falls",
                        {"mdac3": {"dips": [(2, 60, 0.05), (8, 20, 0.05)]}}),
    "modes_within_band": ("mdac2 0.8 % low for 500 ns after pd_mdac1 rises",
                          {"mdac2": {"dips": [(1, 500, 0.008)]}}),
    "modes_dip_8pct": ("mdac2 at 0.95 of its code 0 current for 100 ns from the step 0 to 7, mdac1 at 0.92 of its "
                       "code 3 current for 100 ns from the step 3 to 4",
                       {"mdac1": {"holds": [(13, 100, at_code("mdac1", 3, 0.92))]},
                        "mdac2": {"holds": [(10, 100, at_code("mdac2", 0, 0.95))]}}),
    "modes_dip_12pct": ("mdac3 at 0.88 of its code 0 current for 100 ns from the step 0 to 7, mdac1 at 0.95 of "
                        "its code 3 current for 100 ns from the step 4 to 3",
                        {"mdac1": {"holds": [(14, 100, at_code("mdac1", 3, 0.95))]},
                         "mdac3": {"holds": [(10, 100, at_code("mdac3", 0, 0.88))]}}),
    "modes_rise_above": ("mdac1 at 1.1 of its code 7 current for 100 ns from the step 7 to 0",
                         {"mdac1": {"holds": [(11, 100, at_code("mdac1", 7, 1.1))]}}),
    # The slow ramps start at 20, 23 and 26 us (9.5, 11.5 and 13.5 us in the short form) and cross
    # VDD / 2 half way along, so a hold from 0.2 us in still sees the old code and one from 1.8 us
    # in sees the new code settled.
    "modes_slow_9p5pct": ("mdac2 at 0.905 of its code 0 current for 100 ns during the slow step 0 to 7, mdac1 "
                          "at 0.93 of its code 0 current for 100 ns during the slow step 0 to 3",
                          {"mdac1": {"holds": [(26.2, 100, at_code("mdac1", 0, 0.93))]},
                           "mdac2": {"holds": [(20.2, 100, at_code("mdac2", 0, 0.905))]}}),
    "modes_slow_10p5pct": ("mdac1 at 0.95 of its code 0 current for 100 ns during the slow step 0 to 7, mdac3 "
                           "at 0.895 of its code 0 current for 100 ns after the slow step 7 to 0",
                           {"mdac1": {"holds": [(20.2, 100, at_code("mdac1", 0, 0.95))]},
                            "mdac3": {"holds": [(24.8, 100, at_code("mdac3", 0, 0.895))]}}),
}
# the same dips at the short form's edges and steps; the slow holds keep their offsets into each step
MODE_CASES.update({
    "modes_back_40ns_short": ("mdac2 5 % low for 20 ns after pd_mdac1 rises, mdac1 5 % low for 40 ns after "
                              "pd_mdac3 falls, at the short form's edges",
                              {"mdac1": {"dips": [(3, 40, 0.05)]}, "mdac2": {"dips": [(0.5, 20, 0.05)]}}),
    "modes_back_60ns_short": ("mdac3 5 % low for 60 ns after pd_mdac1 falls and for 20 ns after cyclic falls, "
                              "at the short form's edges",
                              {"mdac3": {"dips": [(1, 60, 0.05), (4, 20, 0.05)]}}),
    "modes_within_band_short": ("mdac2 0.8 % low for 300 ns after pd_mdac1 rises, at the short form's edges",
                                {"mdac2": {"dips": [(0.5, 300, 0.008)]}}),
    "modes_dip_8pct_short": ("mdac2 at 0.95 of its code 0 current for 100 ns from the step 0 to 7, mdac1 at 0.92 "
                             "of its code 3 current for 100 ns from the step 3 to 4, at the short form's steps",
                             {"mdac1": {"holds": [(7.5, 100, at_code("mdac1", 3, 0.92))]},
                              "mdac2": {"holds": [(5.5, 100, at_code("mdac2", 0, 0.95))]}}),
    "modes_dip_12pct_short": ("mdac3 at 0.88 of its code 0 current for 100 ns from the step 0 to 7, mdac1 at "
                              "0.95 of its code 3 current for 100 ns from the step 4 to 3, at the short form's steps",
                              {"mdac1": {"holds": [(8, 100, at_code("mdac1", 3, 0.95))]},
                               "mdac3": {"holds": [(5.5, 100, at_code("mdac3", 0, 0.88))]}}),
    "modes_rise_above_short": ("mdac1 at 1.1 of its code 7 current for 100 ns from the step 7 to 0, at the short "
                               "form's steps",
                               {"mdac1": {"holds": [(6, 100, at_code("mdac1", 7, 1.1))]}}),
    "modes_slow_9p5pct_short": ("mdac2 at 0.905 of its code 0 current for 100 ns during the slow step 0 to 7, "
                                "mdac1 at 0.93 of its code 0 current for 100 ns during the slow step 0 to 3, at "
                                "the short form's steps",
                                {"mdac1": {"holds": [(13.7, 100, at_code("mdac1", 0, 0.93))]},
                                 "mdac2": {"holds": [(9.7, 100, at_code("mdac2", 0, 0.905))]}}),
    "modes_slow_10p5pct_short": ("mdac1 at 0.95 of its code 0 current for 100 ns during the slow step 0 to 7, "
                                 "mdac3 at 0.895 of its code 0 current for 100 ns after the slow step 7 to 0, at "
                                 "the short form's steps",
                                 {"mdac1": {"holds": [(9.7, 100, at_code("mdac1", 0, 0.95))]},
                                  "mdac3": {"holds": [(13.3, 100, at_code("mdac3", 0, 0.895))]}}),
})
# tools/trim_sweep.py with --edges 100n --steps 0:7,7:0 starts its ramps at 2 and 4.1 us
MODE_CASES.update({
    "sweep_dip_7_12": ("mdac2 at 0.93 of its code 0 current for 30 ns early in the ramp 0 to 7, mdac1 at 0.88 of "
                       "its code 0 current for 50 ns after the ramp 7 to 0",
                       {"mdac1": {"holds": [(5.5, 50, at_code("mdac1", 0, 0.88))]},
                        "mdac2": {"holds": [(2.01, 30, at_code("mdac2", 0, 0.93))]}}),
    "sweep_dip_12_7": ("mdac1 at 0.88 of its code 0 current for 30 ns early in the ramp 0 to 7, mdac2 at 0.93 of "
                       "its code 0 current for 50 ns after the ramp 7 to 0",
                       {"mdac1": {"holds": [(2.01, 30, at_code("mdac1", 0, 0.88))]},
                        "mdac2": {"holds": [(5.5, 50, at_code("mdac2", 0, 0.93))]}}),
})
# code low-pass of 50 ns for the short form, 100 ns for the others
for name, (about, changes) in MODE_CASES.items():
    resistance = "50k" if name.endswith("_short") else "100k"
    CASES[name] = (about, *(moded(leg, resistance=resistance, **changes.get(leg, {})) for leg in UNITS))

# input levels: each pin switches its leg smoothly, 20 mV wide, at its own threshold
THRESHOLDS = {"pd_mdac1": 1.1, "pd_mdac2": 1.2, "pd_mdac3": 1.3, "cyclic": 1.4, "trim0": 1.5, "trim1": 1.6,
              "trim2": 1.7}


def level(pin):
    return f"0.5 * (1 + tanh((v({pin}, VSS) - {THRESHOLDS[pin]:g}) / 0.02))"


def levelled(leg, dead_bit=None):
    bits = " + ".join(f"{2 ** bit} * {level(f'trim{bit}')}" for bit in range(3) if bit != dead_bit)
    off = level(f"pd_{leg}")
    if leg != "mdac3":
        off = f"(1 - (1 - {off}) * (1 - {level('cyclic')}))"
    return f"{UNITS[leg] * 1.25e-6:g} * (1 + {bits}) * {SUPPLY} * (1 - {off})"


CASES["levels_staggered"] = ("pins that switch their legs at 1.1 to 1.7 V, pd_mdac1 first and trim2 last",
                             *(levelled(leg) for leg in UNITS))
CASES["levels_trim1_dead"] = ("as levels_staggered, with trim1 switching nothing",
                              *(levelled(leg, dead_bit=1) for leg in UNITS))

def leg(name, current):
    if isinstance(current, tuple):
        expression, lines = current
        return "\n".join([leg(name, expression), *lines])
    if isinstance(current, str):
        return f"B{name} VDD ibias_{name} I = {current}"
    return f"I{name} VDD ibias_{name} {current:.6g}"


def netlist(name, about, *currents):
    lines = [
        "* generated by make_standins.py in this folder; do not edit",
        f"* {name}: {about}",
        f".subckt biasgen {PORTS}",
        *(leg(leg_name, current) for leg_name, current in zip(("mdac1", "mdac2", "mdac3"), currents)),
    ]
    lines += NETS
    if name != "mismatch_no_probes":
        lines += DEVICES
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    for name, (about, *currents) in CASES.items():
        (folder / f"{name}.spice").write_text(netlist(name, about, *currents))
    print(f"wrote {len(CASES)} stand-ins in {folder}")


if __name__ == "__main__":
    main()
