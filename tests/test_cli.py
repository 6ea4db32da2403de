import argparse
import os
import re
import stat

import klayout.db
import pytest

from zebrabias import tech
from zebrabias.backend import NAMES as BACKENDS
from zebrabias.cli import build_parser, main
from zebrabias.prims.pair import PATTERNS as PAIR_PATTERNS
from zebrabias.prims.pattern import PATTERNS as MIRROR_PATTERNS
from zebrabias.prims.ring import KINDS as RING_KINDS
from zebrabias.prims.rstring import CONNECTIONS
from zebrabias.sizing.biasgen import PD_MODES
from zebrabias.sizing.run import SECTIONS
from zebrabias.devices import parse_length
from zebrabias.errors import ZebrabiasError
from zebrabias.prims import CascodeStack, Mirror, Pair, ResistorString, Ring
from zebrabias.prims.base import least_extent
from zebrabias.prims.pattern import make_pattern, parse_count, parse_units

MIRROR = ["prim", "mirror"]
RING = ["prim", "ring"]
PAIR = ["prim", "pair"]
CASCODE = ["prim", "cascode"]
RSTRING = ["prim", "rstring"]


def listing(folder):
    found = []
    for root, folders, files in os.walk(folder):
        found += [os.path.join(root, name) for name in folders + files]
    return found


def test_readme_mirror(tmp_path, capsys):
    gds = tmp_path / "build" / "m124.gds"
    code = main(["prim", "mirror", "--dev", "sg13_hv_nmos", "--units", "1:2:4", "--pattern", "centroid",
                 "--dummies", "--ring", "ptap", "-o", str(gds)])
    assert code == 0

    folder = tmp_path / "build"
    assert sorted(os.listdir(folder)) == ["m124.gds", "m124.report.txt", "m124.spice"]
    report = (folder / "m124.report.txt").read_text()
    assert "backend: laygo2 (" in report or "backend: klayout (" in report
    assert "laygo2 imports" in report or "cannot be imported" in report
    assert ".subckt m124 d0 d1 d2 g VSS" in (folder / "m124.spice").read_text()
    assert "wrote" in capsys.readouterr().out


@pytest.mark.parametrize("argv, header", [
    (PAIR + ["--dev", "sg13_hv_pmos", "--pattern", "cross"], ".subckt p da db ga gb s VDD"),
    (CASCODE + ["--units", "1"], ".subckt p d gc gs VSS"),
    (RSTRING + ["--units", "3", "--connect", "parallel"], ".subckt p a b VSS"),
])
def test_other_primitives(tmp_path, argv, header):
    assert main(argv + ["-o", str(tmp_path / "p.gds")]) == 0
    assert sorted(os.listdir(tmp_path)) == ["p.gds", "p.report.txt", "p.spice"]
    assert header in (tmp_path / "p.spice").read_text().splitlines()


def test_ring(tmp_path):
    gds = tmp_path / "ring.gds"
    assert main(["prim", "ring", "--kind", "ntap", "-o", str(gds)]) == 0
    assert sorted(os.listdir(tmp_path)) == ["ring.gds", "ring.report.txt", "ring.spice"]
    assert ".subckt ring VDD" in (tmp_path / "ring.spice").read_text()
    assert "ring: ntap" in (tmp_path / "ring.report.txt").read_text()


