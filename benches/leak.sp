* biasgen power-down: each leg with its pd asserted, then every leg but mdac3 with cyclic asserted
* Prints the current out of every powered-down leg, in nA and as a percentage of its current when
* on; a powered leg that moves more than 1 % from its normal current stops the run.

Vsup vdd 0 {vdd}
Vt0 t0 0 {vdd * (trim - 2 * floor(trim / 2))}
Vt1 t1 0 {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vt2 t2 0 {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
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

* Straight to gmin stepping. On the extracted netlist at ss_cold and code 0 the first Newton
* iteration of every operating point failed, and the gmin stepping that followed it landed on
* points that put 30 to 40 nA into a powered-down leg's diode at 19 mV, which no diode carries.
.options noopiter
* a hint for the first operating point only
.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}

.control
* every leg on
op
let on1 = i(vm1)
let on2 = i(vm2)
let on3 = i(vm3)
let high = v(vdd)
set high = $&high
set on1 = $&on1
set on2 = $&on2
set on3 = $&on3
let moved = 0

* mdac1 down
alter vpd1 dc = $high
op
let ileg_off_na = i(vm1) * 1e9
let off_pct = i(vm1) / $on1 * 100
print ileg_off_na off_pct
let moved = (abs(i(vm2) / $on2 - 1) gt 0.01) + (abs(i(vm3) / $on3 - 1) gt 0.01)
set moved1 = $&moved
alter vpd1 dc = 0

* mdac2 down
alter vpd2 dc = $high
op
let ileg_off_na = i(vm2) * 1e9
let off_pct = i(vm2) / $on2 * 100
print ileg_off_na off_pct
let moved = (abs(i(vm1) / $on1 - 1) gt 0.01) + (abs(i(vm3) / $on3 - 1) gt 0.01)
set moved2 = $&moved
alter vpd2 dc = 0

* mdac3 down
alter vpd3 dc = $high
op
let ileg_off_na = i(vm3) * 1e9
let off_pct = i(vm3) / $on3 * 100
print ileg_off_na off_pct
let moved = (abs(i(vm1) / $on1 - 1) gt 0.01) + (abs(i(vm2) / $on2 - 1) gt 0.01)
set moved3 = $&moved
alter vpd3 dc = 0

* cyclic: mdac1 and mdac2 down, mdac3 on
alter vcyc dc = $high
op
let ileg_off_na = i(vm1) * 1e9
let off_pct = i(vm1) / $on1 * 100
print ileg_off_na off_pct
let ileg_off_na = i(vm2) * 1e9
let off_pct = i(vm2) / $on2 * 100
print ileg_off_na off_pct
let mdac3_move_pct = (i(vm3) / $on3 - 1) * 100
print mdac3_move_pct
let moved = (abs(i(vm3) / $on3 - 1) gt 0.01) + $moved1 + $moved2 + $moved3
if moved > 0
  echo leak: a powered leg moved more than 1 % from its normal current
  let stop = powered_leg_moved[0]
end
.endc

.end
