"""Our own layout checks on built GDS files.

    python3 -m zebrabias.checks centroid build/gds/mirror_n124.gds
    python3 -m zebrabias.checks ring build/gds/mirror_n124.gds --cell mirror_n124
    python3 -m zebrabias.checks all --gds build/gds

Exit status 0 when every check passes, 1 when one fails, 2 when a file cannot be read.
"""

import argparse
import os
import sys

from .gds import CheckError, LayoutFault, Result

CHECKS = ("centroid", "ring")


def _module(name):
    if name == "centroid":
        from . import centroid
        return centroid
    from . import ring
    return ring


def run_one(name, path, cell_name=None, prefix=""):
    """Run one check and print its lines; returns 0, 1 or 2."""
    try:
        result = _module(name).check(path, cell_name)
    except LayoutFault as fault:
        result = Result(False, fault.lines + [f"FAIL {fault}"])
    except CheckError as error:
        print(f"{prefix}{name}: ERROR {error}")
        return 2
    except Exception as error:
        # a fault of the check itself says nothing about the layout
        print(f"{prefix}{name}: ERROR the check stopped on an internal error: {type(error).__name__}: {error}")
        return 2
    for line in result.lines:
        print(f"{prefix}{line}")
    print(f"{prefix}{name}: {'PASS' if result.ok else 'FAIL'}")
    return 0 if result.ok else 1


def run_all(folder):
    from ..cells import block_checked, checked

    worst = 0
    for cell_name, names in checked():
        path = os.path.join(folder, f"{cell_name}.gds")
        for name in names:
            worst = max(worst, run_one(name, path, cell_name, prefix=f"{cell_name}: "))
    for stem, cell_name, names in block_checked():
        path = os.path.join(folder, f"{stem}.gds")
        for name in names:
            worst = max(worst, run_one(name, path, cell_name, prefix=f"{stem}/{cell_name}: "))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zebrabias.checks")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in CHECKS:
        sub = commands.add_parser(name)
        sub.add_argument("gds")
        sub.add_argument("--cell", default=None, help="default: the only top cell")
    every = commands.add_parser("all", help="every check on every signed-off cell it applies to")
    every.add_argument("--gds", default=os.path.join("build", "gds"), help="folder of the built GDS files")
    args = parser.parse_args(argv)
    if args.command == "all":
        return run_all(args.gds)
    return run_one(args.command, args.gds, args.cell)


if __name__ == "__main__":
    sys.exit(main())