@pytest.mark.parametrize("argv, words", [
    (MIRROR + ["--dev", "nokit_nmos"], ["nokit_nmos", "sg13_hv_nmos", "sg13_hv_pmos"]),
    (MIRROR + ["--units", "0:2"], ["0:2", "positive whole number"]),
    (MIRROR + ["--units", "a:b"], ["a:b", "positive whole number"]),
    (MIRROR + ["--units", "-1:2"], ["-1:2", "positive whole number"]),
    (MIRROR + ["--pattern", "spiral"], ["spiral", "centroid", "interdigitated"]),
    (MIRROR + ["--w", "0.25u"], ["250 nm", "300 nm"]),
    (MIRROR + ["--w", "2.005u"], ["2005 nm", "10 nm"]),
    (MIRROR + ["--units", "1:1:2:4"], ["d0 and d1", "odd"]),
    (MIRROR + ["--ring", "ntap"], ["ptap", "ntap"]),
    (MIRROR + ["--l", "0.3u"], ["300 nm", "450 nm"]),
    (MIRROR + ["--rows", "2"], ["7 units", "2 rows"]),
    (MIRROR + ["--backend", "nokit"], ["nokit", "laygo2", "klayout"]),
    (RING + ["--kind", "nokit_tap"], ["nokit_tap", "ptap", "ntap"]),
    (RING + ["--width", "1u"], ["1000 nm", "480 nm"]),
    pytest.param(MIRROR + ["--units", "²:2"], ["²:2", "positive whole number"],),
    (PAIR + ["--units", "3"], ["3", "even"]),
    (PAIR + ["--units", "x"], ["'x'", "positive whole number"]),
    (PAIR + ["--units", "-2"], ["'-2'", "positive whole number"]),
    (PAIR + ["--pattern", "BAAB"], ["BAAB", "ABBA", "cross"]),
    (PAIR + ["--dev", "nokit_pmos"], ["nokit_pmos", "sg13_hv_pmos"]),
    (PAIR + ["--l", "0.44u"], ["440 nm", "450 nm"]),
    (CASCODE + ["--units", "0"], ["'0'", "positive whole number"]),
    (CASCODE + ["--wc", "0.29u"], ["290 nm", "300 nm"]),
    (CASCODE + ["--dev", "sg13_hv_pmos", "--ring", "ptap"], ["ntap", "ptap"]),
    (RSTRING + ["--w", "0.49u"], ["490 nm", "Rppd.a"]),
    (RSTRING + ["--connect", "star"], ["star", "series", "parallel"]),
    (RSTRING + ["--ring", "ntap"], ["ptap", "ntap"]),
    (MIRROR + ["--opening", "24.2u,6.72u"], ["24200 nm", "480 nm"]),
    (MIRROR + ["--opening", "24.48u,6.5u"], ["6500 nm", "420 nm"]),
    (MIRROR + ["--opening", "24u,6.72u"], ["24000 x 6720 nm", "24480 x 6720 nm"]),
    (MIRROR + ["--opening", "24.48u,6.3u"], ["24480 x 6300 nm", "24480 x 6720 nm"]),
    (MIRROR + ["--opening", "24.48u"], ["24.48u", "WIDTH,HEIGHT"]),
    (MIRROR + ["--opening", "24.48u,6.72u,1u"], ["WIDTH,HEIGHT"]),
    (MIRROR + ["--opening", "-24.48u,6.72u"], ["positive whole number"]),
    (PAIR + ["--opening", "x,y"], ["'x'", "length"]),
])
def test_bad_input_writes_nothing(tmp_path, capsys, argv, words):
    code = main(argv + ["-o", str(tmp_path / "build" / "cell.gds")])
    error = capsys.readouterr().err
    assert code == 2
    assert error.startswith("zebrabias: error: ")
    for word in words:
        assert word in error
    assert listing(tmp_path) == []


def test_opening(tmp_path):
    gds = tmp_path / "m.gds"
    assert main(MIRROR + ["--opening", "24.96u,7.14u", "-o", str(gds)]) == 0
    assert "ring: ptap around 24.96 x 7.14 um" in (tmp_path / "m.report.txt").read_text()


def test_output_must_be_gds(tmp_path, capsys):
    assert main(MIRROR + ["-o", str(tmp_path / "m124.txt")]) == 2
    assert "must end in .gds" in capsys.readouterr().err
    assert listing(tmp_path) == []


def test_interrupted_write(tmp_path, monkeypatch):
    written = []

    def write(layout, path, *args):
        written.append(os.path.basename(path))
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58")
        raise KeyboardInterrupt

    monkeypatch.setattr(klayout.db.Layout, "write", write)
    folder = tmp_path / "build"
    with pytest.raises(KeyboardInterrupt):
        main(MIRROR + ["-o", str(folder / "m124.gds")])
    assert len(written) == 1 and written[0].startswith(".tmp-")
    assert listing(folder) == []


