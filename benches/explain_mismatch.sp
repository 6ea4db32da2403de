* biasgen mismatch, device view: the core current beside the mdac1 leg current
* Reads the schematic's devices by name, which the extracted netlist renumbers, so it runs on the
* schematic only, through benches/explain.toml with --schematic. The circuit is mismatch.sp's.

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
let iref_ua = @n.xdut.xc2.nsg13_hv_nmos[ids] * 1e6
print imdac1_ua iref_ua
.endc

.end
