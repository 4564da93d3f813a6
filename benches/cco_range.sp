cco range at the ends of code and control voltage
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en0 0 {vdd}
xben en en0 vdd 0 sg13g2_buf_1
iib vdd ib0 2u
rib ib0 ibias 10k

* CODE 63 WITH VINT 0.7 V, THEN CODE 0 WITH VINT 0.4 V FROM 3 US
vcode code 0 pwl(0 {vdd} 3u {vdd} 3.02u 0)
rc0 code c0 1k
rc1 code c1 1k
rc2 code c2 1k
rc3 code c3 1k
rc4 code c4 1k
rc5 code c5 1k
vv vs 0 pwl(0 0.7 3u 0.7 3.02u 0.4)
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
tran 1n 9u uic
meas tran vsup find v(vdd) at=1u
let vh = vsup/2

let ta = 0
let tb = 0
meas tran ta when v(f)=$&vh rise=1 td=0.8u
meas tran tb when v(f)=$&vh rise=6 td=0.8u
let fhigh = 0
if ta > 0.8e-6
  if tb > ta
    let fhigh = 5/(tb - ta)
  end
end

let ta = 0
let tb = 0
meas tran ta when v(f)=$&vh rise=1 td=3.8u
meas tran tb when v(f)=$&vh rise=6 td=3.8u
let flow = 0
if ta > 3.8e-6
  if tb > ta
    let flow = 5/(tb - ta)
  end
end

* PRINT ONLY WITH BOTH WINDOWS MEASURED
if fhigh > 0 and flow > 0
  let fmax_mhz = fhigh/1e6
  let fmin_mhz = flow/1e6
  echo "fmax_mhz = $&fmax_mhz"
  echo "fmin_mhz = $&fmin_mhz"
else
  echo "cco_range: a frequency window was not measured"
end
.endc
.end
