Detector and PFD polarity with VO leading and lagging QR on both edges
.include $ROOT/circuits/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd vbn 2u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BRIDGE DRIVE AND LOGIC CLOCKS
* The test frequencies are set in the control block at 0.5 and 1.6 times the lock frequency estimated from the corner's own R and C.
* A fixed pair cannot serve every corner, because lock moves from 1.25 to 3.33 MHz and a lag beyond a quarter period leaves the PFD window.
.param tedge=200p
vp pd 0 pulse(0 {vdd} 0 {tedge} {tedge} 1u 2u)
vpb pbd 0 pulse({vdd} 0 0 {tedge} {tedge} 1u 2u)
vpm pmd 0 pulse(0 {vdd} 0 {tedge} {tedge} 1u 2u)
vq qd 0 pulse(0 {vdd} 0.5u {tedge} {tedge} 1u 2u)
ven end 0 pwl(0 0 0.3u 0 {0.3u+tedge} {vdd})
rp pd p 50
rpb pbd pb 50
rpm pmd pm 1k
rq qd qr 1k
ren end loop_en 1k

vrefs vrefs 0 0.5
rref vrefs vref 10k
xcore p pb pm qr loop_en vbn vref vint vdd 0 core

* INTEGRATOR HOLD
* The loop is open here, so VINT is held near mid-range through 100 kohm to keep the pump out of its rails.
vhold hold 0 0.55
rhold hold vint 100k

* REFERENCE BRIDGE ARM AND CAPACITOR
xra vr1 ra1 0 rsil w=0.5u l=52.1u b=9
xrb ra1 ra2 0 rsil w=0.5u l=52.1u b=9
xrc ra2 ra3 0 rsil w=0.5u l=52.1u b=9
xrd ra3 ra4 0 rsil w=0.5u l=52.1u b=9
xre ra4 ra5 0 rsil w=0.5u l=52.1u b=9
xrf ra5 ra6 0 rsil w=0.5u l=52.1u b=9
xrg ra6 ra7 0 rsil w=0.5u l=52.1u b=9
xrh ra7 0 0 rsil w=0.5u l=52.1u b=9
vr vr1 0 1
xcref cr 0 cap_cmim w=23u l=23u
vc cr 0 dc 0 ac 1

* WIRE LOADS
xwpm pm 0 cparasitic c=3f
xwqr qr 0 cparasitic c=3f

.option method=gear reltol=1e-4
* The transients are capped at a 0.5 ns step. With 2 ns and with 1 ns the run at the slow corner stopped with "timestep too small".
.csparam supply={vdd} tedge={tedge}
.save v(xcore.up) v(xcore.dn) v(p) v(pm) i(vr) i(vc)
.control
set num_threads=1
set ok = 1

* LOCK ESTIMATE
* Lock falls near f RC = 0.09 for this bridge and the detector's input filter.
op
let rref = -1/i(vr)
set rref = "$&rref"
ac lin 1 1e6 1e6
let cref = abs(imag(i(vc)))/(2*pi*1e6)
let flock = 0.09/($rref*cref)
let flow = 0.5*flock
let fhigh = 1.6*flock
set flow = "$&flow"
set fhigh = "$&fhigh"
echo "estimated lock $&flock Hz from R $rref ohm and C $&cref F"
set flock = "$&flock"

* EARLY AND LATE CROSSING
foreach freq $flow $fhigh
  let period = 1/$freq
  let high = period/2 - const.tedge
  let quarter = period/4
  let settle = 2.5*period
  if settle < 2u
    let settle = 2u
  end
  let tstop = settle + 2.2*period
  set period = "$&period"
  set high = "$&high"
  set quarter = "$&quarter"
  set settle = "$&settle"
  set tstop = "$&tstop"
  alter @vp[pulse] = [ 0 $&const.supply 0 $&const.tedge $&const.tedge $high $period ]
  alter @vpb[pulse] = [ $&const.supply 0 0 $&const.tedge $&const.tedge $high $period ]
  alter @vpm[pulse] = [ 0 $&const.supply 0 $&const.tedge $&const.tedge $high $period ]
  alter @vq[pulse] = [ 0 $&const.supply $quarter $&const.tedge $&const.tedge $high $period ]
  tran 4n $tstop 0 0.5n
  let vmid = const.supply/2
  let t0 = -1
  meas tran t0 when v(p)=$&vmid rise=1 td=$settle
  if t0 < 0 | t0 + $period > $tstop
    set ok = 0
  else
    let t1 = t0 + $period/2
    let t2 = t0 + $period
    meas tran upre integ v(xcore.up) from=$&t0 to=$&t1
    meas tran dnre integ v(xcore.dn) from=$&t0 to=$&t1
    meas tran upfe integ v(xcore.up) from=$&t1 to=$&t2
    meas tran dnfe integ v(xcore.dn) from=$&t1 to=$&t2
    let wupre = 1e9*upre/const.supply
    let wdnre = 1e9*dnre/const.supply
    let wupfe = 1e9*upfe/const.supply
    let wdnfe = 1e9*dnfe/const.supply
    echo "at $freq Hz: UP $&wupre ns and DN $&wdnre ns on rising edges, UP $&wupfe ns and DN $&wdnfe ns on falling edges"
    let limit = 1e9*0.3*$period
    if $freq < $fhigh
      if wupre < 2 | wupre > limit | wdnre > 2 | wupfe < 2 | wupfe > limit | wdnfe > 2
        set ok = 0
      end
      set uprise = "$&wupre"
      set upfall = "$&wupfe"
    else
      if wdnre < 2 | wdnre > limit | wupre > 2 | wdnfe < 2 | wdnfe > limit | wupfe > 2
        set ok = 0
      end
      set dnrise = "$&wdnre"
      set dnfall = "$&wdnfe"
    end
  end
