* PMOS devices that sit under cascodes in the bias generator, for their gds/Id, a sizing check that is never signed off
* The run folder supplies probes.inc (corner libraries, temperature, and each probe's W, L, current and Vsd).
* Each probe copies a diode at its current and holds its drain at the Vsd it runs at under its cascode.

.include probes.inc

Vprobe vp 0 3.3
XPAIRD pd pd vp vp sg13_hv_pmos w={pair_w} l={pair_l} ng=1 m=1
Ipaird pd 0 {pair_current}
XPAIR pp pd vp vp sg13_hv_pmos w={pair_w} l={pair_l} ng=1 m=1
Vpair pp 0 {3.3 - pair_vsd}
XLEGLOWD ld ld vp vp sg13_hv_pmos w={leg_w} l={leg_l} ng=1 m=1
Ilegld ld 0 {leg_current_low}
XLEGLOW lp ld vp vp sg13_hv_pmos w={leg_w} l={leg_l} ng=1 m=1
Vleglow lp 0 {3.3 - leg_vsd_low}
XLEGHIGHD hd hd vp vp sg13_hv_pmos w={leg_w} l={leg_l} ng=1 m=1
Ileghd hd 0 {leg_current_high}
XLEGHIGH hp hd vp vp sg13_hv_pmos w={leg_w} l={leg_l} ng=1 m=1
Vleghigh hp 0 {3.3 - leg_vsd_high}

.control
set numdgt=12
op
let pair_gds_id = abs(@n.xpair.nsg13_hv_pmos[gds] / @n.xpair.nsg13_hv_pmos[ids])
let leg_gds_id_low = abs(@n.xleglow.nsg13_hv_pmos[gds] / @n.xleglow.nsg13_hv_pmos[ids])
let leg_gds_id_high = abs(@n.xleghigh.nsg13_hv_pmos[gds] / @n.xleghigh.nsg13_hv_pmos[ids])
print pair_gds_id leg_gds_id_low leg_gds_id_high
.endc

.end
