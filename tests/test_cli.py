import os
import stat

import klayout.db
import pytest

from zebrabias.cli import main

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
