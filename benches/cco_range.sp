cco range at the ends of code and control voltage
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en0 0 {vdd}
xben en en0 vdd 0 sg13g2_buf_1
iib vdd ib0 2u
rib ib0 ibias 10k

* CODE 0 TO 8 US, THEN 63
vcode codeb 0 pwl(0 0 8u 0 8.02u {vdd})
rc0 codeb c0 1k
rc1 codeb c1 1k
rc2 codeb c2 1k
rc3 codeb c3 1k
rc4 codeb c4 1k
rc5 codeb c5 1k

* VINT 0.4 V TO 4.5 US, 0.5 V AT BOTH CODES, THEN 0.7 V
* The preset runs open rs and close rp, so VINT sits at VREF as it does while the band is searched.
vv vs 0 pwl(0 0.4 4.5u 0.4 4.52u 0.5 10u 0.5 10.02u 0.7)
rs vs vint 1k
rp vref vint 1e12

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
save v(f) v(vdd) v(vref)

* SWEEP RUN
tran 4n 12u
meas tran vsup find v(vdd) at=1u
let vh = vsup/2
let fwin = 0*vector(4)
let start = vector(4)
let start[0] = 0.3e-6
let start[1] = 6.3e-6
let start[2] = 8.5e-6
let start[3] = 10.5e-6
let stop = vector(4)
let stop[0] = 4.5e-6
let stop[1] = 8e-6
let stop[2] = 10e-6
let stop[3] = 12e-6
let k = 0
while k < 4
  let ta = 0
  let tb = 0
  let t0 = start[k]
  meas tran ta when v(f)=$&vh rise=1 td=$&t0
  meas tran tb when v(f)=$&vh rise=3 td=$&t0
  if ta > start[k] and tb > ta and tb < stop[k]
    let fwin[k] = 2/(tb - ta)
  end
  let k = k + 1
end
meas tran vpreset find v(vref) at=2u
set vhs = "$&vh"
set vpre = "$&vpreset"
let w0 = fwin[0]
set fw0 = "$&w0"
let w1 = fwin[1]
set fw1 = "$&w1"
let w2 = fwin[2]
set fw2 = "$&w2"
let w3 = fwin[3]
set fw3 = "$&w3"

* PRESET RUN, CODE 0 THEN CODE 63
* The run is a new plot, so the sweep's figures are carried over in string variables.
alter rs = 1e12
alter rp = 1k
tran 4n 10u
let fp = 0*vector(2)
let ta = 0
let tb = 0
meas tran ta when v(f)=$vhs rise=1 td=0.3u
meas tran tb when v(f)=$vhs rise=3 td=0.3u
if ta > 0.3e-6 and tb > ta and tb < 8e-6
  let fp[0] = 2/(tb - ta)
end
let ta = 0
let tb = 0
meas tran ta when v(f)=$vhs rise=1 td=8.5u
meas tran tb when v(f)=$vhs rise=3 td=8.5u
if ta > 8.5e-6 and tb > ta and tb < 10e-6
  let fp[1] = 2/(tb - ta)
end
let w4 = fp[0]
let w5 = fp[1]
set fw4 = "$&w4"
set fw5 = "$&w5"

* PRINT ONLY WITH EVERY WINDOW MEASURED
let fw = vector(6)
let fw[0] = $fw0
let fw[1] = $fw1
let fw[2] = $fw2
let fw[3] = $fw3
let fw[4] = $fw4
let fw[5] = $fw5
if fw[0] > 0 and fw[1] > 0 and fw[2] > 0 and fw[3] > 0 and fw[4] > 0 and fw[5] > 0
  let fmin_mhz = fw[0]/1e6
  let f0_mhz = fw[1]/1e6
  let f63_mhz = fw[2]/1e6
  let fmax_mhz = fw[3]/1e6
  let fpreset0_mhz = fw[4]/1e6
  let fpreset63_mhz = fw[5]/1e6
  echo "fmin_mhz = $&fmin_mhz"
  echo "fmax_mhz = $&fmax_mhz"
  echo "f0_mhz = $&f0_mhz"
  echo "f63_mhz = $&f63_mhz"
  echo "fpreset0_mhz = $&fpreset0_mhz"
  echo "fpreset63_mhz = $&fpreset63_mhz"
  echo "vpreset = $vpre"
else
  echo "cco_range: a frequency window was not measured"
end
.endc
.end
