"""Time drawing mirror_n124 on each backend (not a test; prints a table)."""

import sys
import tempfile
import time

from zebrabias.cells import signed_off

REPEATS = 5


def main():
    cell = signed_off()[0]
    print(f"{cell.name}, best of {REPEATS} draws to GDS")
    print("| backend | seconds |")
    print("|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        cell.layout(f"{folder}/warm.gds", backend="klayout")  # loads the PCell library once
        for backend in ("laygo2", "klayout"):
            best = None
            for repeat in range(REPEATS):
                start = time.perf_counter()
                cell.layout(f"{folder}/{backend}{repeat}.gds", backend=backend)
                spent = time.perf_counter() - start
                best = spent if best is None else min(best, spent)
            print(f"| {backend} | {best:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
