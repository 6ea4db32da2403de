"""Run biasgen through trim code steps whose pins all move on one ramp, at every
sign-off corner and several ramp times, and print the deepest leg dip of each
(a one-off study for doc/biasgen.rst, not a test).

The dip is the modes bench's: the deepest fall of any leg below the smaller of
its currents at the old and the new code, from the start of the ramp until
2 us after its end, where the new current is read.

    python3 tools/trim_sweep.py build/trim_sweep --edges 10n,100n,1u --netlist views/spice/biasgen.spice
    python3 tools/trim_sweep.py build/trim_sweep --edges 10u --steps 0:7,7:0,0:3,3:4 --jobs 4
"""

import argparse
import concurrent.futures
import os
import re
import sys

# the package of this tree, not whichever copy is installed
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from zebrabias.errors import ZebrabiasError  # noqa: E402
from zebrabias.sizing import limits, ngspice  # noqa: E402

STEPS = "0:7,7:0,0:3,3:0,0:4,4:3,3:4,4:7,7:3,3:7,7:1,1:6,6:1,1:2,2:5,5:0"
SETTLE_US = 2.0
LEAD_US = 2.0
LOADS = "".join(f"XD{leg}{unit} n{leg} n{leg} 0 0 sg13_hv_nmos w=10u l=4u ng=1\n"
                for leg in (1, 2, 3) for unit in "ABCD")


def parse_time(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)(n|u)", text.strip())
    if not match:
        raise ZebrabiasError(f"ramp time '{text}' must be a number with n or u, for example 100n or 1u")
    value = float(match.group(1)) * (1e-3 if match.group(2) == "n" else 1.0)
    if not 0 < value <= 100:
        raise ZebrabiasError(f"ramp time '{text}' must be above 0 and at most 100u")
    return value


def parse_steps(text):
    steps = []
    for part in text.split(","):
        match = re.fullmatch(r"([0-7]):([0-7])", part.strip())
        if not match or match.group(1) == match.group(2):
            raise ZebrabiasError(f"step '{part}' must be OLD:NEW, two different codes from 0 to 7")
        steps.append((int(match.group(1)), int(match.group(2))))
    return steps


def deck(corner, ramp_us, steps):
    """The deck for one corner and ramp: the steps one after the other, LEAD_US apart at the start."""
    found = limits.corners()[corner]
    window = ramp_us + SETTLE_US
    starts = [LEAD_US + number * window for number in range(len(steps))]
    sources = []
    for bit in range(3):
        level = (steps[0][0] >> bit) & 1
        points = [f"0 {{vdd * {level}}}"]
        for (old, new), start in zip(steps, starts):
            if (old >> bit) & 1 != level:
                raise ZebrabiasError(f"step {old}:{new} does not start where the step before it ended")
            level = (new >> bit) & 1
            points += [f"{start:.6g}u {{vdd * {(old >> bit) & 1}}}", f"{start + ramp_us:.6g}u {{vdd * {level}}}"]
        sources.append(f"Vt{bit} t{bit} 0 pwl({' '.join(points)})")
    end = starts[-1] + window
    return "\n".join([
        f"* biasgen trim steps on {ramp_us:g} us ramps at {corner}",
        f".lib cornerMOShv.lib mos_{found.process}",
        f".lib cornerRES.lib res_{found.res}",
        f".temp {found.temp:g}",
        f".param vdd={found.vdd:g}",
        ".include cells.spice",
        ".options method=gear maxord=1",
        "Vsup vdd 0 {vdd}",
        *sources,
        "Xdut vdd 0 o1 o2 o3 0 0 0 0 t0 t1 t2 biasgen",
        "Vm1 o1 n1 0", "Vm2 o2 n2 0", "Vm3 o3 n3 0",
        LOADS,
        ".nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}",
        ".control",
        "save i(vm1) i(vm2) i(vm3)",
        f"tran 0.5n {end:.6g}u 0 0.5n",
        f"if vecmax(time) lt {end - 0.01:.6g}u",
        "  echo sweep: the transient ended before its last step",
        "  let stop = wave_ends_early[0]",
        "end",
        "linearize",
        "let step = time[1] - time[0]",
        f"compose starts values {' '.join(f'{start:.6g}u' for start in starts)}",
        f"let span = {window:.6g}u",
        "let n = 0",
        f"repeat {len(steps)}",
        "  let ts = starts[n]",
        "  let k = floor(ts / step + 0.5)",
        "  let kend = k + floor(span / step + 0.5) - 4",
        "  let win = (time gt ts) * (time lt (ts + span - 4 * step))",
        "  let dip_pct = 0",
        "  foreach leg 1 2 3",
        "    let old = i(vm$leg)[k - 4]",
        "    let new = i(vm$leg)[kend]",
        "    let low = old + (new - old) * (new lt old)",
        "    let least = vecmin(i(vm$leg) * win + (1 - win))",
        "    let dip = (low - least) / low * 100",
        "    let dip = dip * (dip gt 0)",
        "    let dip_pct = dip_pct + (dip - dip_pct) * (dip gt dip_pct)",
        "  end",
        "  print dip_pct",
        "  let n = n + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def run_one(folder, netlist, corner, ramp_us, steps):
    text = deck(corner, ramp_us, steps)
    output = ngspice.run(folder, text, name="sweep.sp", files={"cells.spice": netlist})
    dips = [float(value) for value in re.findall(r"(?m)^dip_pct\s*=\s*(\S+)", output)]
    if len(dips) != len(steps):
        raise ZebrabiasError(f"{folder}: {len(dips)} dips printed for {len(steps)} steps")
    return dips


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/trim_sweep.py")
    parser.add_argument("work", help="folder for the runs, one a corner and ramp")
    parser.add_argument("--netlist", default="views/spice/biasgen.spice", help="biasgen netlist (default %(default)s)")
    parser.add_argument("--edges", default="10n,100n,1u", help="ramp times (default %(default)s)")
    parser.add_argument("--steps", default=STEPS, help="code steps OLD:NEW, each from where the last ended "
                                                       "(default %(default)s)")
    parser.add_argument("--corners", default=",".join(limits.corners()), help="corners (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        ramps = [parse_time(text) for text in args.edges.split(",")]
        steps = parse_steps(args.steps)
        corners = args.corners.split(",")
        unknown = [corner for corner in corners if corner not in limits.corners()]
        if unknown:
            raise ZebrabiasError(f"unknown corner {unknown[0]}; known: {', '.join(limits.corners())}")
        with open(args.netlist) as handle:
            netlist = handle.read()
        deck(corners[0], ramps[0], steps)
    except (OSError, ZebrabiasError) as error:
        print(f"trim_sweep: error: {error}", file=sys.stderr)
        return 2

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for corner in corners:
            for ramp in ramps:
                folder = os.path.join(args.work, f"{corner}_{ramp * 1000:g}ns")
                jobs[(corner, ramp)] = pool.submit(run_one, folder, netlist, corner, ramp, steps)
    failed = 0
    print("| corner | ramp | " + " | ".join(f"{old} to {new}" for old, new in steps) + " | worst |")
    print("|---" * (len(steps) + 3) + "|")
    for (corner, ramp), job in jobs.items():
        try:
            dips = job.result()
        except ZebrabiasError as error:
            failed += 1
            print(f"| {corner} | {ramp * 1000:g} ns | failed: {error} |")
            continue
        print(f"| {corner} | {ramp * 1000:g} ns | " + " | ".join(f"{dip:.2f}" for dip in dips)
              + f" | {max(dips):.2f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
