"""zebrabias command line."""

import argparse
import os
import sys

from . import status
from .backend import NAMES as BACKENDS
from .devices import parse_length
from .errors import ZebrabiasError
from .prims import CascodeStack, Mirror, Pair, ResistorString, Ring
from .prims.base import check_name, check_output, report_path
from .prims.pair import PATTERNS as PAIR_PATTERNS
from .prims.pattern import PATTERNS as MIRROR_PATTERNS
from .prims.pattern import parse_count, parse_units
from .prims.ring import KINDS as RING_KINDS
from .prims.rstring import CONNECTIONS
from .sizing import ngspice
from .tech import DEVICES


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


class HelpFormatter(argparse.RawDescriptionHelpFormatter):
    """Keeps the epilog's lines and adds every option's default to its help."""

    def _get_help_string(self, action):
        text = action.help or ""
        if isinstance(action, argparse.BooleanOptionalAction):
            # Python 3.11 adds its own "(default: True)"
            text = text.replace(" (default: %(default)s)", "")
        if "default" in text or not action.option_strings or action.default in (None, argparse.SUPPRESS):
            return text
        if isinstance(action, argparse.BooleanOptionalAction):
            shown = action.option_strings[0] if action.default else action.option_strings[1]
            return f"{text} (default: {shown})"
        return f"{text} (default: %(default)s)"


STATUS = f"""exit status:
  {status.DONE}  done, and every target of a block command met
  {status.BAD_INPUT}  bad input, or a run that failed; zebrabias: error: says which
  {status.UNMET}  a block command ran to the end with targets unmet: its report's UNMET lines,
     counted on the last line"""


