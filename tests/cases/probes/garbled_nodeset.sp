* probe reader case: a nodeset entry without v()

Vsup vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vcyc cyc 0 0
Vm1 o1 0 0
Xdut vdd 0 o1 o2 o3 pd1 pd2 pd3 cyc t0 t1 t2 biasgen

.nodeset v(xdut.ng)=0.8 xdut.sug=3

.control
op
print v(o1)
.endc

.end