def test_output_stem_is_a_cell_name(tmp_path, capsys):
    code = main(MIRROR + ["-o", str(tmp_path / "m 1.gds")])
    assert code == 2
    assert listing(tmp_path) == []


def test_text_views_follow_umask(tmp_path):
    assert main(MIRROR + ["-o", str(tmp_path / "m124.gds")]) == 0
    umask = os.umask(0)
    os.umask(umask)
    for name in ("m124.spice", "m124.report.txt"):
        mode = stat.S_IMODE(os.stat(tmp_path / name).st_mode)
        assert mode == 0o666 & ~umask


# Lengths that are not numbers, or too long to draw

LENGTH_OPTIONS = [
    (MIRROR, "--w"), (MIRROR, "--l"), (PAIR, "--w"), (PAIR, "--l"), (CASCODE, "--w"), (CASCODE, "--l"),
    (CASCODE, "--wc"), (CASCODE, "--lc"), (RSTRING, "--w"), (RSTRING, "--l"), (RING, "--width"),
    (RING, "--height"), (MIRROR, "--opening"),
]


@pytest.mark.parametrize("value, words", [
    ("nanu", "'nanu' is not a length"),
    ("infu", "'infu' is not a length"),
    ("-infu", "'-infu' is not a length"),
    ("NaN", "'NaN' is not a length"),
    ("1e400u", "'1e400u' is not a length"),
    ("1000.001u", "'1000.001u' is over the limit of 1000 um for any length"),
    ("-1000001n", "'-1000001n' is over the limit of 1000 um for any length"),
])
@pytest.mark.parametrize("command, option", LENGTH_OPTIONS)
def test_bad_length_refused_and_nothing_written(tmp_path, capsys, command, option, value, words):
    given = f"{value},6.72u" if option == "--opening" else value
    code = main(command + [option, given, "-o", str(tmp_path / "build" / "cell.gds")])
    assert code == 2
    assert words in capsys.readouterr().err
    assert listing(tmp_path) == []


def test_length_limit_itself_is_a_length():
    assert parse_length("1000u") == 1_000_000
    assert parse_length("-1000u") == -1_000_000
    for text in ("nan", "inf", "1000.001u"):
        with pytest.raises(ZebrabiasError):
            parse_length(text)


# Output paths that cannot be written, found before any drawing

def read_only(folder, monkeypatch):
    """Make folder read-only. root writes into any folder, so there os.access plays the refusal."""
    folder.mkdir(parents=True, exist_ok=True)
    folder.chmod(0o555)
    if os.geteuid() == 0:
        real = os.access
        monkeypatch.setattr(os, "access", lambda path, mode, **kw: False if os.path.abspath(path) ==
                            str(folder) and mode & os.W_OK else real(path, mode, **kw))


@pytest.mark.parametrize("setup, target, words", [
    (lambda tmp: (tmp / "cell.gds").mkdir(), "cell.gds", "is a folder or a special file, not a file"),
    (lambda tmp: (tmp / "cell.spice").mkdir(), "cell.gds", "'{tmp}/cell.spice' is a folder"),
    (lambda tmp: (tmp / "cell.report.txt").mkdir(), "cell.gds", "'{tmp}/cell.report.txt' is a folder"),
    (lambda tmp: (tmp / "file").write_text(""), "file/cell.gds", "'{tmp}/file' is a file, not a folder"),
    (lambda tmp: (tmp / "file").write_text(""), "file/deeper/cell.gds", "'{tmp}/file' is a file, not a folder"),
    (None, "ro/cell.gds", "the folder '{tmp}/ro' is not writable"),
    (None, "ro/missing/cell.gds", "the folder '{tmp}/ro' is not writable"),
])
def test_bad_output_refused_before_drawing(tmp_path, capsys, monkeypatch, setup, target, words):
    if setup is None:
        read_only(tmp_path / "ro", monkeypatch)
    else:
        setup(tmp_path)
    monkeypatch.setattr(Mirror, "draw", lambda *args: pytest.fail("drawing ran"))
    before = listing(tmp_path)
    assert main(MIRROR + ["-o", str(tmp_path / target)]) == 2
    assert words.format(tmp=tmp_path) in capsys.readouterr().err
    assert listing(tmp_path) == before


