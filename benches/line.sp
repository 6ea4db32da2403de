* biasgen line regulation: mdac1 leg current for VDD from 3.0 to 3.6 V, into the OTA's reference diode size
* Prints the peak-to-peak move against 3.3 V and the mdac1 unit's source-drain voltage at 3.0 V.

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
XD1A n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD1B n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD1C n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD1D n1 n1 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD2 o2 o2 0 0 sg13_hv_nmos w=10u l=4u ng=1
XD3 o3 o3 0 0 sg13_hv_nmos w=10u l=4u ng=1

* a hint for the first operating point only; the bias generator has no zero-current solution
.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}

.control
* two sweeps out of 3.3 V, so each starts next to the operating point; the first one's
* figures pass to the second as variables, because each sweep makes a plot of its own
dc vsup 3.3 3.6 0.05
let imdac1 = i(vm1)
let i_nominal = imdac1[0]
let i_high = vecmax(imdac1)
let i_low = vecmin(imdac1)
set nominal = $&i_nominal
set high = $&i_high
set low = $&i_low
dc vsup 3.3 3.0 -0.05
let imdac1 = i(vm1)
let i_nominal = $nominal
* Each sweep starts from an operating point of its own at 3.3 V. When ngspice reached one of
* them only through its transient fallback, the two disagreed and the move read 3.8 % instead
* of 0.07 % (extracted netlist, ss_cold, code 0), so a disagreement stops the run.
if abs(imdac1[0] / i_nominal - 1) gt 1e-3
  echo line: the two operating points at 3.3 V disagree
  let stop = nominal_points_disagree[0]
end
let i_high = vecmax(imdac1)
let i_low = vecmin(imdac1)
if i_high < $high
  let i_high = $high
end
if i_low > $low
  let i_low = $low
end
let iref_move_pct = (i_high - i_low) / i_nominal * 100
print iref_move_pct

* the mdac1 unit's room at the lowest supply (explain_line.sp reads the margins there)
alter vsup dc = 3.0
op
let leg_unit_vsd_v = v(vdd) - v(xdut.mdac1_d)
print leg_unit_vsd_v
.endc

.end
