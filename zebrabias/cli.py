"""zebrabias command line."""

import argparse
import os
import sys

from .devices import parse_length
from .errors import ZebrabiasError
from .prims import Mirror, Ring
from .prims.base import check_name, report_path
from .prims.pattern import parse_units


class ArgumentError(ZebrabiasError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ArgumentError(message)


def _mirror(args):
    return Mirror(dev=args.dev, units=parse_units(args.units), w=parse_length(args.w), l=parse_length(args.l),
                  rows=args.rows, pattern=args.pattern, dummies=args.dummies, ring=args.ring, name=args.name)


def _ring(args):
    return Ring(kind=args.kind, width=parse_length(args.width), height=parse_length(args.height), name=args.name)


def build_parser():
    parser = Parser(prog="zebrabias", description="Bias circuits of a pipeline ADC on IHP SG13G2, 3.3 V devices.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    prim = commands.add_parser("prim", help="draw one primitive: GDS, netlist and report")
    kinds = prim.add_subparsers(dest="prim", required=True, parser_class=Parser)

    mirror = kinds.add_parser("mirror", help="common-centroid current-mirror array")
    mirror.add_argument("--dev", default="sg13_hv_nmos")
    mirror.add_argument("--units", default="1:2:4", help="unit counts, for example 1:2:4")
    mirror.add_argument("--w", default="2u", help="unit finger width (default 2u)")
    mirror.add_argument("--l", default="1u", help="unit length (default 1u)")
    mirror.add_argument("--rows", type=int, default=1)
    mirror.add_argument("--pattern", default="centroid")
    mirror.add_argument("--dummies", action=argparse.BooleanOptionalAction, default=True)
    mirror.add_argument("--ring", default=None, help="ptap for nmos, ntap for pmos (the default)")
    mirror.set_defaults(make=_mirror)

    ring = kinds.add_parser("ring", help="tap ring around an empty box")
    ring.add_argument("--kind", default="ptap")
    ring.add_argument("--width", default="4.8u", help="inside width, a multiple of 0.48 um")
    ring.add_argument("--height", default="4.2u", help="inside height, a multiple of 0.42 um")
    ring.set_defaults(make=_ring)

    for sub in (mirror, ring):
        sub.add_argument("--name", default=None, help="cell name (default from the parameters)")
        sub.add_argument("--backend", default=None, help="laygo2 or klayout (default: laygo2 when it imports)")
        sub.add_argument("-o", "--output", required=True, help="GDS path; the netlist and report go beside it")
    return parser


VALUE_OPTIONS = ("--units", "--w", "--l", "--width", "--height")


def _join_values(argv):
    """Keep a value that starts with a minus (--units -1:2) as a value, so our
    own check refuses it with its own message."""
    out = []
    index = 0
    while index < len(argv):
        if argv[index] in VALUE_OPTIONS and index + 1 < len(argv) and argv[index + 1].startswith("-"):
            out.append(f"{argv[index]}={argv[index + 1]}")
            index += 2
        else:
            out.append(argv[index])
            index += 1
    return out


def run(argv):
    args = build_parser().parse_args(_join_values(list(argv)))
    if not args.output.endswith(".gds"):
        raise ZebrabiasError(f"output '{args.output}' must end in .gds")
    prim = args.make(args)
    if args.name is None:
        prim.name = check_name(os.path.splitext(os.path.basename(args.output))[0])
    netlist_path = os.path.splitext(args.output)[0] + ".spice"
    report = prim.layout(args.output, backend=args.backend)
    prim.write_netlist(netlist_path)
    print(report, end="")
    print(f"wrote {args.output}, {netlist_path} and {report_path(args.output)}")


def main(argv=None):
    try:
        run(sys.argv[1:] if argv is None else argv)
    except ZebrabiasError as error:
        print(f"zebrabias: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