def test_layout_api_refuses_a_folder(tmp_path, monkeypatch):
    (tmp_path / "m.gds").mkdir()
    (tmp_path / "n.spice").mkdir()
    (tmp_path / "r.report.txt").mkdir()
    monkeypatch.setattr(Mirror, "draw", lambda *args: pytest.fail("drawing ran"))
    mirror = Mirror(units=[1, 2, 4])
    before = listing(tmp_path)
    with pytest.raises(ZebrabiasError, match="m.gds' is a folder"):
        mirror.layout(tmp_path / "m.gds")
    with pytest.raises(ZebrabiasError, match="r.report.txt' is a folder"):
        mirror.layout(tmp_path / "r.gds")
    with pytest.raises(ZebrabiasError, match="n.spice' is a folder"):
        mirror.write_netlist(tmp_path / "n.spice")
    assert listing(tmp_path) == before


# Unit counts over the limit of one primitive

@pytest.mark.parametrize("argv, words", [
    (MIRROR + ["--units", "1000:25"], "units '1000:25': 1025 units in all"),
    (MIRROR + ["--units", "1:" + "9" * 5000], "over the limit of 1024 units in one primitive"),
    (PAIR + ["--units", "514"], "units '514': 1028 units in all"),
    (CASCODE + ["--units", "513"], "units '513': 1026 units in all"),
    (CASCODE + ["--units", "9" * 5000], "over the limit of 1024 units in one primitive"),
    (RSTRING + ["--units", "1025"], "units '1025': 1025 units in all"),
    (RSTRING + ["--units", "10000"], "units '10000': over the limit of 1024 units in one primitive"),
])
def test_too_many_units_refused(tmp_path, capsys, argv, words):
    assert main(argv + ["-o", str(tmp_path / "build" / "cell.gds")]) == 2
    error = capsys.readouterr().err
    assert words in error and "1024" in error
    assert listing(tmp_path) == []


def test_unit_limit_ends():
    assert parse_units("512:512") == [512, 512]
    assert parse_count("512", 2) == 512
    assert parse_count("0001024") == 1024
    assert len(make_pattern([512, 512], rows=2)) == 2
    with pytest.raises(ZebrabiasError, match="1026 units in all"):
        make_pattern([512, 514], rows=2)
    with pytest.raises(ZebrabiasError, match="1025 units in all"):
        Mirror(units=[1000, 25])


@pytest.mark.parametrize("make", [
    pytest.param(lambda: Pair(units=514), id="pair"),
    pytest.param(lambda: CascodeStack(units=513), id="cascode"),
    pytest.param(lambda: ResistorString(units=1025), id="rstring"),
])
def test_too_many_units_refused_by_the_api(make):
    with pytest.raises(ZebrabiasError, match="over the limit of 1024 units"):
        make()


# Cells whose units or opening span more than the length limit, refused before drawing

@pytest.mark.parametrize("argv, words", [
    (MIRROR + ["--units", "8:8", "--rows", "8", "--w", "1000u"], "at least 4 x 8000 um"),
    (MIRROR + ["--units", "2:2", "--rows", "2", "--w", "500.01u"], "at least 4 x 1000.02 um"),
    (PAIR + ["--pattern", "cross", "--w", "600u"], "at least 4 x 1200 um"),
    (CASCODE + ["--w", "600u", "--wc", "400.01u"], "at least 8 x 1000.01 um"),
    (RSTRING + ["--units", "600", "--w", "2u"], "at least 1200 x 5 um"),
])
def test_huge_cell_refused_before_drawing(tmp_path, capsys, argv, words):
    assert main(argv + ["-o", str(tmp_path / "build" / "cell.gds")]) == 2
    assert f"{words}, over the limit of 1000 um on a side" in capsys.readouterr().err
    assert listing(tmp_path) == []


