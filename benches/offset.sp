Detector offset and hysteresis from a slow differential ramp at the bridge inputs
.include $ROOT/circuits/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd vbn 2u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DIFFERENTIAL RAMP
* Up through zero and back, 2 mV/us. The switching points are read at X-Y, so the bridge lag drops out.
.param span=25m rate=2m
.param tramp={2*span/rate*1e-6}
vp pd 0 pwl(0 {vdd/2-span/2} 2u {vdd/2-span/2} {2u+tramp} {vdd/2+span/2} {2u+2*tramp} {vdd/2-span/2})
vpb pbd 0 pwl(0 {vdd/2+span/2} 2u {vdd/2+span/2} {2u+tramp} {vdd/2-span/2} {2u+2*tramp} {vdd/2+span/2})
rp pd p 50
rpb pbd pb 50

* LATCH ARMING
* PM is high while the ramp rises and low while it falls, as in the loop, where each crossing falls in
* the PM half period that arms its side of the latch.
vpm pmd 0 pwl(0 0 1u 0 {1u+200p} {vdd} {2u+tramp} {vdd} {2u+tramp+200p} 0)
rpm pmd pm 1k

* LOGIC INPUTS HELD LOW
rqr qr 0 1k
ren loop_en 0 1k

vrefs vrefs 0 0.5
rref vrefs vref 10k
xcore p pb pm qr loop_en vbn vref vint vdd 0 core

.option method=gear reltol=1e-4
.save v(xcore.x) v(xcore.y) v(xcore.xdet.vo)
.csparam supply={vdd} tstop={2u+2*tramp}
.control
set num_threads=1
tran 20n $&tstop
let vmid = $&supply/2

* SWITCHING POINTS
* VO must rise once and fall once. It is checked for chatter by its extremes between the switching points, because a measure that finds nothing fails the run.
let tup = -1
let tdown = -1
meas tran tup when v(xcore.xdet.vo)=$&vmid rise=1
meas tran tdown when v(xcore.xdet.vo)=$&vmid fall=1
if tup > 0 & tdown > tup + 1u
  let thigh = tup + 200n
  let tlow = tdown - 200n
  let tafter = tdown + 200n
  meas tran vhigh min v(xcore.xdet.vo) from=$&thigh to=$&tlow
  meas tran vlow max v(xcore.xdet.vo) from=$&tafter to=$&const.tstop
  if vhigh > vmid & vlow < vmid
    meas tran xup find v(xcore.x) at=$&tup
    meas tran yup find v(xcore.y) at=$&tup
    meas tran xdown find v(xcore.x) at=$&tdown
    meas tran ydown find v(xcore.y) at=$&tdown
    let vup = 1000*(xup - yup)
    let vdown = 1000*(xdown - ydown)
    let offset = (vup + vdown)/2
    let hysteresis = (vup - vdown)/2
    let hysteresis_size = abs(hysteresis)
    echo "signed hysteresis $&hysteresis mV, positive when the rising threshold lies above the falling one"
    echo "offset_mv = $&offset"
    echo "hysteresis_mv = $&hysteresis_size"
  else
    echo "VO chatters between the switching points"
  end
else
  echo "no clean switching pair in the ramp"
end
.endc
.end
