"""Plot the bias generator's start-up at ss_cold for doc/biasgen.rst (a one-off, not a test).

    python3 tools/plot_startup.py doc/figures/biasgen_startup_ss_cold.png

Runs the start-up bench through signoff sim at ss_cold, codes 0 and 7, and plots the
supply, the start-up gate sug and the mdac1 leg current from the waveform the bench writes.
"""

import os
import subprocess
import sys

WORK = "build/signoff/startup_plot"
CODES = (0, 7)


def read(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 3:
        raise SystemExit(f"plot_startup: {path} holds no waveform")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise SystemExit(f"plot_startup: {path} line {number} has {len(words)} values for {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SystemExit(f"plot_startup: {path} line {number} holds a word that is not a number") from None
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def main(argv):
    if len(argv) != 1:
        print("usage: python3 tools/plot_startup.py OUTPUT.png", file=sys.stderr)
        return 2
    done = subprocess.run(["signoff", "sim", "signoff/zebrabias.toml", "startup", "--schematic", "--corner",
                           "ss_cold", "--at", "trim=0,7", "--out", WORK], capture_output=True, text=True)
    print(done.stdout, end="")
    waves = {}
    for code in CODES:
        path = os.path.join(WORK, "spec", "startup", f"ss_cold_trim_{code:.1f}", "startup_wave.txt")
        if not os.path.exists(path):
            print(f"plot_startup: signoff wrote no {path}\n{done.stderr}", file=sys.stderr)
            return 1
        waves[code] = read(path)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.5, 6))
    first = waves[CODES[0]]
    axes[0].plot([t * 1e6 for t in first["time"]], first["v(vdd)"], color="black")
    axes[0].set_ylabel("VDD (V)")
    for code, wave in waves.items():
        time_us = [t * 1e6 for t in wave["time"]]
        axes[1].plot(time_us, wave["v(xdut.sug)"], label=f"code {code}")
        axes[2].plot(time_us, [i * 1e6 for i in wave["i(vm1)"]], label=f"code {code}")
    axes[1].set_ylabel("start-up gate sug (V)")
    axes[2].set_ylabel("mdac1 leg (uA)")
    axes[2].set_xlabel("time from the start of the 1 us ramp (us)")
    for axis in axes[1:]:
        axis.legend(loc="lower right")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title("biasgen start-up at ss_cold (signoff sim, schematic)")
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(argv[0])), exist_ok=True)
    figure.savefig(argv[0], dpi=90)
    print(f"wrote {argv[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
