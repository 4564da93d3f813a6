tuning curve of gm and cco at a fixed code
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 1k
xwen en 0 cparasitic c=5f
iib vdd ib0 2u
rib ib0 ibias 10k

* CODE 32, THEN 33 FROM 9.5 US
vhi hi 0 {vdd}
vc0 c00 0 pwl(0 0 9.5u 0 9.52u {vdd})
rc0 c00 c0 1k
rc1 0 c1 1k
rc2 0 c2 1k
rc3 0 c3 1k
rc4 0 c4 1k
rc5 hi c5 1k

* VINT 0.4 V TO 4.5 US, 0.5 V AT BOTH CODES, THEN 0.7 V
vv vs 0 pwl(0 0.4 4.5u 0.4 4.52u 0.5 11.5u 0.5 11.52u 0.7)
rs vs vint 1k

* OSCILLATOR PATH
xgm vint c0 c1 c2 c3 c4 c5 en ibias vbn vref ictrl vdd 0 gm
xcco ictrl en f vdd 0 cco
xwi ictrl 0 cparasitic c=5f
xwvref vref 0 cparasitic c=10f
xwf f 0 cparasitic c=10f
xfout fout f vdd 0 sg13g2_buf_1

.ic v(xcco.a0)=0 v(xcco.b0)={vdd} v(xcco.a1)={vdd} v(xcco.b1)=0 v(xcco.a2)=0 v(xcco.b2)={vdd}
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(f) v(vdd)
tran 4n 13.5u
meas tran vsup find v(vdd) at=1u
let vh = vsup/2

* FREQUENCY OVER TWO PERIODS AT 0.4 AND 0.5 V AND THREE AT 0.7 V, AFTER EACH WINDOW SETTLES
* The step from 0.4 V to 0.5 V settles slowest at the fast corner at -40 C, where the unit mirror
* starts from nearly off. A window whose edges are missing keeps its frequency at zero.
let fwin = 0*vector(4)
let start = vector(4)
let start[0] = 0.3e-6
let start[1] = 8e-6
let start[2] = 10e-6
let start[3] = 12e-6
let stop = vector(4)
let stop[0] = 4.5e-6
let stop[1] = 9.5e-6
let stop[2] = 11.5e-6
let stop[3] = 13.5e-6
let periods = vector(4)
let periods[0] = 2
let periods[1] = 2
let periods[2] = 2
let periods[3] = 3
let k = 0
while k < 4
  let ta = 0
  let tb = 0
  let t0 = start[k]
  meas tran ta when v(f)=$&vh rise=1 td=$&t0
  let last = periods[k] + 1
  meas tran tb when v(f)=$&vh rise=$&last td=$&t0
  if ta > start[k] and tb > ta and tb < stop[k]
    let fwin[k] = periods[k]/(tb - ta)
  end
  let k = k + 1
end

if fwin[0] > 0 and fwin[1] > 0 and fwin[2] > 0 and fwin[3] > 0
  let ratio_low = fwin[0]/fwin[1]
  let ratio_high = fwin[3]/fwin[2]
  let step_pct = 100*(fwin[2] - fwin[1])/fwin[1]
  let f_mhz = fwin[1]/1e6
  let f_low_mhz = fwin[0]/1e6
  let f_high_mhz = fwin[3]/1e6
  echo "ratio_low = $&ratio_low"
  echo "ratio_high = $&ratio_high"
  echo "step_pct = $&step_pct"
  echo "f_mhz = $&f_mhz"
  echo "f_low_mhz = $&f_low_mhz"
  echo "f_high_mhz = $&f_high_mhz"
else
  echo "tuning: a frequency window was not measured"
end
.endc
.end
