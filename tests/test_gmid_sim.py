"""The gm/Id table against second simulations: one device of another W at a swept
bias, with gm and gds from terminal currents and capacitances from an AC run."""

import os
import re
import subprocess

import pytest

from zebrabias.sizing import gmid, sweep

STEP = 0.005


def simulate(folder, device, process, temp, l_um, vgs, vds, vsb, w_um=20, fingers=1):
    """Terminal-current figures of one device, per um of W (magnitudes)."""
    sign = 1 if device == "sg13_hv_nmos" else -1
    model = "nsg13_hv_nmos" if sign > 0 else "nsg13_hv_pmos"
    deck = f"""* second simulation of one table point
.lib cornerMOShv.lib mos_{process}
.option temp={temp}
Vg g 0 dc {sign * vgs}
Vd d 0 dc {sign * vds}
Vb b 0 dc {-sign * vsb}
XM1 d g 0 b {device} w={w_um}u l={l_um}u ng={fingers}
.control
set numdgt=12
op
let id0 = abs(i(vd))
print id0
print @n.xm1.{model}[vth]
alter vg dc = {sign * (vgs + STEP)}
op
let gplus = abs(i(vd))
print gplus
alter vg dc = {sign * (vgs - STEP)}
op
let gminus = abs(i(vd))
print gminus
alter vg dc = {sign * vgs}
alter vd dc = {sign * (vds + STEP)}
op
let dplus = abs(i(vd))
print dplus
alter vd dc = {sign * (vds - STEP)}
op
let dminus = abs(i(vd))
print dminus
alter vd dc = {sign * vds}
alter vb dc = {-sign * (vsb - STEP)}
op
let bplus = abs(i(vd))
print bplus
alter vb dc = {-sign * (vsb + STEP)}
op
let bminus = abs(i(vd))
print bminus
alter vb dc = {-sign * vsb}
alter vg ac = 1
ac lin 1 1meg 1meg
let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)
print cgg
alter vg ac = 0
alter vd ac = 1
ac lin 1 1meg 1meg
let cgd = abs(imag(i(vg))) / (2 * pi * 1e6)
print cgd
let cdd = abs(imag(i(vd))) / (2 * pi * 1e6)
print cdd
.endc
.end
"""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(sweep.spiceinit(process))
    with open(os.path.join(folder, "point.cir"), "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", "point.cir"], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    assert run.returncode == 0, text[-2000:]
    assert "error" not in text.lower(), text[-2000:]
    found = {}
    for name in ("id0", "gplus", "gminus", "dplus", "dminus", "bplus", "bminus", "cgg", "cgd", "cdd"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)", text, re.MULTILINE)
        assert match, f"{name} missing in\n{text[-2000:]}"
        found[name] = float(match.group(1))
    match = re.search(r"^@n\.xm1\.\w+\[vth\] = ([-+0-9.eE]+)", text, re.MULTILINE)
    assert match, text[-2000:]
    current = found["id0"]
    return {
        "id_ua_um": current / w_um * 1e6,
        "gm_id": (found["gplus"] - found["gminus"]) / (2 * STEP) / current,
        "gds_id": (found["dplus"] - found["dminus"]) / (2 * STEP) / current,
        "gmb_id": (found["bplus"] - found["bminus"]) / (2 * STEP) / current,
        "cgg_ff_um": found["cgg"] / w_um * 1e15,
        "cgd_ff_um": found["cgd"] / w_um * 1e15,
        "cdd_ff_um": found["cdd"] / w_um * 1e15,
        "vth_v": abs(float(match.group(1))),
    }


POINTS = [
    # the input pair's L at Vds 1 V: gm/Id and Cgg
    ("sg13_hv_nmos", "tt", 27, 0.6, 0.8, 1.0, 0.0, {"gm_id": 0.02, "cgg_ff_um": 0.02}),
    # a cascode near the end of the swing: gds/Id, gmb/Id and Vth
    ("sg13_hv_nmos", "tt", 27, 1, 1.0, 0.3, 0.7, {"gds_id": 0.02, "vth_v": 0.02, "gmb_id": 0.02}),
    # a pmos at the hot slow corner: gm/Id, Cgg, and the drain figures of the AC run
    ("sg13_hv_pmos", "ss", 125, 2, 1.0, 1.0, 0.0,
     {"gm_id": 0.02, "cgg_ff_um": 0.02, "cgd_ff_um": 0.05, "cdd_ff_um": 0.05}),
]


@pytest.mark.parametrize("device, process, temp, l_um, vgs, vds, vsb, tolerances", POINTS,
                         ids=["nmos_input", "nmos_cascode", "pmos_hot"])
def test_table_against_second_simulation(tmp_path, device, process, temp, l_um, vgs, vds, vsb, tolerances):
    table = gmid.point(device, process, temp, l_um, vds, vsb, vgs_v=vgs)
    second = simulate(str(tmp_path), device, process, temp, l_um, vgs, vds, vsb)
    for name, tolerance in tolerances.items():
        assert table[name] == pytest.approx(second[name], rel=tolerance), (name, table[name], second[name])


def test_current_scales_with_fingers_of_the_table_width(tmp_path):
    # The table is per um of one 10 um finger. Two such fingers carry twice the
    # current; one 20 um finger carries 3 % less per um at this point.
    table = gmid.point("sg13_hv_nmos", "tt", 27, 0.6, 1.0, 0.0, vgs_v=0.8)
    second = simulate(str(tmp_path), "sg13_hv_nmos", "tt", 27, 0.6, 0.8, 1.0, 0.0, w_um=20, fingers=2)
    assert table["id_ua_um"] == pytest.approx(second["id_ua_um"], rel=0.005)
    assert table["gm_id"] == pytest.approx(second["gm_id"], rel=0.005)


def test_vdsat_against_square_law():
    # The square law gives Vdsat = 2 Id / gm. PSP's own Vdsat divides the overdrive
    # by the slope factor as well (about 1.25 here), so it reads about 20 % lower; the
    # test only catches a factor of 2 or a lost sign.
    table = gmid.point("sg13_hv_nmos", "tt", 27, 1, 1.0, 0.0, vgs_v=1.0)
    assert table["vdsat_v"] == pytest.approx(2 / table["gm_id"], rel=0.25)
    assert table["vdsat_v"] < 2 / table["gm_id"]


def test_committed_table_against_make_gmid(tmp_path):
    rows = sweep.table_rows("sg13_hv_nmos", "tt", sweep.run_deck("sg13_hv_nmos", "tt", str(tmp_path / "run")))
    fresh = {",".join(row) for row in rows if row[2] == "27" and row[3] == "0.6"}
    with open(gmid.TABLE) as handle:
        committed = {line.strip() for line in handle if line.startswith("sg13_hv_nmos,tt,27,0.6,")}
    assert len(fresh) == len(sweep.VGS)
    assert fresh == committed
