* biasgen mode changes, long form: pd and cyclic edges while the other legs run, then trim code steps
* Gear integration, VDD steady, 1 ns pin edges but for the three slow code steps at the end,
* every leg into the OTA's reference diode size. 1 us windows, with the skewed steps; make characterise.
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

Vsup vdd 0 {vdd}

* power-down edges, 1 us apart: pd_mdac1 (p1), pd_mdac2 (p2), pd_mdac3 (p3) and cyclic (p4), each up and down
Vp1 p1 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
Vp2 p2 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)
Vp3 p3 0 pwl(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0)
Vp4 p4 0 pwl(0 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0)

* code steps from 9 us: trim, 0, 7, 0, 3, 4, 3, then 4, 3, 4, 3 with the bits 2 ns apart,
* the MSB first (through 7 and 0), then last (through 0 and 7); back to 0 at 19 us, then
* 0 to 7, 7 to 0 and 0 to 3 with every pin on one 1 us ramp, from 20, 23 and 26 us
Vt0 t0 0 pwl(0 {b0} 9u {b0} 9.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 12u 0 12.001u {vdd}
+ 13u {vdd} 13.001u 0 14u 0 14.001u {vdd} 15.002u {vdd} 15.003u 0 16.002u 0 16.003u {vdd}
+ 17u {vdd} 17.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 20u 0 21u {vdd} 23u {vdd} 24u 0
+ 26u 0 27u {vdd})
Vt1 t1 0 pwl(0 {b1} 9u {b1} 9.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 12u 0 12.001u {vdd}
+ 13u {vdd} 13.001u 0 14u 0 14.001u {vdd} 15.002u {vdd} 15.003u 0 16.002u 0 16.003u {vdd}
+ 17u {vdd} 17.001u 0 18u 0 18.001u {vdd} 19u {vdd} 19.001u 0 20u 0 21u {vdd} 23u {vdd} 24u 0
+ 26u 0 27u {vdd})
Vt2 t2 0 pwl(0 {b2} 9u {b2} 9.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0
+ 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0 15u 0 15.001u {vdd} 16u {vdd} 16.001u 0
+ 17.002u 0 17.003u {vdd} 18.002u {vdd} 18.003u 0 20u 0 21u {vdd} 23u {vdd} 24u 0)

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
tran 0.5n 29u 0 0.5n
if vecmax(time) lt 28.99u
  echo modes: the transient ended before its last step
  let stop = wave_ends_early[0]
end
linearize
let step = time[1] - time[0]
let span = 1u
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
* code steps: old and new code, the bits at 2 ns apart from 15 us on
compose starts values 10u 11u 13u 14u 15u 16u 17u 18u
compose olds values 0 7 3 4 3 4 3 4
compose news values 7 0 4 3 4 3 4 3
let trim_dip_pct = 0
let n = 0
repeat 8
  let ts = starts[n]
  let k = floor(ts / step + 0.5)
  let code_before = (v(t0)[k - 4] gt half) + 2 * (v(t1)[k - 4] gt half) + 4 * (v(t2)[k - 4] gt half)
  let code_after = (v(t0)[k + 20] gt half) + 2 * (v(t1)[k + 20] gt half) + 4 * (v(t2)[k + 20] gt half)
  let missing = missing + (code_before ne olds[n]) + (code_after ne news[n])
  let kend = k + floor(span / step + 0.5) - 4
  let win = (time gt ts) * (time lt (ts + span - 4 * step))
  let step_dip_pct = 0
  let step_settle_ns = 0
  foreach leg 1 2 3
    let old = i(vm$leg)[k - 4]
    let new = i(vm$leg)[kend]
    let low = old + (new - old) * (new lt old)
    let least = vecmin(i(vm$leg) * win + (1 - win))
    let dip = (low - least) / low * 100
    let dip = dip * (dip gt 0)
    let step_dip_pct = step_dip_pct + (dip - step_dip_pct) * (dip gt step_dip_pct)
    let last = vecmax(time * win * (abs(i(vm$leg) / new - 1) gt 0.01))
    let back = (last gt 0) * (last + step - ts) * 1e9
    let step_settle_ns = step_settle_ns + (back - step_settle_ns) * (back gt step_settle_ns)
  end
  let vcn_low_v = vecmin(v(xdut.vcn) * win + 10 * (1 - win))
  let step_from = olds[n]
  let step_to = news[n]
  print step_from step_to step_dip_pct step_settle_ns vcn_low_v
  let trim_dip_pct = trim_dip_pct + (step_dip_pct - trim_dip_pct) * (step_dip_pct gt trim_dip_pct)
  let n = n + 1
end
* slow code steps: the dip is read as for the fast ones, over the ramp and 2 us after it
compose starts values 20u 23u 26u
compose olds values 0 7 0
compose news values 7 0 3
let ramp = 1u
let slow_span = 3u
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
if missing > 0
  echo modes: a pd, cyclic or trim edge is missing from the wave
  let stop = missing_edge[0]
end
print switch_ns trim_dip_pct trim_slow_dip_pct
.endc

.end
