* fcota sizing check: the sized OTA core with ideal bias currents and an ideal common-mode servo (never signed off)
* The run folder supplies corner.inc (process, temperature, vdd and the bias current scale)
* and sizes.inc (L and fingers of each device, tt currents, bias voltages).

.include corner.inc
.include sizes.inc

VDD vdd 0 {vdd}

* input pair on its tail, the tail mirrored from a one-finger replica
XM1 f1 inp tail 0 sg13_hv_nmos w=10u l={l1*1e-6} ng=1 m={n1}
XM2 f2 inn tail 0 sg13_hv_nmos w=10u l={l1*1e-6} ng=1 m={n1}
XMT tail vbt 0 0 sg13_hv_nmos w=10u l={lt*1e-6} ng=1 m={nt}
XMTR vbt vbt 0 0 sg13_hv_nmos w=10u l={lt*1e-6} ng=1 m=1
IT vdd vbt {scale*it/nt}

* folding sources, mirrored from a one-finger replica
XM3 f1 vb3 vdd vdd sg13_hv_pmos w=10u l={l3*1e-6} ng=1 m={n3}
XM4 f2 vb3 vdd vdd sg13_hv_pmos w=10u l={l3*1e-6} ng=1 m={n3}
XM3R vb3 vb3 vdd vdd sg13_hv_pmos w=10u l={l3*1e-6} ng=1 m=1
I3R vb3 0 {scale*i3/n3}

* PMOS cascodes, gate one replica Vsg below vdd - fold_v; the replica is a share of a finger
XM5 o1 vb5 f1 vdd sg13_hv_pmos w=10u l={l5*1e-6} ng=1 m={n5}
XM6 o2 vb5 f2 vdd sg13_hv_pmos w=10u l={l5*1e-6} ng=1 m={n5}
V5S vdd n5s {fold_v}
XM5R vb5 vb5 n5s vdd sg13_hv_pmos w={replica*10e-6} l={l5*1e-6} ng=1 m=1
I5R vb5 0 {scale*replica*ic/n5}

* NMOS cascodes, gate one replica Vgs above sink_v
XM7 o1 vb7 s1 0 sg13_hv_nmos w=10u l={l7*1e-6} ng=1 m={n7}
XM8 o2 vb7 s2 0 sg13_hv_nmos w=10u l={l7*1e-6} ng=1 m={n7}
V7S n7s 0 {sink_v}
XM7R vb7 vb7 n7s 0 sg13_hv_nmos w={replica*10e-6} l={l7*1e-6} ng=1 m=1
I7R vdd vb7 {scale*replica*ic/n7}

* sinks on the common-mode servo, and a stand-in for the CMFB reference branch
XM9 s1 cmfb 0 0 sg13_hv_nmos w=10u l={l9*1e-6} ng=1 m={n9}
XM10 s2 cmfb 0 0 sg13_hv_nmos w=10u l={l9*1e-6} ng=1 m={n9}
Bcm cmfb 0 V = max(0, min({vdd}, {cmfb0} + 100 * ((v(o1) + v(o2)) / 2 - {vcm})))
I9R vdd 0 {scale*replica*ic/n9}

* inputs at vin_cm; the DC loop holds the differential output at v(tgt) and is open at 10 Hz
Vtgt tgt 0 0
Bfb nfb 0 V = v(o1) - v(o2) - v(tgt)
Lfb nfb nvid 1G
Cfb nvid 0 1
Binp xp 0 V = {vin} + v(nvid) / 2
Binn xn 0 V = {vin} - v(nvid) / 2
Vacp inp xp dc 0 ac 0.5
Vacn inn xn dc 0 ac -0.5

.nodeset v(cmfb)={cmfb0} v(o1)={vcm} v(o2)={vcm}

.control
set numdgt=12

* differential output -0.5 V: outp at the low end of the swing
alter vtgt dc = -0.5
op
let vod_low = v(o1) - v(o2)
let cm_low = (v(o1) + v(o2)) / 2
print vod_low cm_low
ac lin 1 10 10
let gain_low = db(abs(v(o1) - v(o2)))
print gain_low

alter vtgt dc = 0
op
let vod_mid = v(o1) - v(o2)
let cm_mid = (v(o1) + v(o2)) / 2
let supply_ma = -i(vdd) * 1000
let tail_v = v(tail)
print vod_mid cm_mid supply_ma tail_v
ac lin 1 10 10
let gain_mid = db(abs(v(o1) - v(o2)))
print gain_mid

alter vtgt dc = 0.5
op
let vod_high = v(o1) - v(o2)
let cm_high = (v(o1) + v(o2)) / 2
print vod_high cm_high
ac lin 1 10 10
let gain_high = db(abs(v(o1) - v(o2)))
print gain_high
.endc

.end