@pytest.mark.parametrize("make, words", [
    (lambda: Ring(width=480 * 2084, height=4200), "at least 1000.32 x 4.2 um"),
    (lambda: Mirror(units=[2, 2], rows=2, w=500_010), "at least 4 x 1000.02 um"),
    (lambda: Mirror(units=[1, 2, 4], opening=(24960, 420 * 2381)), "at least 24.96 x 1000.02 um"),
    (lambda: ResistorString(units=600, w=2000), "at least 1200 x 5 um"),
])
def test_huge_cell_refused_by_the_api(tmp_path, make, words):
    with pytest.raises(ZebrabiasError, match=f"{words}, over the limit"):
        make().layout(tmp_path / "cell.gds")
    assert listing(tmp_path) == []


def test_cell_at_the_extent_limit_is_drawn(tmp_path):
    assert least_extent(Ring(width=480 * 2083, height=4200)) == (999840, 4200)
    assert least_extent(Mirror(units=[2, 2], rows=2, w=500_000)) == (4000, 1_000_000)


# Help texts

# options whose values form a closed set, and where the library keeps that set
CLOSED = {
    "--dev": tuple(tech.DEVICES),
    "--pattern": None,
    "--ring": None,
    "--kind": RING_KINDS,
    "--connect": CONNECTIONS,
    "--backend": BACKENDS,
    "--pd-mode": PD_MODES,
}
# options that take a comma list from a closed set
LISTS = {"--corners": tuple(SECTIONS), "--legs": ("mdac1", "mdac2", "mdac3")}


def commands(parser, path=()):
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for name, sub in action.choices.items():
                yield from commands(sub, path + (name,))
    if not any(isinstance(action, argparse._SubParsersAction) for action in parser._actions):
        yield path, parser


def options(parser):
    return [action for action in parser._actions if action.option_strings and action.dest != "help"]


def flat_help(parser):
    return " ".join(parser.format_help().split())


ALL = list(commands(build_parser()))


def test_every_command_is_walked():
    assert sorted(" ".join(path) for path, _ in ALL) == [
        "block biasgen", "block fcota", "prim cascode", "prim mirror", "prim pair", "prim ring", "prim rstring"]


@pytest.mark.parametrize("path, parser", ALL, ids=[" ".join(path) for path, _ in ALL])
def test_every_option_has_help_and_shows_its_default(path, parser):
    text = flat_help(parser)
    for action in options(parser):
        assert action.help, (path, action.option_strings)
        if action.required:
            continue
        if action.default is None:
            assert "(default: " in parser._get_formatter()._expand_help(action), (path, action.option_strings)
        elif isinstance(action, argparse.BooleanOptionalAction):
            assert f"(default: --{action.dest})" in text
        else:
            assert re.search(rf"\(default: {re.escape(str(action.default))}[,)]", text), (path, action.option_strings)


@pytest.mark.parametrize("path, parser", ALL, ids=[" ".join(path) for path, _ in ALL])
def test_closed_options_list_their_choices(path, parser):
    text = flat_help(parser)
    for action in options(parser):
        name = action.option_strings[-1]
        if name in CLOSED:
            assert action.choices, (path, name)
            if CLOSED[name] is not None:
                assert tuple(action.choices) == CLOSED[name], (path, name)
            assert f"{name} {{{','.join(action.choices)}}}" in text
        elif name in LISTS:
            for choice in LISTS[name]:
                assert choice in action.help, (path, name, choice)
        else:
            assert action.choices is None, (path, name)


def test_choices_of_the_primitives():
    parser = build_parser()
    choices = {" ".join(path): {action.option_strings[-1]: action.choices for action in options(sub)}
               for path, sub in commands(parser)}
    assert choices["prim mirror"]["--pattern"] == MIRROR_PATTERNS
    assert choices["prim pair"]["--pattern"] == PAIR_PATTERNS
    assert choices["prim mirror"]["--ring"] == RING_KINDS
    assert choices["prim rstring"]["--ring"] == ("ptap",)


def test_status_in_the_epilog(capsys):
    with pytest.raises(SystemExit):
        main(["block", "biasgen", "--help"])
    text = capsys.readouterr().out
    assert "exit status:\n  0  done" in text and "\n  2  bad input" in text and "\n  3  a block command" in text
