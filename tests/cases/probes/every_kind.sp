* probe reader case: every kind of probe, on ports, bench elements and labelled nets only

Vsup vdd 0 {vdd}
Vcode code 0 0
Bt0 t0 0 V = v(code) * {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vcyc cyc 0 0
Xdut vdd 0 o1 o2 o3 pd1 pd2 pd3 cyc t0 t1 t2 biasgen

Vm1 o1 n1 0
Vm2 o2 n2 0
Vm3 o3 n3 0
XD1 n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD2 n2 n2 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD3 n3 n3 0 0 sg13_hv_nmos w=10u l=4u ng=1

.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5}
+ v(xdut.sug)={vdd}
.ic v(xdut.sug)={vdd}

.control
save i(vm1) v(vdd) v(xdut.vcn) xdut.mdac1_d n2
op
alter vsup dc = 3.0
dc vcode 0 7 1
meas dc vcp_low min v(xdut.vcp)
foreach leg 1 2 3
  let current = i(vm$leg)
  print current
end
let pin_v = v(xdut.vdd, xdut.vss)
wrdata wave.txt v(vdd) i(vm1)
echo v(xdut.anything) in an echo is only text
print vcp_low pin_v
.endc

.end
