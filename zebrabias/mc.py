"""Mismatch Monte Carlo of the bias generator through signoff, plotted figure by figure."""

import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import time

from . import paths, status
from .errors import ZebrabiasError
from .sizing import ngspice

# signoff runs the checkout's own configuration and benches, which no wheel carries
ROOT = paths.CHECKOUT
CONFIG = "signoff/zebrabias.toml"
BENCH = "mismatch"
CODES = (0, 7)
FIGURES = ("imdac1_ua", "ratio_2_1_pct", "ratio_3_1_pct", "ratio_3_2_pct")
LABELS = {
    "imdac1_ua": ("mdac1 leg current", "uA"),
    "ratio_2_1_pct": ("mdac2 / mdac1 ratio error", "%"),
    "ratio_3_1_pct": ("mdac3 / mdac1 ratio error", "%"),
    "ratio_3_2_pct": ("mdac3 / mdac2 ratio error", "%"),
}
CSV_NAME = "samples.csv"

# signoff names each run's folder after its corner, conditions and seed
SAMPLE = re.compile(r"^(?P<corner>.+)_trim_(?P<trim>[-+]?\d+(?:\.\d*)?)_sample_(?P<sample>\d+)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
OWN_PNG = re.compile(rf"^({'|'.join(FIGURES)})_.+_trim\d+\.png$")


# signoff

def signoff_command(samples, work, jobs):
    return ["signoff", "sim", CONFIG, BENCH, "--schematic", "--samples", str(samples),
            "--at", "trim=" + ",".join(str(code) for code in CODES), "--out", work, "-j", str(jobs)]


def check_signoff(code, output):
    """The rows that signoff reports as missed. Those are results, unmet targets
    that still give the histograms; any other reason for a non-zero exit, and any
    failed run, is an error."""
    lines = output.splitlines()
    last = next((line for line in reversed(lines) if line.strip()), "no output")
    if code not in (0, 1):
        raise ZebrabiasError(f"signoff sim failed with status {code}: {last}")
    broken = [line for line in lines if re.search(r"\bruns? failed\b|\bgave no value\b|, not measured\b", line)]
    if broken:
        raise ZebrabiasError(f"signoff sim: {broken[0]}")
    missed = [line for line in lines if re.match(r"row \S+, missed\b", line)]
    if code == 1 and not missed:
        raise ZebrabiasError(f"signoff sim failed with status 1, and no row was missed: {last}")
    return missed


def run_signoff(samples, work, jobs=1):
    if not os.path.isfile(os.path.join(ROOT, CONFIG)):
        raise ZebrabiasError(f"no {CONFIG} in {ROOT}; mc runs from a checkout of zebrabias, not an installed wheel")
    command = signoff_command(samples, work, jobs)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ZebrabiasError(f"signoff cannot be run: {error}") from None
    output = done.stdout + done.stderr
    return output, check_signoff(done.returncode, output)


# sample logs

def read_log(path):
    """The figures that one sample's run.log prints, as {name: value}."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise ZebrabiasError(f"{path} cannot be read: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or name not in FIGURES:
            continue
        if name in found:
            raise ZebrabiasError(f"{path} prints {name} twice")
        value = value.strip()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ZebrabiasError(f"{path}: {name} = {value!r} is not a number")
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ZebrabiasError(f"{path} prints no {', '.join(missing)}")
    return found


def read_tree(work):
    """Every sample under work, as {(corner, trim code): {sample: {figure: value}}}."""
    base = os.path.join(work, "spec", BENCH)
    names = sorted(os.listdir(base)) if os.path.isdir(base) else []
    tree = {}
    for name in names:
        match = SAMPLE.match(name)
        if not match or not os.path.isdir(os.path.join(base, name)):
            continue
        trim = float(match["trim"])
        if trim != int(trim):
            raise ZebrabiasError(f"{os.path.join(base, name)}: trim code {match['trim']} is not a whole number")
        samples = tree.setdefault((match["corner"], int(trim)), {})
        samples[int(match["sample"])] = read_log(os.path.join(base, name, "run.log"))
    if not tree:
        raise ZebrabiasError(f"no mismatch samples under {base}")
    return {key: dict(sorted(samples.items())) for key, samples in sorted(tree.items())}


def check_tree(tree, samples, codes=CODES):
    """Every trim code must be there, each with samples 1 to samples."""
    for code in codes:
        if not any(trim == code for _, trim in tree):
            raise ZebrabiasError(f"no samples at trim code {code}")
    for (corner, code), found in tree.items():
        if list(found) != list(range(1, samples + 1)):
            raise ZebrabiasError(f"{corner} trim {code}: samples {', '.join(map(str, found))}, "
                                 f"expected 1 to {samples}")


def spread(values):
    """(count, mean, 3 sigma) with the sample standard deviation."""
    if len(values) < 2:
        raise ZebrabiasError(f"{len(values)} sample gives no spread")
    return len(values), statistics.mean(values), 3 * statistics.stdev(values)


# outputs

def png_name(figure, corner, code):
    return f"{figure}_{corner}_trim{code}.png"


def clear_outputs(out):
    """Take out our own files of an earlier run, so that none is read as this run's."""
    if not os.path.isdir(out):
        return
    for name in os.listdir(out):
        if OWN_PNG.match(name) or name == CSV_NAME:
            os.remove(os.path.join(out, name))


def write_csv(out, tree):
    path = os.path.join(out, CSV_NAME)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "trim", "sample", *FIGURES])
        for (corner, code), samples in tree.items():
            for sample, values in samples.items():
                writer.writerow([corner, code, sample, *(f"{values[figure]:.10g}" for figure in FIGURES)])
    return path


