* biasgen mode changes: pd and cyclic edges while the other legs run, then trim code steps
* Gear integration, VDD steady, 1 ns pin edges but for the three slow code steps at the end,
* every leg into the OTA's reference diode size. Short form for sign-off: 0.5 us windows, and the code
* steps only in a run at code 7; benches/modes_long.sp has 1 us windows and skewed steps.
* Only ports, bench sources and the labelled net vcn are probed.

* Gear of the first order (backward Euler). With the default second order, ngspice stopped with
* "timestep too small" at the third trim group's core drain (tg3d) at tt, as the three trim pins'
* Schmitt triggers began to switch together on a slow step, and rshunt, gmin, trtol, reltol,
* abstol, itl4 or a 1 ns step limit each still left some corner or code stopped. The step limit of
* 0.5 ns keeps the stand-ins' dips at their hand figures, which the first order misses by 6 % with
* 2 ns steps, and reads their settling about 0.25 % late.
.options method=gear maxord=1
* the code of the pd and cyclic edges, as pin levels
.param code = {trim}
.param b0 = {vdd * (code - 2 * floor(code / 2))}
.param b1 = {vdd * (floor(code / 2) - 2 * floor(code / 4))}
.param b2 = {vdd * (floor(code / 4) - 2 * floor(code / 8))}
* The trim rows are judged at code 7, so a run at another code stops after the pd edges. Its code
* steps would repeat those of the run at code 7 and cost two thirds of the bench's time.
.csparam steps = {code > 6.5}

Vsup vdd 0 {vdd}

* power-down edges, 0.5 us apart: pd_mdac1 (p1), pd_mdac2 (p2), pd_mdac3 (p3) and cyclic (p4), each up and down
Vp1 p1 0 pwl(0 0 0.5u 0 0.501u {vdd} 1u {vdd} 1.001u 0)
Vp2 p2 0 pwl(0 0 1.5u 0 1.501u {vdd} 2u {vdd} 2.001u 0)
Vp3 p3 0 pwl(0 0 2.5u 0 2.501u {vdd} 3u {vdd} 3.001u 0)
Vp4 p4 0 pwl(0 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0)

* code steps from 4.5 us: to 0, then 0 to 7 at 5.5 us and 7 to 0 at 6 us; to 3 at 6.5 us, then 3 to 4
* at 7.5 us and 4 to 3 at 8 us; back to 0 at 8.5 us, then 0 to 7, 7 to 0 and 0 to 3 with every pin on
* one 1 us ramp, from 9.5, 11.5 and 13.5 us. Every step whose current rises starts 1 us after the code
* last moved, so the current it starts from has settled.
Vt0 t0 0 pwl(0 {b0} 4.5u {b0} 4.501u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd}
+ 7.5u {vdd} 7.501u 0 8u 0 8.001u {vdd} 8.5u {vdd} 8.501u 0 9.5u 0 10.5u {vdd} 11.5u {vdd} 12.5u 0
+ 13.5u 0 14.5u {vdd})
Vt1 t1 0 pwl(0 {b1} 4.5u {b1} 4.501u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 6.5u 0 6.501u {vdd}
+ 7.5u {vdd} 7.501u 0 8u 0 8.001u {vdd} 8.5u {vdd} 8.501u 0 9.5u 0 10.5u {vdd} 11.5u {vdd} 12.5u 0
+ 13.5u 0 14.5u {vdd})
Vt2 t2 0 pwl(0 {b2} 4.5u {b2} 4.501u 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0
+ 7.5u 0 7.501u {vdd} 8u {vdd} 8.001u 0 9.5u 0 10.5u {vdd} 11.5u {vdd} 12.5u 0)

Xdut vdd 0 o1 o2 o3 p1 p2 p3 p4 t0 t1 t2 biasgen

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

* a hint for the running operating point only
.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}

.control
save i(vm1) i(vm2) i(vm3) v(vdd) v(p1) v(p2) v(p3) v(p4) v(t0) v(t1) v(t2) v(xdut.vcn)
let tstop = 4.5u + 11u * steps
tran 0.5n $&tstop 0 0.5n
if vecmax(time) lt tstop - 0.01u
  echo modes: the transient ended before its last step
  let stop = wave_ends_early[0]
end
linearize
let step = time[1] - time[0]
let span = 0.5u
let half = v(vdd)[0] / 2
let missing = 0

