* biasgen trim: mdac1 leg current at every code, against (code + 1) / (trim + 1) of code trim's
* The code is swept as a voltage, and each bit is a logic level of it. The corners set trim to 7.

Vsup vdd 0 {vdd}
Vcode code 0 0
Vtop top 0 {trim}
Bt0 t0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bt1 t1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bt2 t2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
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

* A code step moves every steering switch of its groups at once, which takes Newton more than the
* default 50 iterations a point.
.options itl2=500

.control
* Each sweep starts from an operating point of its own, and on the extracted netlist at ss_cold
* ngspice reached those only through its transient fallback, which read code 0 3.4 % low
* (trim_error 3.26 % instead of 0.15 %). So the code is swept up and then down, and every code
* is taken where it follows another code: code 0 from the way down, the others from the way up.
dc vcode 7 0 -1
let down = i(vm1)
let code0 = down[7]
let code1 = down[6]
set down_code0 = $&code0
set down_code1 = $&code1
dc vcode 0 7 1
let imdac1 = i(vm1)
if abs(imdac1[1] / $down_code1 - 1) gt 1e-3
  echo trim: the sweeps up and down disagree at code 1
  let stop = sweeps_disagree[0]
end
let top_code = v(top)[0]
let i_top = imdac1[top_code]
let ideal = (v(code) + 1) / (v(top) + 1)
let error = abs(imdac1 / i_top / ideal - 1) * 100 * (v(code) gt 0.5)
let zero_error = abs($down_code0 / i_top * (v(top)[0] + 1) - 1) * 100
let trim_error_pct = vecmax(error)
if zero_error gt trim_error_pct
  let trim_error_pct = zero_error
end
let i_code0_ua = $down_code0 * 1e6
let i_top_ua = i_top * 1e6
print trim_error_pct i_code0_ua i_top_ua

.endc

.end
