* biasgen input levels: each pd pin, the cyclic pin and each trim pin swept alone from 0 to VDD
* Pins 1 to 7 are pd_mdac1, pd_mdac2, pd_mdac3, cyclic, trim0, trim1 and trim2. The threshold is the
* pin voltage at which the leg it switches is half way between its two currents. The steering
* switches behind each pin are far sharper than the first gate, so this is the switching threshold
* of the pin's first inverter or NOR, or of its Schmitt trigger. Each trim pin is swept back down
* too, and falling_v is where its Schmitt trigger switches back.

.param code = {trim}
Vsup vdd 0 {vdd}
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 0
* the pd and cyclic sweeps run at the code of the corner, the trim sweeps with the other bits low
Vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
Vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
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

* a hint for the first operating point only
.nodeset v(xdut.ng)=0.8 v(xdut.pg)={vdd - 1.5} v(xdut.vcn)=1.5 v(xdut.vcp)={vdd - 2} v(xdut.sug)={vdd}

* A step of a pin moves every steering switch behind it at once, which takes Newton more than the
* default 50 iterations a point.
.options itl2=500

.control
op
let top = v(vdd)
* each sweep opens a plot of its own, so the supply is kept in a variable
set top = $&top

* pd_mdac1 against mdac1
dc vp1 0 $top 0.005
let now = i(vm1)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[last] gt 0.1 * now[0]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm1)=$&half fall=1
  let threshold_v = crossing_v
  let pin = 1
  print pin threshold_v
end

* pd_mdac2 against mdac2
dc vp2 0 $top 0.005
let now = i(vm2)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[last] gt 0.1 * now[0]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm2)=$&half fall=1
  let threshold_v = crossing_v
  let pin = 2
  print pin threshold_v
end

* pd_mdac3 against mdac3
dc vp3 0 $top 0.005
let now = i(vm3)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[last] gt 0.1 * now[0]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm3)=$&half fall=1
  let threshold_v = crossing_v
  let pin = 3
  print pin threshold_v
end

* cyclic against mdac1
dc vp4 0 $top 0.005
let now = i(vm1)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[last] gt 0.1 * now[0]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm1)=$&half fall=1
  let threshold_v = crossing_v
  let pin = 4
  print pin threshold_v
end

* trim0 against mdac1, the other bits low
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
dc vt0 0 $top 0.005
let now = i(vm1)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[last] lt 1.5 * now[0]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm1)=$&half rise=1
  let threshold_v = crossing_v
  let pin = 5
  print pin threshold_v
end
dc vt0 $top 0 -0.005
let now = i(vm1)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[0] lt 1.5 * now[last]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm1)=$&half fall=1
  let falling_v = crossing_v
  print falling_v
end

* trim1 against mdac1
dc vt1 0 $top 0.005
let now = i(vm1)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[last] lt 1.5 * now[0]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm1)=$&half rise=1
  let threshold_v = crossing_v
  let pin = 6
  print pin threshold_v
end
dc vt1 $top 0 -0.005
let now = i(vm1)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[0] lt 1.5 * now[last]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm1)=$&half fall=1
  let falling_v = crossing_v
  print falling_v
end

* trim2 against mdac1
dc vt2 0 $top 0.005
let now = i(vm1)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[last] lt 1.5 * now[0]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm1)=$&half rise=1
  let threshold_v = crossing_v
  let pin = 7
  print pin threshold_v
end
dc vt2 $top 0 -0.005
let now = i(vm1)
let last = length(now) - 1
let half = (now[0] + now[last]) / 2
if now[0] lt 1.5 * now[last]
  echo levels: a pin does not switch its leg
  let stop = pin_does_not_switch[0]
else
  meas dc crossing_v when i(vm1)=$&half fall=1
  let falling_v = crossing_v
  print falling_v
end
.endc

.end
