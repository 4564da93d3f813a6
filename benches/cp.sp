charge-pump up and down currents through the core ports
.include $ROOT/circuits/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ib0 2u
rib ib0 vbn 10k
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* LOOP_EN AT 0.2 US, PM AT 0.5 US, EDGES AT 1 US
vle le0 0 pwl(0 0 0.2u 0 0.22u {vdd})
rle le0 le 1k
vpm pm0 0 pwl(0 0 0.5u 0 0.52u {vdd})
xbpm pm pm0 vdd 0 sg13g2_buf_1
vlo lo0 0 0
xblo lo lo0 vdd 0 sg13g2_buf_1
vhi hi0 0 {vdd}
xbhi hi hi0 vdd 0 sg13g2_buf_1
vst st0 0 pwl(0 0 1u 0 1.02u {vdd})
xbst st st0 vdd 0 sg13g2_buf_1
vstb stb0 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
xbstb stb stb0 vdd 0 sg13g2_buf_1

* VINT 0.4, 0.5, 0.6, 0.7 AND 0.55 V, ONE SOURCE PER CORE
vvi si 0 pwl(0 0.4 3u 0.4 3.02u 0.5 4.5u 0.5 4.52u 0.6 6u 0.6 6.02u 0.7 7.5u 0.7 7.52u 0.55)
vvu su 0 pwl(0 0.4 3u 0.4 3.02u 0.5 4.5u 0.5 4.52u 0.6 6u 0.6 6.02u 0.7 7.5u 0.7 7.52u 0.55)
vvd sd 0 pwl(0 0.4 3u 0.4 3.02u 0.5 4.5u 0.5 4.52u 0.6 6u 0.6 6.02u 0.7 7.5u 0.7 7.52u 0.55)
rsi si vinti 1k
rsu su vintu 1k
rsd sd vintd 1k

* PRESET REFERENCE
vrefs vrefs 0 0.5
rref vrefs vref 10k

* IDLE: PFDS RELEASED, NO EDGE
xidle lo hi pm lo le vbn vref vinti vdd 0 core
* UP: P RISES WITH QR LOW
xup st stb pm lo le vbn vref vintu vdd 0 core
* DN: P STAYS LOW, QR RISES
xdn lo hi pm st le vbn vref vintd vdd 0 core

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vvi) i(vvu) i(vvd)

* The step is capped at 2 ns. Without the cap the slow corner at -40 C stopped with "timestep too small" as PM rose.
tran 5n 9u 0 2n
let ok = 1
let worst = 0
foreach k 1 2 3 4 5
  if $k = 1
    let t0 = 2.0e-6
  end
  if $k = 2
    let t0 = 3.5e-6
  end
  if $k = 3
    let t0 = 5.0e-6
  end
  if $k = 4
    let t0 = 6.5e-6
  end
  if $k = 5
    let t0 = 8.0e-6
  end
  let t1 = t0 + 0.9e-6
  let ai = 0
  let au = 0
  let ad = 0
  meas tran ai avg i(vvi) from=$&t0 to=$&t1
  meas tran au avg i(vvu) from=$&t0 to=$&t1
  meas tran ad avg i(vvd) from=$&t0 to=$&t1
  let iup = au - ai
  let idn = ai - ad
  if iup < 0.5e-6
    let ok = 0
  end
  if idn < 0.5e-6
    let ok = 0
  end
  let mm = 200*abs(iup - idn)/(iup + idn)
  if $k < 5
    if mm > worst
      let worst = mm
    end
  else
    let iup55 = iup*1e6
    let idn55 = idn*1e6
  end
end

* PRINT ONLY WHEN BOTH OUTPUTS WERE LATCHED IN EVERY WINDOW
if ok = 1
  echo "mismatch_pct = $&worst"
  echo "iup_ua = $&iup55"
  echo "idn_ua = $&idn55"
else
  echo "cp: an up or down current was not set"
end
.endc
.end
