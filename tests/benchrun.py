"""Run one of our bench decks on a cell netlist the way signoff runs it, and read its figures."""

import os
import re

from zebrabias.errors import ZebrabiasError
from zebrabias.sizing import limits, ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
STANDINS = os.path.join(ROOT, "tests", "cases", "biasgen")
NETLIST = os.path.join(ROOT, "views", "spice", "biasgen.spice")

PRINT = re.compile(r"^\s*print\s+(.*)$", re.IGNORECASE)


def standin(name):
    """A stand-in biasgen netlist of tests/cases/biasgen."""
    with open(os.path.join(STANDINS, f"{name}.spice")) as handle:
        return handle.read()


def committed():
    """The committed biasgen netlist."""
    with open(NETLIST) as handle:
        return handle.read()


def read_bench(name):
    path = os.path.join(BENCHES, f"{name}.sp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ZebrabiasError(f"cannot read bench {path}: {error.strerror}") from None

    # signoff supplies models, temperature and cells, so a deck must not bring its own
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".lib", ".temp", ".subckt", ".include", ".inc"):
            raise ZebrabiasError(f"bench {path} has a line of its own that signoff would drop: {line.strip()}")
    return text


def figures(text):
    """The names that the deck's print lines print."""
    names = []
    for line in text.splitlines():
        match = PRINT.match(line)
        if match:
            names += [word for word in match.group(1).split() if word not in names]
    if not names:
        raise ZebrabiasError("the deck prints no figure")
    return names


def header(corner, trim, mismatch=False):
    """The lines that signoff puts after the title, for a corner of the locked limits."""
    corners = limits.corners()
    if corner not in corners:
        raise ZebrabiasError(f"unknown corner {corner}; known: {', '.join(corners)}")
    found = corners[corner]
    suffix = "_mismatch" if mismatch else ""
    return [
        f".lib cornerMOShv.lib mos_{found.process}{suffix}",
        f".lib cornerRES.lib res_{found.res}{suffix}",
        f".temp {found.temp:g}",
        f".param vdd={found.vdd:g} trim={trim}",
        ".include cells.spice",
    ]


def deck(name, corner="tt", trim=7, mismatch=False):
    """The bench with the corner's lines after its title, as signoff writes run.sp."""
    lines = read_bench(name).splitlines()
    return "\n".join(lines[:1] + header(corner, trim, mismatch) + lines[1:]) + "\n"


def run(folder, name, cells, corner="tt", trim=7):
    """Figures that bench NAME prints for the cell netlist text cells, as {name: value}."""
    text = deck(name, corner, trim)
    output = ngspice.run(str(folder), text, name=f"{name}.sp", files={"cells.spice": cells})
    return ngspice.values(output, figures(text), where=f"{folder}/ngspice.log")


def samples(folder, name, cells, count, seed=1, corner="tt", trim=7):
    """Mismatch samples of bench NAME in one ngspice run: {name: [value of each sample]}.

    The bench's control block is repeated once for each sample, after mc_source has
    drawn the next set of mismatch parameters."""
    if count < 2:
        raise ZebrabiasError(f"{count} samples give no spread; ask for at least 2")
    text = deck(name, corner, trim, mismatch=True)
    match = re.search(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", text)
    if not match:
        raise ZebrabiasError(f"bench {name} has no control block")
    body = match.group(1).strip("\n")
    control = f".control\nsetseed {seed}\nrepeat {count}\nmc_source\n{body}\nend\n.endc\n"
    text = text[:match.start()] + control + text[match.end():]

    output = ngspice.run(str(folder), text, name=f"{name}.sp", files={"cells.spice": cells})
    found = collect(output, figures(text))
    short = [figure for figure, values in found.items() if len(values) != count]
    if short:
        raise ZebrabiasError(f"{folder}/ngspice.log: {', '.join(short)} printed for fewer or more than {count} samples")
    return found


def collect(text, names):
    """Every value printed under each name, in order: {name: [values]}."""
    found = {name.lower(): [] for name in names}
    for line in text.splitlines():
        value = ngspice.VALUE.match(line)
        if value and value.group(1).lower() in found:
            found[value.group(1).lower()].append(float(value.group(2)))
    return {name: found[name.lower()] for name in names}


def every(text, names, where):
    """As collect(), and a name printed never fails."""
    found = collect(text, names)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise ZebrabiasError(f"{where} printed no value for {', '.join(missing)}")
    return found
