* Bias generator core with an ideal 1:1 mirror and ideal cascodes, a sizing check that is never signed off
* The run folder supplies core.inc (corner libraries, temperature, sizes, cascode voltage and the
* rppd string between s2 and 0) and a .spiceinit that sets sweep_start, sweep_stop, sweep_step,
* fine_span, fine_step, vth_step and beta_step.

.param beta1=1 beta2=1 mirror=1 rscale=1
.include core.inc

* current forced into the M1 diode; each gate sees M1's node through its own offset source
Iin 0 forced 1u
Vforced forced d1 0
Voff1 d1 g1 0
Voff2 d1 g2 0
XM1 d1 g1 0 0 sg13_hv_nmos w={half_w} l={half_l} ng=1 m={m1_count*beta1}
XM2 d2 g2 s2 0 sg13_hv_nmos w={half_w} l={half_l} ng=1 m={m2_count*beta2}
Vcascode d2 0 {v_cascode}

* the top mirror returns M2's current, times its gain, into Vmirror
Fmirror 0 fm Vcascode {-mirror}
Vmirror fm 0 0

* trim array at the lowest and highest code, drains on the cascode voltage
XTLOW tlow d1 0 0 sg13_hv_nmos w={half_w} l={half_l} ng=1 m={trim_low}
XTHIGH thigh d1 0 0 sg13_hv_nmos w={half_w} l={half_l} ng=1 m={trim_high}
Vtrimlow tlow 0 {v_cascode}
Vtrimhigh thigh 0 {v_cascode}

.control
set numdgt=12

* coarse sweep: the running point is where the mirror current falls below the forced one
dc iin $sweep_start $sweep_stop $sweep_step
let excess = i(vmirror) - i(vforced)
let excess_start = excess[0]
print excess_start
meas dc coarse find i(vforced) when excess=0 fall=1
print coarse
let fine_start = coarse - $fine_span
let fine_stop = coarse + $fine_span
set fine_low = $&fine_start
set fine_high = $&fine_stop

* nominal
dc iin $fine_low $fine_high $fine_step
let excess = i(vmirror) - i(vforced)
meas dc iref find i(vforced) when excess=0 fall=1
print iref
set iref_value = $&iref

* operating point at the crossing
alter iin dc = $&iref
op
let gate = v(d1)
let source2 = v(s2)
let resistance = v(s2) / (-i(vcascode))
let trim_current_low = -i(vtrimlow)
let trim_current_high = -i(vtrimhigh)
let m1_gm_id = @n.xm1.nsg13_hv_nmos[gm] / @n.xm1.nsg13_hv_nmos[ids]
let m2_gm_id = @n.xm2.nsg13_hv_nmos[gm] / @n.xm2.nsg13_hv_nmos[ids]
let m2_margin = v(d2) - v(s2) - @n.xm2.nsg13_hv_nmos[vdss]
let trim_margin = v(thigh) - @n.xthigh.nsg13_hv_nmos[vdss]
print gate source2 resistance trim_current_low trim_current_high m1_gm_id m2_gm_id m2_margin trim_margin
let m2_gds_id = @n.xm2.nsg13_hv_nmos[gds] / @n.xm2.nsg13_hv_nmos[ids]
let trim_gds_id = @n.xthigh.nsg13_hv_nmos[gds] / @n.xthigh.nsg13_hv_nmos[ids]
print m2_gds_id trim_gds_id

* M1 threshold up by vth_step
alter voff1 dc = $vth_step
dc iin $fine_low $fine_high $fine_step
let excess = i(vmirror) - i(vforced)
meas dc iref_vth1 find i(vforced) when excess=0 fall=1
print iref_vth1
alter voff1 dc = 0

* M2 threshold up by vth_step
alter voff2 dc = $vth_step
dc iin $fine_low $fine_high $fine_step
let excess = i(vmirror) - i(vforced)
meas dc iref_vth2 find i(vforced) when excess=0 fall=1
print iref_vth2
alter voff2 dc = 0

* M1 beta times beta_step
alterparam beta1 = $beta_step
reset
dc iin $fine_low $fine_high $fine_step
let excess = i(vmirror) - i(vforced)
meas dc iref_beta1 find i(vforced) when excess=0 fall=1
print iref_beta1
alterparam beta1 = 1

* M2 beta times beta_step
alterparam beta2 = $beta_step
reset
dc iin $fine_low $fine_high $fine_step
let excess = i(vmirror) - i(vforced)
meas dc iref_beta2 find i(vforced) when excess=0 fall=1
print iref_beta2
alterparam beta2 = 1

* mirror gain times beta_step
alterparam mirror = $beta_step
reset
dc iin $fine_low $fine_high $fine_step
let excess = i(vmirror) - i(vforced)
meas dc iref_mirror find i(vforced) when excess=0 fall=1
print iref_mirror
alterparam mirror = 1

* rppd units longer by beta_step; the string's resistance at the crossing shows how much of it moved
alterparam rscale = $beta_step
reset
dc iin $fine_low $fine_high $fine_step
let excess = i(vmirror) - i(vforced)
meas dc iref_resistor find i(vforced) when excess=0 fall=1
print iref_resistor
alter iin dc = $iref_value
op
let resistance_scaled = v(s2) / (-i(vcascode))
print resistance_scaled
.endc

.end
