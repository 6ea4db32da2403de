"""Print the MDAC1 relations and what the gm/Id table says about the OTA's devices
(python3 -m zebrabias.sizing)."""

import sys

from ..errors import ZebrabiasError
from . import gmid, relations, spec

# Sign-off corners: process and temperature of the table
CORNERS = (("tt", "tt", 27), ("ss_hot", "ss", 125), ("ss_cold", "ss", -40), ("ff_hot", "ff", 125))

# The OTA's simulated feasible point at tt: device, L (um), W (um), drain current (uA),
# and Vds, Vsb (V) at outputs of 1.15, 1.4 and 1.65 V
FEASIBLE = {
    "input pair M1, M2": ("sg13_hv_nmos", 0.45, 160, 216, {1.4: (1.0, 0.0)}),
    "folding sources M3, M4": ("sg13_hv_pmos", 2, 320, 464, {1.4: (0.7, 0.0)}),
    "PMOS cascodes M5, M6": ("sg13_hv_pmos", 1, 160, 248, {1.15: (1.45, 0.7), 1.4: (1.2, 0.7), 1.65: (0.95, 0.7)}),
    "NMOS cascodes M7, M8": ("sg13_hv_nmos", 1, 100, 248, {1.15: (0.55, 0.6), 1.4: (0.8, 0.6), 1.65: (1.05, 0.6)}),
    "sinks M9, M10": ("sg13_hv_nmos", 2, 160, 248, {1.4: (0.6, 0.0)}),
}
# switches and wiring on each summing node, and the current of each folding source,
# which with the pair's 216 uA gives k of eq. (4.4)
SWITCH_PF = 0.1
FOLDING_UA = 464


def device_point(name, process, temp, output=1.4):
    device, length, width, current, biases = FEASIBLE[name]
    vds, vsb = biases[output]
    return gmid.point(device, process, temp, length, vds, vsb, id_ua_um=current / width)


def relation_lines(mdac):
    pair = device_point("input pair M1, M2", "tt", 27)
    width = FEASIBLE["input pair M1, M2"][2]
    current = FEASIBLE["input pair M1, M2"][3] * 1e-6
    drains = sum(device_point(name, "tt", 27)["cdd_ff_um"] * FEASIBLE[name][2]
                 for name in ("PMOS cascodes M5, M6", "NMOS cascodes M7, M8")) * 1e-15
    cgg = pair["cgg_ff_um"] * width * 1e-15
    cgd = pair["cgd_ff_um"] * width * 1e-15
    switch = SWITCH_PF * 1e-12
    a, b, p = relations.loading(mdac, drains, cgg, cgd, cswitch=switch)
    gm = pair["gm_id"] * current
    needed = relations.settling_gm(mdac, drains, cgg, cgd, cswitch=switch)
    power, drain_current = relations.stage_power(mdac, needed, pair["gm_id"], 2 * FOLDING_UA / 216)
    return [
        "| Relation | Value |",
        "|---|---|",
        f"| gain bound, eq. (3.29) | {relations.min_gain(mdac):.0f} V/V, {relations.min_gain_db(mdac):.1f} dB |",
        f"| largest tau, eq. (3.30) | {relations.max_tau(mdac) * 1e9:.3f} ns |",
        f"| kT/C bound, eq. (3.30) | {relations.min_sampling_cap(mdac) * 1e15:.2f} fF |",
        f"| a, b, p of eq. (3.28) at the feasible point, tt | {a:.2f}, {b:.3f}, {p:.3f} |",
        f"| tau gm, eq. (3.28) | {relations.tau_gm(mdac, drains, cgg, cgd, cswitch=switch) * 1e12:.2f} pF |",
        f"| gm for the largest tau | {needed * 1e3:.2f} mS |",
        f"| gm of the pair at 216 uA, tt | {gm * 1e3:.2f} mS (gm/Id {pair['gm_id']:.2f}) |",
        f"| tau at that gm | {relations.tau(mdac, gm, drains, cgg, cgd, cswitch=switch) * 1e9:.2f} ns |",
        f"| eq. (4.4) for the gm needed at the pair's gm/Id, k = {2 * FOLDING_UA / 216:.2f} | "
        f"I_D {drain_current * 1e6:.0f} uA, "
        f"P {power * 1e3:.2f} mW at 3.3 V |",
        f"| capacitor scaling S, eq. (4.5) | {relations.stage_scale(mdac):g} |",
    ]


def device_lines():
    lines = ["| Device | Corner | Output (V) | Vgs (V) | gm/Id (1/V) | Vdsat (V) | Vds - Vdsat (V) | gds/Id (1/V) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, (_, _, _, _, biases) in FEASIBLE.items():
        for corner, process, temp in CORNERS:
            for output, (vds, _) in sorted(biases.items()):
                found = device_point(name, process, temp, output)
                lines.append(f"| {name} | {corner} | {output:g} | {found['vgs_v']:.3f} | {found['gm_id']:.2f} | "
                             f"{found['vdsat_v']:.3f} | {vds - found['vdsat_v']:.3f} | {found['gds_id']:.4f} |")
    return lines


def main(argv=None):
    try:
        mdac = spec.load("mdac1")
        lines = ["MDAC1 relations (specs/mdac1.yaml and the gm/Id table)", ""] + relation_lines(mdac)
        lines += ["", "OTA devices at the feasible point's current density, every sign-off corner", ""]
        lines += device_lines()
    except ZebrabiasError as error:
        print(f"zebrabias.sizing: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