* pd and cyclic edges; a leg is off while its pd is high, mdac1 and mdac2 also while cyclic is
let switch_ns = 0
let edge = 0
foreach pin 1 1 2 2 3 3 4 4
  let edge = edge + 1
  let te = edge * span
  let k = floor(te / step + 0.5)
  let rising = edge - 2 * floor(edge / 2)
  let moved = v(p$pin)[k + 10] - v(p$pin)[k - 4]
  let found = rising * (moved gt half) + (1 - rising) * ((0 - moved) gt half)
  let missing = missing + 1 - found
  let win = (time gt te) * (time lt (te + span - 4 * step))
  let edge_ns = 0
  let move_pct = 0
  let released_ns = 0
  foreach leg 1 2 3
    let off = ($leg eq $pin) + ($pin eq 4) * ($leg le 2)
    if off lt 0.5
      let ref = i(vm$leg)[k - 4]
      let away = abs(i(vm$leg) / ref - 1)
      let most = vecmax(away * win) * 100
      let move_pct = move_pct + (most - move_pct) * (most gt move_pct)
      let last = vecmax(time * win * (away gt 0.01))
      let back = (last gt 0) * (last + step - te) * 1e9
      let edge_ns = edge_ns + (back - edge_ns) * (back gt edge_ns)
    end
    if off * (1 - rising) gt 0.5
      let ref = i(vm$leg)[k - floor(span / step + 0.5) - 4]
      let away = abs(i(vm$leg) / ref - 1)
      let last = vecmax(time * win * (away gt 0.01))
      let back = (last gt 0) * (last + step - te) * 1e9
      let released_ns = released_ns + (back - released_ns) * (back gt released_ns)
    end
  end
  print edge edge_ns move_pct released_ns
  let switch_ns = switch_ns + (edge_ns - switch_ns) * (edge_ns gt switch_ns)
end
if steps gt 0.5
* code steps: old and new code
compose starts values 5.5u 6u 7.5u 8u
compose olds values 0 7 3 4
compose news values 7 0 4 3
let trim_dip_pct = 0
let n = 0
repeat 4
  let ts = starts[n]
  let k = floor(ts / step + 0.5)
  let code_before = (v(t0)[k - 4] gt half) + 2 * (v(t1)[k - 4] gt half) + 4 * (v(t2)[k - 4] gt half)
  let code_after = (v(t0)[k + 20] gt half) + 2 * (v(t1)[k + 20] gt half) + 4 * (v(t2)[k + 20] gt half)
  let missing = missing + (code_before ne olds[n]) + (code_after ne news[n])
  let kend = k + floor(span / step + 0.5) - 4
  let win = (time gt ts) * (time lt (ts + span - 4 * step))
  let step_dip_pct = 0
  foreach leg 1 2 3
    let old = i(vm$leg)[k - 4]
    let new = i(vm$leg)[kend]
    let low = old + (new - old) * (new lt old)
    let least = vecmin(i(vm$leg) * win + (1 - win))
    let dip = (low - least) / low * 100
    let dip = dip * (dip gt 0)
    let step_dip_pct = step_dip_pct + (dip - step_dip_pct) * (dip gt step_dip_pct)
  end
  let vcn_low_v = vecmin(v(xdut.vcn) * win + 10 * (1 - win))
  let step_from = olds[n]
  let step_to = news[n]
  print step_from step_to step_dip_pct vcn_low_v
  let trim_dip_pct = trim_dip_pct + (step_dip_pct - trim_dip_pct) * (step_dip_pct gt trim_dip_pct)
  let n = n + 1
end
* slow code steps: the dip is read as for the fast ones, over the ramp and 1 us after it
compose starts values 9.5u 11.5u 13.5u
compose olds values 0 7 0
compose news values 7 0 3
let ramp = 1u
let slow_span = 2u
let trim_slow_dip_pct = 0
let n = 0
repeat 3
  let ts = starts[n]
  let k = floor(ts / step + 0.5)
  let kramp = k + floor(ramp / step + 0.5) + 20
  let code_before = (v(t0)[k - 4] gt half) + 2 * (v(t1)[k - 4] gt half) + 4 * (v(t2)[k - 4] gt half)
  let code_after = (v(t0)[kramp] gt half) + 2 * (v(t1)[kramp] gt half) + 4 * (v(t2)[kramp] gt half)
  let missing = missing + (code_before ne olds[n]) + (code_after ne news[n])
  let kend = k + floor(slow_span / step + 0.5) - 4
  let win = (time gt ts) * (time lt (ts + slow_span - 4 * step))
  let slow_dip_pct = 0
  foreach leg 1 2 3
    let old = i(vm$leg)[k - 4]
    let new = i(vm$leg)[kend]
    let low = old + (new - old) * (new lt old)
    let least = vecmin(i(vm$leg) * win + (1 - win))
    let dip = (low - least) / low * 100
    let dip = dip * (dip gt 0)
    let slow_dip_pct = slow_dip_pct + (dip - slow_dip_pct) * (dip gt slow_dip_pct)
  end
  let slow_from = olds[n]
  let slow_to = news[n]
  print slow_from slow_to slow_dip_pct
  let trim_slow_dip_pct = trim_slow_dip_pct + (slow_dip_pct - trim_slow_dip_pct) * (slow_dip_pct gt trim_slow_dip_pct)
  let n = n + 1
end
print trim_dip_pct trim_slow_dip_pct
end
if missing > 0
  echo modes: a pd, cyclic or trim edge is missing from the wave
  let stop = missing_edge[0]
end
print switch_ns
.endc

.end
