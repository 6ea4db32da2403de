* biasgen mismatch: each leg into an NMOS diode of the OTA's reference size, ratios against nominal
* Prints the leg ratio errors and the absolute leg currents. explain_mismatch.sp prints the core current.

Vsup vdd 0 {vdd}
Vt0 t0 0 {vdd * (trim - 2 * floor(trim / 2))}
Vt1 t1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vt2 t2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vcyc cyc 0 0
Xdut vdd 0 o1 o2 o3 pd1 pd2 pd3 cyc t0 t1 t2 biasgen

* the OTA's reference diode: 4 fingers of 10/4 um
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

* a hint for the first operating point only; the bias generator has no zero-current solution
.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}

.control
op
let imdac1_ua = i(vm1) * 1e6
let imdac2_ua = i(vm2) * 1e6
let imdac3_ua = i(vm3) * 1e6
* units: mdac1 4, mdac2 2, mdac3 1
let ratio_2_1_pct = (i(vm2) / i(vm1) / (2 / 4) - 1) * 100
let ratio_3_1_pct = (i(vm3) / i(vm1) / (1 / 4) - 1) * 100
let ratio_3_2_pct = (i(vm3) / i(vm2) / (1 / 2) - 1) * 100
print imdac1_ua imdac2_ua imdac3_ua ratio_2_1_pct ratio_3_1_pct ratio_3_2_pct
.endc

.end
