* biasgen supply rejection: AC on VDD from 1 Hz to 10 MHz, every leg into the OTA's reference diode size
* leg_psrr_db is the relative supply ripple over the relative leg-current ripple, the lowest over
* the range for each leg, printed with the frequency where it is lowest.

Vsup vdd 0 dc {vdd} ac 1
* the trim bits are logic levels on VDD, so they carry its ripple
Bt0 t0 0 V = v(vdd) * ({trim} - 2 * floor({trim} / 2))
Bt1 t1 0 V = v(vdd) * (floor({trim} / 2) - 2 * floor({trim} / 4))
Bt2 t2 0 V = v(vdd) * (floor({trim} / 4) - 2 * floor({trim} / 8))
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vcyc cyc 0 0
Xdut vdd 0 o1 o2 o3 pd1 pd2 pd3 cyc t0 t1 t2 biasgen

Vm1 o1 n1 0
Vm2 o2 n2 0
Vm3 o3 n3 0
XD1A n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD1B n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD1C n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD1D n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD2A n2 n2 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD2B n2 n2 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD2C n2 n2 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD2D n2 n2 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD3A n3 n3 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD3B n3 n3 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD3C n3 n3 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD3D n3 n3 0 0 sg13_hv_nmos w=10u l=4u ng=1

* a hint for the operating point only
.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}

.control
op
let supply = v(vdd)
let dc1 = i(vm1)
let dc2 = i(vm2)
let dc3 = i(vm3)
set supply = $&supply
set dc1 = $&dc1
set dc2 = $&dc2
set dc3 = $&dc3
* 50 points a decade, because the dip near 2.5 MHz is narrower than a tenth of a decade
ac dec 50 1 10meg
let frequency_hz = real(frequency)
let psrr1 = db($dc1 / ($supply * abs(i(vm1))))
let psrr2 = db($dc2 / ($supply * abs(i(vm2))))
let psrr3 = db($dc3 / ($supply * abs(i(vm3))))
let leg_psrr_db = vecmin(psrr1)
let worst_hz = vecmax(frequency_hz * (psrr1 le leg_psrr_db + 1e-9))
print leg_psrr_db worst_hz
let leg_psrr_db = vecmin(psrr2)
let worst_hz = vecmax(frequency_hz * (psrr2 le leg_psrr_db + 1e-9))
print leg_psrr_db worst_hz
let leg_psrr_db = vecmin(psrr3)
let worst_hz = vecmax(frequency_hz * (psrr3 le leg_psrr_db + 1e-9))
print leg_psrr_db worst_hz
let low_hz_db = psrr1[0]
print low_hz_db
.endc

.end
