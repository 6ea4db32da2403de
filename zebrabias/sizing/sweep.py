"""Run the gm/Id decks of benches/gmid at every kit corner and write the table (make gmid)."""

import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import time

from .. import paths
from ..backend.canvas import write_text_atomic
from ..errors import ZebrabiasError
from . import ngspice

DECKS = paths.path("benches", "gmid")
TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "gmid_hv.csv")

# device: deck, model instance inside the kit's subcircuit, L of each deck instance (um)
DEVICES = {
    "sg13_hv_nmos": ("gmid_nmos.cir", "nsg13_hv_nmos", (0.45, 0.6, 1, 2, 3, 4, 8)),
    "sg13_hv_pmos": ("gmid_pmos.cir", "nsg13_hv_pmos", (0.4, 0.6, 1, 2, 3, 4, 8)),
}
W_UM = 10
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
# process and temperature of the sign-off corners tt, ss_hot, ss_cold and ff_hot
SIGNOFF_TEMPS = {"tt": (27,), "ss": (125, -40), "ff": (125,)}
ROUT_L = (1, 2, 3)
VDS = (0.2, 0.3, 0.5, 0.7, 1.0, 1.5)
VSB = (0, 0.7)
PARAMS = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss")

# the decks sweep Vgs from 0 to 3.3 V in 10 mV steps; the table keeps these points
SWEEP_STEP = 0.01
SWEEP_POINTS = 331
VGS = tuple(round(0.2 + 0.04 * k, 2) for k in range(36)) + (1.8, 2.1, 2.5, 3.3)

COLUMNS = ("device", "process", "temp_c", "l_um", "vds_v", "vsb_v", "vgs_v",
           "id_ua_um", "gm_id", "gds_id", "gmb_id", "cgg_ff_um", "cgd_ff_um", "cdd_ff_um", "vth_v", "vdsat_v")


def number(value):
    """Four significant digits, as the table keeps them."""
    return f"{value:.4g}"


def spiceinit(process):
    """The run folder's .spiceinit: kit paths, one thread, and the lists the deck loops over."""
    lines = ngspice.kit_lines() + [
        f"set temps = ( {' '.join(str(t) for t in TEMPS)} )",
        f"set rout_temps = ( {' '.join(str(t) for t in SIGNOFF_TEMPS.get(process, ()))} )",
        f"set vds_list = ( {' '.join(str(v) for v in VDS)} )",
        f"set vsb_list = ( {' '.join(str(v) for v in VSB)} )",
    ]
    return "\n".join(lines) + "\n"


def expected_files(process):
    """(file name, temperature, Vds, Vsb) of every sweep the deck writes for this process."""
    found = [(f"main_{t}", t, 1.0, 0.0) for t in TEMPS]
    for t in SIGNOFF_TEMPS.get(process, ()):
        for vsb in VSB:
            for vds in VDS:
                # the main sweep already holds Vds 1 V, Vsb 0
                if (vds, vsb) == (1.0, 0):
                    continue
                found.append((f"rout_{t}_{_spice_number(vds)}_{_spice_number(vsb)}", t, vds, float(vsb)))
    return found


def _spice_number(value):
    # ngspice prints a list element 1.0 as 1
    return f"{value:g}"


def run_deck(device, process, folder):
    """Run one deck in its own folder with one ngspice thread; returns the raw sweeps
    {(temp, vds, vsb): {(L, param): [values]}}."""
    if device not in DEVICES:
        raise ZebrabiasError(f"unknown device '{device}'; known: {', '.join(DEVICES)}")
    if process not in PROCESSES:
        raise ZebrabiasError(f"unknown process '{process}'; known: {', '.join(PROCESSES)}")
    deck, model, lengths = DEVICES[device]
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    shutil.copy(os.path.join(DECKS, deck), folder)
    with open(os.path.join(folder, "corner.inc"), "w") as handle:
        handle.write(f".lib cornerMOShv.lib mos_{process}\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(process))

    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=env).returncode
        except OSError as error:
            raise ZebrabiasError(f"ngspice cannot be run: {error}") from None
    text = open(os.path.join(folder, "ngspice.log"), errors="replace").read()
    if status != 0:
        raise ZebrabiasError(f"ngspice ended with status {status} on {device} {process}; see {folder}/ngspice.log")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise ZebrabiasError(f"ngspice reported '{errors[0].strip()}' on {device} {process}; see {folder}/ngspice.log")

    names = [f"@n.xl{k}.{model}[{param}]" for k in range(len(lengths)) for param in PARAMS]
    sweeps = {}
    for name, temp, vds, vsb in expected_files(process):
        path = os.path.join(folder, name)
        _, columns = read_wrdata(path, names)
        sweeps[(temp, vds, vsb)] = {(lengths[k], param): columns[f"@n.xl{k}.{model}[{param}]"]
                                    for k in range(len(lengths)) for param in PARAMS}
    return sweeps


