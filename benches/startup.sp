start-up of bias, preset and oscillator from a supply ramp
* SUPPLY RAMP, EN AFTER 6 US
vdd vdd 0 pwl(0 0 5u {vdd})
ven en0 0 pwl(0 0 6u 0 6.02u {vdd})
xben en en0 vdd 0 sg13g2_buf_1
iib vdd ib0 2u
rib ib0 ibias 10k

* MID CODE 32, LOOP OPEN
rc0 0 c0 1k
rc1 0 c1 1k
rc2 0 c2 1k
rc3 0 c3 1k
rc4 0 c4 1k
rc5 vdd c5 1k
xtlo lopen vdd 0 sg13g2_tielo
rup 0 up 1k
rdn 0 dn 1k

* OSCILLATOR PATH
xgm vint c0 c1 c2 c3 c4 c5 en ibias vbn vref ictrl vdd 0 gm
xcp up dn lopen vbn vref vint vdd 0 cp
xcco ictrl en f vdd 0 cco
xwi ictrl 0 cparasitic c=5f
xwv vint 0 cparasitic c=5f
xwf f 0 cparasitic c=10f
xfout fout f vdd 0 sg13g2_buf_1

* FLOOR CASE, VINT HELD AT 0 V AT CODE 32
iib2 vdd ib20 2u
rib2 ib20 ibias2 10k
rv2 0 vint2 1k
xgm2 vint2 c0 c1 c2 c3 c4 c5 en ibias2 vbn2 vref2 ictrl2 vdd 0 gm
xcco2 ictrl2 en f2 vdd 0 cco
xwi2 ictrl2 0 cparasitic c=5f
xwvref2 vref2 0 cparasitic c=10f
xwf2 f2 0 cparasitic c=10f
xfout2 fout2 f2 vdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(f) v(vdd) v(vbn) v(vint) v(xcco.a4) v(xcco.b4) v(xcco.rail) v(f2)
tran 4n 14u
meas tran vsup find v(vdd) at=13.9u
meas tran vbias find v(vbn) at=13.9u
meas tran vpre find v(vint) at=13.9u
let vh = vsup/2
let started = 1

* BIAS AND PRESET
if vbias < 0.15 or vbias > 0.6
  let started = 0
end
if vpre < 0.4 or vpre > 0.6
  let started = 0
end

* FIRST EDGE WITHIN 5 US OF EN, THEN A PLAUSIBLE FREQUENCY
let ta = 0
let tb = 0
meas tran ta when v(f)=$&vh rise=1 td=6u
meas tran tb when v(f)=$&vh rise=11 td=6u
let f_mhz = 0
if ta > 6e-6 and ta < 11e-6 and tb > ta
  let f_mhz = 10/(tb - ta)/1e6
else
  let started = 0
end
if f_mhz < 2 or f_mhz > 40
  let started = 0
end

* HALVES COMPLEMENTARY AT THREE EDGES OF F
* The ring swings between VSS and its current-fed rail, so the split is judged against the rail.
foreach edge 4 7 10
  let te = 0
  meas tran te when v(f)=$&vh rise=$edge td=6u
  if te > ta
    meas tran va find v(xcco.a4) at=$&te
    meas tran vb find v(xcco.b4) at=$&te
    meas tran vr find v(xcco.rail) at=$&te
    if abs(va - vb) < 0.6*vr
      let started = 0
    end
  else
    let started = 0
  end
end

* FLOOR CASE, TWO PERIODS BEFORE THE END
let floor_started = 0
let floor_f_mhz = 0
let ta = 0
let tb = 0
meas tran ta when v(f2)=$&vh rise=1 td=6u
meas tran tb when v(f2)=$&vh rise=3 td=6u
if ta > 6e-6 and tb > ta and tb < 14e-6
  let floor_f_mhz = 2/(tb - ta)/1e6
  let floor_started = 1
end

echo "started = $&started"
if started = 1
  echo "f_mhz = $&f_mhz"
end
echo "floor_started = $&floor_started"
if floor_started = 1
  echo "floor_f_mhz = $&floor_f_mhz"
end
.endc
.end
