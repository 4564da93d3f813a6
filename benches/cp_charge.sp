Charge per pump pulse at both supply ends
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ib0 2u
rib ib0 vbn 10k
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vrefs vrefs 0 0.5
rref vrefs vref 10k
vle le0 0 {vdd}
xble le le0 vdd 0 sg13g2_buf_1

* PULSE TRAINS
* Ten 20 ns UP pulses from 1 us, then ten 20 ns DN pulses from 2.2 us, each through a kit buffer.
* A held UP from 3.3 us and a held DN from 3.9 us give the currents. Each held step is a second
* source in series with the train.
.param tpulse=20n tedge=0.2n
vqu qu1 0 pulse(0 {vdd} 1u {tedge} {tedge} {tpulse} 100n 10)
vquh qu0 qu1 pwl(0 0 3.3u 0 {3.3u+tedge} {vdd} 3.8u {vdd} {3.8u+tedge} 0)
xbqu qu qu0 vdd 0 sg13g2_buf_1
vqd qd1 0 pulse(0 {vdd} 2.2u {tedge} {tedge} {tpulse} 100n 10)
vqdh qd0 qd1 pwl(0 0 3.9u 0 {3.9u+tedge} {vdd} 4.4u {vdd} {4.4u+tedge} 0)
xbqd qd qd0 vdd 0 sg13g2_buf_1
xwqu qu 0 cparasitic c=3f
xwqd qd 0 cparasitic c=3f

* VINT HELD AT 0.55 V
vvq sq 0 0.55
rsq sq vint 1k

xcp qu qd le vbn vref vint vdd 0 cp

.option method=gear reltol=1e-4
.csparam tedge={tedge} tpulse={tpulse}
.control
set num_threads=1
save i(vvq) v(qu) v(qd)

* PULSE TRAINS AT BOTH SUPPLY ENDS
* The charge of each train less the quiet current, less I times the pulse width, is the excess that
* moves the lock point, by its UP less DN difference over 2 I. I is taken from a held pulse.
set good = 1
foreach vs 1.08 1.32
  alter vdd dc = $vs
  alter vle dc = $vs
  alter @vqu[pulse] = [ 0 $vs 1e-6 $&const.tedge $&const.tedge $&const.tpulse 100e-9 10 ]
  alter @vqd[pulse] = [ 0 $vs 2.2e-6 $&const.tedge $&const.tedge $&const.tpulse 100e-9 10 ]
  alter @vquh[pwl] = [ 0 0 3.3e-6 0 3.3002e-6 $vs 3.8e-6 $vs 3.8002e-6 0 ]
  alter @vqdh[pwl] = [ 0 0 3.9e-6 0 3.9002e-6 $vs 4.4e-6 $vs 4.4002e-6 0 ]
  tran 2n 4.5u
  let vh = $vs/2
  let wu = -1
  let wd = -1
  let quiet = 0
  let qup = 0
  let qdn = 0
  let iup = 0
  let idn = 0
  meas tran wu trig v(qu) val=$&vh rise=3 targ v(qu) val=$&vh fall=3
  meas tran wd trig v(qd) val=$&vh rise=3 targ v(qd) val=$&vh fall=3
  meas tran quiet avg i(vvq) from=0.5u to=0.95u
  meas tran qup integ i(vvq) from=0.95u to=2.15u
  meas tran qdn integ i(vvq) from=2.15u to=3.25u
  meas tran iup avg i(vvq) from=3.55u to=3.8u
  meas tran idn avg i(vvq) from=4.15u to=4.4u
  if wu < 5n | wd < 5n | iup - quiet < 0.1u | idn - quiet > -0.1u
    set good = 0
  end
  let iu = iup - quiet
  let id = quiet - idn
  let exup = 1e15*((qup - quiet*1.2e-6)/10 - iu*wu)
  let exdn = 1e15*(-(qdn - quiet*1.1e-6)/10 - id*wd)
  let shift = 1e12*(exdn - exup)*1e-15/(iu + id)
  set exup$vs = "$&exup"
  set exdn$vs = "$&exdn"
  set shift$vs = "$&shift"
  echo "supply $vs V: UP $&wu s at $&iu A, DN $&wd s at $&id A, excess charge per pulse UP $&exup fC, DN $&exdn fC"
end

* PRINT ONLY WITH EVERY MEASURE TAKEN
if $good > 0
  let change = abs($shift1.32 - $shift1.08)
  echo "qup_108_fc = $exup1.08"
  echo "qdn_108_fc = $exdn1.08"
  echo "qup_132_fc = $exup1.32"
  echo "qdn_132_fc = $exdn1.32"
  echo "shift_change_ps = $&change"
else
  echo "cp_charge: a pulse or a current was not measured"
end
.endc
.end
