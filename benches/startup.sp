* biasgen start-up: a 1 us VDD ramp from 0, every leg into the OTA's reference diode size
* The 1 % band of each leg is centred on its running current from a separate operating point
* at the same corner and code; a running current outside half to twice nominal stops the run.
* Only ports, bench sources and the labelled net sug are probed, so the deck runs to its end
* without the injectors and on the extracted netlist.

Vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vtv tv 0 {trim}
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

* Straight to gmin stepping: on the extracted netlist the first Newton iteration failed, and
* the fallbacks after it could land on the zero-current state or on an unconverged point.
.options noopiter
* a hint for the running operating point only
.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}

.control
* running currents at the full supply; units: mdac1 4, mdac2 2, mdac3 1, 10 uA each at code 7
op
let code = v(tv)
let nominal = 10e-6 * (code + 1) / 8
let run1 = i(vm1)
let run2 = i(vm2)
let run3 = i(vm3)
let running_mdac1_ua = run1 * 1e6
let running_to_nominal = run1 / (4 * nominal)
print running_mdac1_ua running_to_nominal
* A core without a working start-up can rest in its zero-current state at DC too. Then every leg
* carries under 1 % of nominal, and its band is centred on the nominal current, so the run goes
* on and reads about 100 % at the end. Any other current outside half to twice nominal stops it.
let dead = (run1 / (4 * nominal) lt 0.01) * (run2 / (2 * nominal) lt 0.01) * (run3 / nominal lt 0.01)
if dead > 0
  echo startup: the operating point rests in the zero-current state
  let run1 = 4 * nominal
  let run2 = 2 * nominal
  let run3 = nominal
else
  let low = (run1 / (4 * nominal) lt 0.5) + (run2 / (2 * nominal) lt 0.5) + (run3 / nominal lt 0.5)
  let high = (run1 / (4 * nominal) gt 2) + (run2 / (2 * nominal) gt 2) + (run3 / nominal gt 2)
  if low + high > 0
    echo startup: a running leg current is outside half to twice its nominal current
    let stop = running_current_out_of_range[0]
  end
end
set run1 = $&run1
set run2 = $&run2
set run3 = $&run3

* the ramp from 0 V
save i(vm1) i(vm2) i(vm3) v(vdd) v(xdut.sug)
tran 2n 10u 0 10n
* the waveform, for tools/plot_startup.py
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdd) i(vm1) i(vm2) i(vm3) v(xdut.sug)
let out1 = abs(i(vm1) / $run1 - 1) gt 0.01
let out2 = abs(i(vm2) / $run2 - 1) gt 0.01
let out3 = abs(i(vm3) / $run3 - 1) gt 0.01
let outside = (out1 + out2 + out3) gt 0
let last = vecmax(time * outside)
let settle_us = last * 1e6
* how far each leg ends from its running current; a core that never started ends near 100 %
let final = length(time) - 1
let worst = abs(i(vm1)[final] / $run1 - 1)
let end2 = abs(i(vm2)[final] / $run2 - 1)
let worst = worst + (end2 - worst) * (end2 gt worst)
let end3 = abs(i(vm3)[final] / $run3 - 1)
let worst = worst + (end3 - worst) * (end3 gt worst)
let end_error_pct = worst * 100
* the start-up gate sug is at VDD once the injectors have let go
let startup_vsg_end_v = v(vdd)[final] - v(xdut.sug)[final]
print settle_us end_error_pct startup_vsg_end_v
.endc

.end
