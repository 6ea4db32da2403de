"""zebrabias command line."""

import argparse
import os
import sys

from .devices import parse_length
from .errors import ZebrabiasError
from .prims import CascodeStack, Mirror, Pair, ResistorString, Ring
from .prims.base import check_name, check_output, report_path
from .prims.pattern import parse_count, parse_units


class ArgumentError(ZebrabiasError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ArgumentError(message)


def _mirror(args):
    return Mirror(dev=args.dev, units=parse_units(args.units), w=parse_length(args.w), l=parse_length(args.l),
                  rows=args.rows, pattern=args.pattern, dummies=args.dummies, ring=args.ring,
                  opening=parse_opening(args.opening), name=args.name)


def parse_opening(text):
    """'8.16u,12.18u' to (8160, 12180) nm; None stays None."""
    if text is None:
        return None
    parts = str(text).split(",")
    if len(parts) != 2:
        raise ZebrabiasError(f"opening '{text}' must be WIDTH,HEIGHT, for example 8.16u,12.18u")
    return tuple(parse_length(part) for part in parts)


def _pair(args):
    return Pair(dev=args.dev, w=parse_length(args.w), l=parse_length(args.l), units=parse_count(args.units, 2),
                pattern=args.pattern, dummies=args.dummies, ring=args.ring, opening=parse_opening(args.opening),
                name=args.name)


def _cascode(args):
    return CascodeStack(dev=args.dev, w=parse_length(args.w), l=parse_length(args.l), wc=parse_length(args.wc),
                        lc=parse_length(args.lc), units=parse_count(args.units, 2), dummies=args.dummies,
                        ring=args.ring, opening=parse_opening(args.opening), name=args.name)


def _rstring(args):
    return ResistorString(w=parse_length(args.w), l=parse_length(args.l), units=parse_count(args.units),
                          connect=args.connect, dummies=args.dummies, ring=args.ring, name=args.name)


def _ring(args):
    return Ring(kind=args.kind, width=parse_length(args.width), height=parse_length(args.height), name=args.name)


def build_parser():
    parser = Parser(prog="zebrabias", description="Bias circuits of a pipeline ADC on IHP SG13G2, 3.3 V devices.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    prim = commands.add_parser("prim", help="draw one primitive: GDS, netlist and report")
    kinds = prim.add_subparsers(dest="prim", required=True, parser_class=Parser)

    mirror = kinds.add_parser("mirror", help="common-centroid current-mirror array")
    mirror.add_argument("--units", default="1:2:4", help="unit counts, for example 1:2:4")
    mirror.add_argument("--w", default="2u", help="unit finger width (default 2u)")
    mirror.add_argument("--l", default="1u", help="unit length (default 1u)")
    mirror.add_argument("--rows", type=int, default=1)
    mirror.add_argument("--pattern", default="centroid")
    mirror.set_defaults(make=_mirror)

    pair = kinds.add_parser("pair", help="matched pair, ABBA in one row or the 2x2 cross")
    pair.add_argument("--w", default="2u", help="unit finger width (default 2u)")
    pair.add_argument("--l", default="1u", help="unit length (default 1u)")
    pair.add_argument("--units", default="2", help="units of each device, even (default 2)")
    pair.add_argument("--pattern", default="ABBA", help="ABBA or cross")
    pair.set_defaults(make=_pair)

    cascode = kinds.add_parser("cascode", help="source device under its cascode")
    cascode.add_argument("--w", default="2u", help="source device finger width (default 2u)")
    cascode.add_argument("--l", default="2u", help="source device length (default 2u)")
    cascode.add_argument("--wc", default="2u", help="cascode finger width (default 2u)")
    cascode.add_argument("--lc", default="1u", help="cascode length (default 1u)")
    cascode.add_argument("--units", default="2", help="units of each device (default 2)")
    cascode.set_defaults(make=_cascode)

    rstring = kinds.add_parser("rstring", help="rppd string with dummies")
    rstring.add_argument("--w", default="1u", help="unit width (default 1u)")
    rstring.add_argument("--l", default="5u", help="unit length (default 5u)")
    rstring.add_argument("--units", default="6")
    rstring.add_argument("--connect", default="series", help="series or parallel")
    rstring.add_argument("--ring", default="ptap")
    rstring.set_defaults(make=_rstring)

    ring = kinds.add_parser("ring", help="tap ring around an empty box")
    ring.add_argument("--kind", default="ptap")
    ring.add_argument("--width", default="4.8u", help="inside width, a multiple of 0.48 um")
    ring.add_argument("--height", default="4.2u", help="inside height, a multiple of 0.42 um")
    ring.set_defaults(make=_ring)

    for sub in (mirror, pair, cascode):
        sub.add_argument("--dev", default="sg13_hv_nmos")
        sub.add_argument("--ring", default=None, help="ptap for nmos, ntap for pmos (the default)")
        sub.add_argument("--opening", default=None,
                         help="ring opening WIDTH,HEIGHT on the placement grid, at least what the array needs "
                              "(default: just that)")
    for sub in (mirror, pair, cascode, rstring):
        sub.add_argument("--dummies", action=argparse.BooleanOptionalAction, default=True)
    for sub in (mirror, pair, cascode, rstring, ring):
        sub.add_argument("--name", default=None, help="cell name (default from the parameters)")
        sub.add_argument("--backend", default=None, help="laygo2 or klayout (default: laygo2 when it imports)")
        sub.add_argument("-o", "--output", required=True, help="GDS path; the netlist and report go beside it")

    block = commands.add_parser("block", help="size a block and print its report")
    blocks = block.add_subparsers(dest="block", required=True, parser_class=Parser)
    fcota = blocks.add_parser("fcota", help="size the folded-cascode OTA and run its sizing check deck")
    fcota.add_argument("--spec", default="specs/mdac1.yaml", help="MDAC spec file (default specs/mdac1.yaml)")
    fcota.add_argument("--bias-spec", default="specs/biasgen.yaml",
                       help="bias generator spec file, for the OTA's bias currents (default specs/biasgen.yaml)")
    fcota.add_argument("--corners", default="mos_tt,mos_ss,mos_ff",
                       help="kit sections to report, for example mos_tt,mos_ss,mos_ff")
    fcota.set_defaults(report=_fcota)
    biasgen = blocks.add_parser("biasgen", help="size the bias generator")
    biasgen.add_argument("--spec", default="specs/biasgen.yaml", help="spec file (default specs/biasgen.yaml)")
    biasgen.add_argument("--mdac-spec", default="specs/mdac1.yaml",
                         help="MDAC spec file whose scaling S the legs must follow (default specs/mdac1.yaml)")
    biasgen.add_argument("--legs", default="mdac1,mdac2,mdac3", help="legs, for example mdac1,mdac2,mdac3")
    biasgen.add_argument("--pd-mode", default="per_leg", help="per_leg or cyclic")
    biasgen.add_argument("--trim-bits", type=int, default=3, help="trim bits (default 3)")
    biasgen.add_argument("--out", default="build/blocks", help="folder for the netlist and report")
    biasgen.set_defaults(report=_biasgen)
    for sub in (fcota, biasgen):
        sub.add_argument("--work", default="build/sizing", help="run folders of the sizing decks")
    return parser


def _fcota(args):
    from .sizing import run as sizing
    return sizing.fcota_report(args.spec, args.bias_spec, args.corners, work=args.work)


def _biasgen(args):
    from .sizing import run as sizing
    return sizing.biasgen_block(args.spec, args.legs, args.pd_mode, args.trim_bits, out=args.out, work=args.work,
                                mdac_spec_path=args.mdac_spec)


VALUE_OPTIONS = ("--units", "--w", "--l", "--wc", "--lc", "--width", "--height", "--opening", "--corners", "--legs")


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
    if args.command == "block":
        print(args.report(args), end="")
        return
    if not args.output.endswith(".gds"):
        raise ZebrabiasError(f"output '{args.output}' must end in .gds")
    netlist_path = os.path.splitext(args.output)[0] + ".spice"
    for path in (args.output, netlist_path, report_path(args.output)):
        check_output(path)
    prim = args.make(args)
    if args.name is None:
        prim.name = check_name(os.path.splitext(os.path.basename(args.output))[0])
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
