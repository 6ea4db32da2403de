"""Build every signed-off cell and block: GDS and report in build/gds, netlist in build/spice."""

import argparse
import os
import sys

from .backend.canvas import write_text_atomic
from .cells import blocks, signed_off
from .errors import ZebrabiasError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zebrabias.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("--backend", default=None)
    parser.add_argument("--views", action="store_true", help="also write the committed netlists in views/spice")
    parser.add_argument("cells", nargs="*", help="default: every signed-off cell")
    args = parser.parse_args(argv)
    cells = {cell.name: cell for cell in signed_off()}
    drawn_blocks = {block.name: block for block in blocks()}
    cells.update(drawn_blocks)
    unknown = [name for name in args.cells if name not in cells]
    if unknown:
        print(f"zebrabias.build: unknown cell {', '.join(unknown)}; known: {', '.join(cells)}", file=sys.stderr)
        return 2
    try:
        for name in args.cells or list(cells):
            cell = cells[name]
            if name in drawn_blocks:
                text = cell.netlist()
                report = cell.layout(os.path.join(args.out, "gds", f"{name}.gds"), backend=args.backend)
                write_text_atomic(os.path.join(args.out, "spice", f"{name}.spice"), text)
                if args.views:
                    write_text_atomic(os.path.join("views", "spice", f"{name}.spice"), text)
                print(report.splitlines()[1].replace("backend:", f"{name}:"))
                continue
            report = cell.layout(os.path.join(args.out, "gds", f"{name}.gds"), backend=args.backend)
            cell.write_netlist(os.path.join(args.out, "spice", f"{name}.spice"))
            if args.views:
                cell.write_netlist(os.path.join("views", "spice", f"{name}.spice"))
            print(report.splitlines()[1].replace("backend:", f"{name}:"))
    except ZebrabiasError as error:
        print(f"zebrabias.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