def read_wrdata(path, names):
    """Sweep column and the named columns of a wrdata file (wr_singlescale, wr_vecnames)."""
    if not os.path.exists(path):
        raise ZebrabiasError(f"ngspice wrote no {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ZebrabiasError(f"{path} is empty")
    header = lines[0].split()
    if header != ["v-sweep"] + list(names):
        raise ZebrabiasError(f"{path}: unexpected columns {header[:3]} ...")
    rows = []
    for number_, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ZebrabiasError(f"{path} line {number_}: not numbers: {line[:60]!r}") from None
        if len(values) != len(header) or not all(math.isfinite(v) for v in values):
            raise ZebrabiasError(f"{path} line {number_}: {len(values)} values, {len(header)} columns")
        rows.append(values)
    if len(rows) != SWEEP_POINTS:
        raise ZebrabiasError(f"{path}: {len(rows)} sweep points, expected {SWEEP_POINTS}")
    vgs = [abs(row[0]) for row in rows]
    for k, value in enumerate(vgs):
        if abs(value - k * SWEEP_STEP) > 1e-6:
            raise ZebrabiasError(f"{path}: sweep point {k} is at {value} V, expected {k * SWEEP_STEP:.2f} V")
    columns = {name: [row[i + 1] for row in rows] for i, name in enumerate(names)}
    return vgs, columns


def table_rows(device, process, sweeps):
    """CSV rows of one device and process from the raw sweeps, per um of W."""
    rows = []
    picks = [int(round(v / SWEEP_STEP)) for v in VGS]
    for (temp, vds, vsb), data in sorted(sweeps.items()):
        main = (vds, vsb) == (1.0, 0.0)
        lengths = sorted({length for length, _ in data})
        for length in lengths:
            if not main and length not in ROUT_L:
                continue
            for vgs, k in zip(VGS, picks):
                value = {param: data[(length, param)][k] for param in PARAMS}
                ids = abs(value["ids"])
                if ids <= 0:
                    raise ZebrabiasError(f"{device} {process} {temp} C L {length} um: no drain current at Vgs {vgs} V")
                figures = (
                    ids / W_UM * 1e6,
                    abs(value["gm"]) / ids,
                    abs(value["gds"]) / ids,
                    abs(value["gmb"]) / ids,
                    (value["cgg"] + value["cgsol"] + value["cgdol"]) / W_UM * 1e15,
                    (value["cgd"] + value["cgdol"]) / W_UM * 1e15,
                    (value["cdd"] + value["cgdol"] + value["cjd"]) / W_UM * 1e15,
                    abs(value["vth"]),
                    abs(value["vdss"]),
                )
                rows.append([device, process, str(temp), f"{length:g}", f"{vds:g}", f"{vsb:g}", f"{vgs:g}"]
                            + [number(f) for f in figures])
    return rows


def _job(device, process, folder):
    sweeps = run_deck(device, process, folder)
    return table_rows(device, process, sweeps)


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    except OSError as error:
        raise ZebrabiasError(f"ngspice cannot be run: {error}") from None
    for line in text.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    raise ZebrabiasError("ngspice --version printed no version")


def header():
    return (f"# generated by make gmid (python3 -m zebrabias.sizing.sweep) from benches/gmid/gmid_nmos.cir "
            f"and gmid_pmos.cir with {ngspice_version()} and the ihp-sg13g2 models; per um of W at "
            f"W = {W_UM} um; do not edit")


def sweep(work, jobs, devices=tuple(DEVICES), processes=PROCESSES):
    """Every (device, process) deck, jobs at a time; returns the CSV text."""
    pairs = [(device, process) for device in devices for process in processes]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_job, device, process, os.path.join(work, f"{device}_{process}")): (device, process)
                   for device, process in pairs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    lines = [header(), ",".join(COLUMNS)]
    for pair in pairs:
        lines += [",".join(row) for row in results[pair]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zebrabias.sizing.sweep",
                                     description="Sweep the HV devices with ngspice and write the gm/Id table.")
    parser.add_argument("--work", default="build/gmid", help="run folders, one for each deck")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="decks run at once")
    parser.add_argument("-o", "--output", default=TABLE)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print("sweep: --jobs must be at least 1", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        text = sweep(args.work, args.jobs)
    except ZebrabiasError as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1
    write_text_atomic(args.output, text)
    rows = text.count("\n") - 2
    print(f"wrote {args.output}: {rows} rows, {len(text.encode()) / 1e6:.2f} MB, "
          f"{time.monotonic() - start:.0f} s with {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
