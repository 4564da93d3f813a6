tuning curve of gm and cco at a fixed code
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 1k
xwen en 0 cparasitic c=5f
iib vdd ib0 2u
rib ib0 ibias 10k

* CODE 32, THEN 33 FROM 9 US
vhi hi 0 {vdd}
vc0 c00 0 pwl(0 0 9u 0 9.02u {vdd})
rc0 c00 c0 1k
rc1 0 c1 1k
rc2 0 c2 1k
rc3 0 c3 1k
rc4 0 c4 1k
rc5 hi c5 1k

* VINT 0.4, 0.5, 0.7, 0.5 V
vv vs 0 pwl(0 0.4 3u 0.4 3.02u 0.5 6u 0.5 6.02u 0.7 9u 0.7 9.02u 0.5)
rs vs vint 1k

* OSCILLATOR PATH
xgm vint c0 c1 c2 c3 c4 c5 en ibias vbn ictrl vdd 0 gm
xcco ictrl en f vdd 0 cco
xwi ictrl 0 cparasitic c=5f
xwf f 0 cparasitic c=10f
xfout fout f vdd 0 sg13g2_buf_1

.ic v(xcco.a0)=0 v(xcco.b0)={vdd} v(xcco.a1)={vdd} v(xcco.b1)=0 v(xcco.a2)=0 v(xcco.b2)={vdd}
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(f) v(vdd)
tran 1n 12u uic
print v(f) > fw.txt
meas tran vsup find v(vdd) at=1u
let vh = vsup/2
let ta = 0
let tb = 0
meas tran ta when v(f)=$&vh rise=1 td=0.8u
meas tran tb when v(f)=$&vh rise=6 td=0.8u
let f04 = 0
if ta > 0.8e-6
  if tb > ta
    let f04 = 5/(tb - ta)
  end
end

let ta = 0
let tb = 0
meas tran ta when v(f)=$&vh rise=1 td=3.8u
meas tran tb when v(f)=$&vh rise=6 td=3.8u
let f05 = 0
if ta > 3.8e-6
  if tb > ta
    let f05 = 5/(tb - ta)
  end
end

let ta = 0
let tb = 0
meas tran ta when v(f)=$&vh rise=1 td=6.8u
meas tran tb when v(f)=$&vh rise=6 td=6.8u
let f07 = 0
if ta > 6.8e-6
  if tb > ta
    let f07 = 5/(tb - ta)
  end
end

let ta = 0
let tb = 0
meas tran ta when v(f)=$&vh rise=1 td=9.8u
meas tran tb when v(f)=$&vh rise=6 td=9.8u
let f05b = 0
if ta > 9.8e-6
  if tb > ta
    let f05b = 5/(tb - ta)
  end
end

* PRINT ONLY WITH ALL FOUR WINDOWS MEASURED
if f04 > 0 and f05 > 0 and f07 > 0 and f05b > 0
  let ratio_low = f04/f05
  let ratio_high = f07/f05
  let step_pct = 100*(f05b - f05)/f05
  let f_mhz = f05/1e6
  echo "ratio_low = $&ratio_low"
  echo "ratio_high = $&ratio_high"
  echo "step_pct = $&step_pct"
  echo "f_mhz = $&f_mhz"
else
  echo "tuning: a frequency window was not measured"
end
.endc
.end