end

* MISSED EDGES
* First QR is held low, so every VO edge goes unpaired, then the bridge drive is held, so every QR edge does.
* Each unpaired pulse must start at its own edge and end at the PM edge that closes its half period.
set missed = 1
let period = 1/$flock
let high = period/2 - const.tedge
let quarter = period/4
let settle = 2.5*period
if settle < 2u
  let settle = 2u
end
let tstop = settle + 2.2*period
set period = "$&period"
set high = "$&high"
set quarter = "$&quarter"
set settle = "$&settle"
set tstop = "$&tstop"
alter @vpm[pulse] = [ 0 $&const.supply 0 $&const.tedge $&const.tedge $high $period ]
foreach case 1 2
  if $case = 1
    alter @vp[pulse] = [ 0 $&const.supply 0 $&const.tedge $&const.tedge $high $period ]
    alter @vpb[pulse] = [ $&const.supply 0 0 $&const.tedge $&const.tedge $high $period ]
    alter @vq[pulse] = [ 0 0 $quarter $&const.tedge $&const.tedge $high $period ]
  else
    alter @vp[pulse] = [ 0 0 0 $&const.tedge $&const.tedge $high $period ]
    alter @vpb[pulse] = [ $&const.supply $&const.supply 0 $&const.tedge $&const.tedge $high $period ]
    alter @vq[pulse] = [ 0 $&const.supply $quarter $&const.tedge $&const.tedge $high $period ]
  end
  * 0.4 ns here: at the fast corner this run stopped with "timestep too small" at 0.5 ns.
  tran 4n $tstop 0 0.4n
  let vmid = const.supply/2
  let tpr = -1
  let tpf = -1
  let tpr2 = -1
  let ton1 = -1
  let toff1 = -1
  let ton2 = -1
  let toff2 = -1
  let other = 1
  meas tran tpr when v(pm)=$&vmid rise=1 td=$settle
  if tpr > 0
    meas tran tpf when v(pm)=$&vmid fall=1 td=$&tpr
  end
  if tpf > 0
    meas tran tpr2 when v(pm)=$&vmid rise=1 td=$&tpf
  end
  if tpr2 > 0 & tpr2 + $period/4 < $tstop
    if $case = 1
      meas tran ton1 when v(xcore.up)=$&vmid rise=1 td=$&tpr
      meas tran ton2 when v(xcore.up)=$&vmid rise=1 td=$&tpf
      let tend = tpr2 + $period/4
      meas tran other integ v(xcore.dn) from=$&tpr to=$&tend
    else
      meas tran ton1 when v(xcore.dn)=$&vmid rise=1 td=$&tpr
      meas tran ton2 when v(xcore.dn)=$&vmid rise=1 td=$&tpf
      let tend = tpr2 + $period/4
      meas tran other integ v(xcore.up) from=$&tpr to=$&tend
    end
  end
  if ton1 > 0 & ton2 > 0
    if $case = 1
      meas tran toff1 when v(xcore.up)=$&vmid fall=1 td=$&ton1
      meas tran toff2 when v(xcore.up)=$&vmid fall=1 td=$&ton2
    else
      meas tran toff1 when v(xcore.dn)=$&vmid fall=1 td=$&ton1
      meas tran toff2 when v(xcore.dn)=$&vmid fall=1 td=$&ton2
    end
  end
  if toff1 < 0 | toff2 < 0
    set missed = 0
    echo "unpaired edge case $case: a pulse or a PM edge was not found"
  else
    let start1 = 1e9*(ton1 - tpr)
    let start2 = 1e9*(ton2 - tpf)
    let end1 = 1e9*(toff1 - tpf)
    let end2 = 1e9*(toff2 - tpr2)
    let wother = 1e9*other/const.supply
    echo "unpaired edge case $case: pulses start $&start1 ns and $&start2 ns after the PM edges and end $&end1 ns and $&end2 ns after the next ones, other output $&wother ns"
    let lead = 1e9*$period/8
    if start1 < lead | start2 < lead | end1 < 0 | end1 > 3 | end2 < 0 | end2 > 3 | wother > 1
      set missed = 0
    end
  end
end

echo "polarity_ok = $ok"
echo "missed_edge_ok = $missed"
if $ok > 0
  echo "up_lead_rise_ns = $uprise"
  echo "up_lead_fall_ns = $upfall"
  echo "dn_lag_rise_ns = $dnrise"
  echo "dn_lag_fall_ns = $dnfall"
end
.endc
.end
