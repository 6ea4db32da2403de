"""Run one ngspice deck in its own folder with the kit's models and read what it prints."""

import argparse
import os
import re
import shutil
import subprocess

from ..errors import ZebrabiasError

# ngspice's own complaints ("Error: ...", "Error on line ..."), not a printed name such as trim_error_pct
ERROR = re.compile(r"\berror\b(\s*:|\s+on line)", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.@\[\]()]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def kit_lines():
    """.spiceinit lines: one thread, the kit's model folder and its OSDI devices."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ZebrabiasError("PDK_ROOT is not set; the kit's ngspice models are found under $PDK_ROOT/ihp-sg13g2")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    osdi = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    for path in (models, osdi):
        if not os.path.isdir(path):
            raise ZebrabiasError(f"no folder {path}")
    return [
        "set num_threads=1",
        "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath {models} )",
        f"osdi {os.path.join(osdi, 'psp103.osdi')}",
        f"osdi {os.path.join(osdi, 'psp103_nqs.osdi')}",
        f"osdi {os.path.join(osdi, 'r3_cmc.osdi')}",
    ]


def parse_jobs(text):
    """--jobs: a whole number of 1 or more."""
    if text.isascii() and text.isdigit():
        try:
            value = int(text)
        except ValueError:
            value = 0   # more digits than int() takes
        if value >= 1:
            return value
    raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of 1 or more")


def cores():
    """The cores this process may use."""
    return len(os.sched_getaffinity(0))


def check_jobs(jobs):
    """ngspice runs at once: a whole number of 1 or more, the cores this process may use when None."""
    if jobs is None:
        return cores()
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ZebrabiasError(f"jobs must be a whole number of 1 or more, not {jobs!r}")
    return jobs


def run(folder, deck, name="deck.cir", extra_init=(), files=None):
    """Write deck (and files, {name: text}) into a fresh folder, run ngspice -b there
    and return its output.

    Fails on a missing ngspice, a nonzero exit and any line that mentions an error."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(kit_lines() + list(extra_init)) + "\n")
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(deck)
    for other, text in (files or {}).items():
        with open(os.path.join(folder, other), "w") as handle:
            handle.write(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=env)
    except OSError as error:
        raise ZebrabiasError(f"ngspice cannot be run: {error}") from None
    text = done.stdout + done.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(text)
    if done.returncode != 0:
        raise ZebrabiasError(f"ngspice ended with status {done.returncode}; see {folder}/ngspice.log")
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise ZebrabiasError(f"ngspice reported '{errors[0].strip()}'; see {folder}/ngspice.log")
    return text


def values(text, names, where="ngspice output"):
    """The last printed value of each name ('name = number' lines); a missing one fails."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ZebrabiasError(f"{where} printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