def plot(out, tree):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    for (corner, code), samples in tree.items():
        for figure in FIGURES:
            values = [found[figure] for found in samples.values()]
            count, mean, three_sigma = spread(values)
            label, unit = LABELS[figure]
            axes = pyplot.figure(figsize=(6.4, 4.2)).add_subplot()
            axes.hist(values, bins=max(5, round(math.sqrt(count))), color="tab:blue", alpha=0.8)
            axes.axvline(mean, color="black")
            for edge in (mean - three_sigma, mean + three_sigma):
                axes.axvline(edge, color="tab:red", linestyle="--")
            axes.set_xlabel(f"{label} ({unit})")
            axes.set_ylabel("samples")
            axes.set_title(f"{label}, {corner}, trim {code}\n"
                           f"{count} samples, mean {mean:.4g} {unit}, 3 sigma {three_sigma:.3g} {unit}")
            axes.figure.tight_layout()
            path = os.path.join(out, png_name(figure, corner, code))
            axes.figure.savefig(path, dpi=100)
            pyplot.close(axes.figure)
            written.append(path)
    return written


def summary(tree):
    lines = []
    for (corner, code), samples in tree.items():
        for figure in FIGURES:
            count, mean, three_sigma = spread([found[figure] for found in samples.values()])
            unit = LABELS[figure][1]
            lines.append(f"{figure} {corner} trim {code}: {count} samples, mean {mean:.5g} {unit}, "
                         f"3 sigma {three_sigma:.4g} {unit}")
    return lines


STATUS = f"""exit status:
  {status.DONE}  every row met
  1  signoff or a sample's run failed, or its output could not be read
  {status.BAD_INPUT}  bad arguments
  {status.UNMET}  every sample ran, and signoff reports rows missed (counted on the last line)"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zebrabias.mc",
                                     description="Mismatch samples of the bias generator through signoff, "
                                                 "with a histogram of each leg figure at trim codes 0 and 7.",
                                     formatter_class=argparse.RawDescriptionHelpFormatter, epilog=STATUS)
    parser.add_argument("--samples", type=int, required=True, help="samples at each trim code, 2 or more")
    parser.add_argument("--out", default="build/mc", help="folder for the PNGs and samples.csv (default: build/mc)")
    parser.add_argument("--work", default="build/signoff/mc",
                        help="signoff's folder, emptied first (default: build/signoff/mc)")
    parser.add_argument("--jobs", type=ngspice.parse_jobs, default=ngspice.cores(),
                        help="ngspice runs at once, 1 or more (default: %(default)s, the cores this process may use)")
    args = parser.parse_args(argv)
    if args.samples < 2:
        print("mc: error: --samples must be 2 or more", file=sys.stderr)
        return status.BAD_INPUT

    started = time.monotonic()
    out, work = os.path.abspath(args.out), os.path.abspath(args.work)
    try:
        clear_outputs(out)
        output, missed = run_signoff(args.samples, work, args.jobs)
        tree = read_tree(work)
        check_tree(tree, args.samples)
        lines = summary(tree)
    except ZebrabiasError as error:
        print(f"mc: error: {error}", file=sys.stderr)
        return 1

    os.makedirs(out, exist_ok=True)
    pictures = plot(out, tree)
    table = write_csv(out, tree)
    for line in missed:
        print(f"note: signoff {line}")
    print("\n".join(lines))
    print(f"wrote {len(pictures)} PNGs and {os.path.basename(table)} in {args.out} "
          f"in {time.monotonic() - started:.0f} s")
    print(status.count_line(len(missed)))
    return status.of(len(missed))


if __name__ == "__main__":
    sys.exit(main())