def build_parser():
    from .sizing.biasgen import PD_MODES
    from .sizing.run import SECTIONS

    def subparser(group, name, help):
        return group.add_parser(name, help=help, description=help[0].upper() + help[1:] + ".",
                                formatter_class=HelpFormatter, epilog=STATUS)

    parser = Parser(prog="zebrabias", description="Bias circuits of a pipeline ADC on IHP SG13G2, 3.3 V devices.",
                    formatter_class=HelpFormatter, epilog=STATUS)
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    prim = subparser(commands, "prim", "draw one primitive: GDS, netlist and report")
    kinds = prim.add_subparsers(dest="prim", required=True, parser_class=Parser)

    mirror = subparser(kinds, "mirror", "common-centroid current-mirror array")
    mirror.add_argument("--units", default="1:2:4", help="unit count of each device, with colons")
    mirror.add_argument("--w", default="2u", help="unit finger width")
    mirror.add_argument("--l", default="1u", help="unit length")
    mirror.add_argument("--rows", type=int, default=1,
                        help="rows of units; the units must fill them evenly, and interdigitated needs every "
                             "unit count to divide by the rows")
    mirror.add_argument("--pattern", default="centroid", choices=MIRROR_PATTERNS,
                        help="placement of the units: common centroid, or interdigitated rows")

    pair = subparser(kinds, "pair", "matched pair, ABBA in one row or the 2x2 cross")
    pair.add_argument("--w", default="2u", help="unit finger width")
    pair.add_argument("--l", default="1u", help="unit length")
    pair.add_argument("--units", default="2", help="units of each device, even")
    pair.add_argument("--pattern", default="ABBA", choices=PAIR_PATTERNS,
                      help="ABBA along one row, or cross, a checkerboard of two rows")

    cascode = subparser(kinds, "cascode", "source device under its cascode")
    cascode.add_argument("--w", default="2u", help="source device finger width")
    cascode.add_argument("--l", default="2u", help="source device length")
    cascode.add_argument("--wc", default="2u", help="cascode finger width")
    cascode.add_argument("--lc", default="1u", help="cascode length")
    cascode.add_argument("--units", default="2", help="units of each device")

    rstring = subparser(kinds, "rstring", "rppd string with dummies")
    rstring.add_argument("--w", default="1u", help="unit width")
    rstring.add_argument("--l", default="5u", help="unit length")
    rstring.add_argument("--units", default="6", help="rppd units, dummies not counted")
    rstring.add_argument("--connect", default="series", choices=CONNECTIONS,
                         help="units in series (head straps in a zigzag) or in parallel")
    rstring.add_argument("--ring", default="ptap", choices=("ptap",),
                         help="tap ring; rppd sits on the substrate, so only ptap")

    ring = subparser(kinds, "ring", "tap ring around an empty box")
    ring.add_argument("--kind", default="ptap", choices=RING_KINDS, help="ptap (tied to VSS) or ntap (tied to VDD)")
    ring.add_argument("--width", default="4.8u", help="inside width, a multiple of 0.48 um")
    ring.add_argument("--height", default="4.2u", help="inside height, a multiple of 0.42 um")

    for sub in (mirror, pair, cascode):
        sub.add_argument("--dev", default="sg13_hv_nmos", choices=tuple(DEVICES), help="the kit's 3.3 V device")
        sub.add_argument("--ring", default=None, choices=RING_KINDS,
                         help="tap ring (default: ptap for nmos, ntap for pmos)")
        sub.add_argument("--opening", default=None,
                         help="ring opening WIDTH,HEIGHT on the placement grid, at least what the array needs "
                              "(default: just that)")
    for sub in (mirror, pair, cascode, rstring):
        sub.add_argument("--dummies", action=argparse.BooleanOptionalAction, default=True,
                         help="a dummy unit at each end of every row")
    for sub, make in ((mirror, _mirror), (pair, _pair), (cascode, _cascode), (rstring, _rstring), (ring, _ring)):
        sub.add_argument("--name", default=None, help="cell name (default: the stem of the output)")
        sub.add_argument("--backend", default=None, choices=BACKENDS,
                         help="placement backend (default: $ZEBRABIAS_BACKEND, else laygo2 when it imports, "
                              "else klayout)")
        sub.add_argument("-o", "--output", required=True, help="GDS path; the netlist and report go beside it")
        sub.set_defaults(make=make)

    block = subparser(commands, "block", "size a block and print its report")
    blocks = block.add_subparsers(dest="block", required=True, parser_class=Parser)
    fcota = subparser(blocks, "fcota", "size the folded-cascode OTA and run its sizing check deck")
    fcota.add_argument("--spec", default="mdac1", help="MDAC spec: a name in specs/ or a YAML file")
    fcota.add_argument("--bias-spec", default="biasgen",
                       help="bias generator spec, for the OTA's bias currents: a name in specs/ or a YAML file")
    fcota.add_argument("--corners", default="mos_tt,mos_ss,mos_ff",
                       help=f"kit sections to report, with commas, from {', '.join(SECTIONS)}")
    fcota.set_defaults(report=_fcota)

    biasgen = subparser(blocks, "biasgen", "size the bias generator and write its netlist")
    biasgen.add_argument("--spec", default="biasgen", help="bias generator spec: a name in specs/ or a YAML file")
    biasgen.add_argument("--mdac-spec", default="mdac1",
                         help="MDAC spec whose scaling S the legs must follow: a name in specs/ or a YAML file")
    biasgen.add_argument("--legs", default="mdac1,mdac2,mdac3",
                         help="legs to build, with commas, from mdac1, mdac2 and mdac3")
    biasgen.add_argument("--pd-mode", default="per_leg", choices=PD_MODES,
                         help="power-down: one pin for each leg, or the legs in turn")
    biasgen.add_argument("--trim-bits", type=int, default=3, help="trim bits, 1 to 6")
    biasgen.add_argument("--out", default="build/blocks", help="folder for the netlist and report")
    biasgen.add_argument("--gds", action="store_true", help="also draw the layout, OUT/NAME.gds and its layout report")
    biasgen.add_argument("--backend", default=None, choices=BACKENDS,
                         help="layout backend for --gds (default: laygo2 when it imports)")
    biasgen.set_defaults(report=_biasgen)
    for sub in (fcota, biasgen):
        sub.add_argument("--work", default="build/sizing", help="run folders of the sizing decks")
        sub.add_argument("--jobs", type=ngspice.parse_jobs, default=ngspice.cores(),
                         help="ngspice runs at once, 1 or more (default: %(default)s, the cores this process may use)")
    return parser


def _fcota(args):
    from .sizing import run as sizing
    return sizing.fcota_report(args.spec, args.bias_spec, args.corners, work=args.work, jobs=args.jobs)


def _biasgen(args):
    from .sizing import run as sizing
    return sizing.biasgen_block(args.spec, args.legs, args.pd_mode, args.trim_bits, out=args.out, work=args.work,
                                mdac_spec_path=args.mdac_spec, jobs=args.jobs, gds=args.gds, backend=args.backend)


VALUE_OPTIONS = ("--units", "--w", "--l", "--wc", "--lc", "--width", "--height", "--opening", "--corners", "--legs",
                 "--jobs")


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
    """Run one command; returns its exit status."""
    args = build_parser().parse_args(_join_values(list(argv)))
    if args.command == "block":
        report = args.report(args)
        print(report.text, end="")
        print(status.count_line(len(report.unmet)))
        return status.of(len(report.unmet))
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
    return status.DONE


def main(argv=None):
    try:
        return run(sys.argv[1:] if argv is None else argv)
    except ZebrabiasError as error:
        print(f"zebrabias: error: {error}", file=sys.stderr)
        return status.BAD_INPUT


if __name__ == "__main__":
    sys.exit(main())
