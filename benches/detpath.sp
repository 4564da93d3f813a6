Detection path: driver on-resistance and supply dependence of the crossing-to-VO delay against the QR replica
.include $ROOT/circuits/core.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd vbn 2u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CLOCK AND ENABLES
.param fclk=8.2e6 tedge=200p
vf fd 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rf fd f 1k
ven end 0 pwl(0 0 100n 0 {100n+tedge} {vdd})
ren end en 1k
rloop en loop_en 1k

xclkgen f en vbn p pb pm qr vdd 0 clkgen
vrefs vrefs 0 0.5
rref vrefs vref 10k
xcore p pb pm qr loop_en vbn vref vint vdd 0 core

* INTEGRATOR HOLD
* The loop is open here, so VINT is held near mid-range through 100 kohm to keep the pump out of its rails.
vhold hold 0 0.55
rhold hold vint 100k

* WIRE LOADS
xwp p 0 cparasitic c=10f
xwpb pb 0 cparasitic c=10f
xwpm pm 0 cparasitic c=3f
xwqr qr 0 cparasitic c=3f

* EDGE GRID
* The solver crosses VO and QR in steps of up to 1 ns, and reading an edge between such points is off by tens of
* picoseconds. Each supply is therefore run twice, the second time with breakpoints every 10 ps around the edges of the first.
vgridpr gridpr 0 pwl(0 0 1n 0)
rgridpr gridpr 0 1k
vgridvr gridvr 0 pwl(0 0 1n 0)
rgridvr gridvr 0 1k
vgridqr gridqr 0 pwl(0 0 1n 0)
rgridqr gridqr 0 1k
vgridpf gridpf 0 pwl(0 0 1n 0)
rgridpf gridpf 0 1k
vgridvf gridvf 0 pwl(0 0 1n 0)
rgridvf gridvf 0 1k
vgridqf gridqf 0 pwl(0 0 1n 0)
rgridqf gridqf 0 1k

* DRIVER TEST CURRENT
* Zero during the transient. The DC sweep pushes it out of PB (driver high) and into P (driver low) with EN held low.
iinj pb p dc 0

* REFERENCE BRIDGE ARM
* Same segments as one bridge arm, to give R at the corner.
xra vr1 ra1 0 rsil w=0.5u l=52.1u b=9
xrb ra1 ra2 0 rsil w=0.5u l=52.1u b=9
xrc ra2 ra3 0 rsil w=0.5u l=52.1u b=9
xrd ra3 ra4 0 rsil w=0.5u l=52.1u b=9
xre ra4 ra5 0 rsil w=0.5u l=52.1u b=9
xrf ra5 ra6 0 rsil w=0.5u l=52.1u b=9
xrg ra6 ra7 0 rsil w=0.5u l=52.1u b=9
xrh ra7 0 0 rsil w=0.5u l=52.1u b=9
vr vr1 0 1

.option method=gear reltol=1e-4
.csparam supply={vdd} fclk={fclk} tedge={tedge}
.save v(p) v(pb) v(qr) v(xcore.x) v(xcore.y) v(xcore.xdet.vo) i(vr)
.control
set num_threads=1

* ON-RESISTANCE
op
let rbridge = -1/i(vr)
dc iinj 0 200u 100u
let ronn = (v(p)[2] - v(p)[0])/200u
let ronp = (v(pb)[0] - v(pb)[2])/200u
let ronmax = ronn
if ronp > ronn
  let ronmax = ronp
end
let ron = 100*ronmax/op1.rbridge
set ron = "$&ron"
set rbridge = "$&op1.rbridge"
echo "driver on-resistance: NMOS $&ronn ohm, PMOS $&ronp ohm, bridge arm $rbridge ohm"

* PATH DELAY AT BOTH SUPPLY ENDS
set good = 1
set tperiod = "$&const.fclk"
foreach vs 1.08 1.32
  alter vdd dc = $vs
  alter @vf[pulse] = [ 0 $vs 0 $&tedge $&tedge 60.77e-9 121.95e-9 ]
  alter @ven[pwl] = [ 0 0 100e-9 0 100.2e-9 $vs ]

  * EDGE GRID FROM THE FIRST RUN
  * The step is capped at 0.5 ns. With the default 1 ns cap the runs at typical and at the fast corner
  * stopped with "timestep too small".
  foreach pass 1 2
    tran 1n 2.2u 0 0.5n
    let vmid = $vs/2
    let tpr = -1
    let tcr = -1
    let tvr = -1
    let tqr = -1
    let tpf = -1
    let tcf = -1
    let tvf = -1
    let tqf = -1
    meas tran tpr when v(p)=$&vmid rise=1 td=1.5u
    meas tran tcr when v(xcore.x)=v(xcore.y) rise=1 td=$&tpr
    meas tran tvr when v(xcore.xdet.vo)=$&vmid rise=1 td=$&tcr
    meas tran tqr when v(qr)=$&vmid rise=1 td=$&tpr
    meas tran tpf when v(p)=$&vmid fall=1 td=1.5u
    meas tran tcf when v(xcore.x)=v(xcore.y) fall=1 td=$&tpf
    meas tran tvf when v(xcore.xdet.vo)=$&vmid fall=1 td=$&tcf
    meas tran tqf when v(qr)=$&vmid fall=1 td=$&tpf

    if $pass = 1
      let gindex = vector(200)
      let gpoint = floor(gindex/2)
      let godd = gindex - 2*gpoint
      if tpr > 0
        let gstart = tpr - 0.5n
        let gpwl = (1 - godd)*(gstart + 10p*gpoint) + godd*1m*(gpoint - 2*floor(gpoint/2))
        alter @vgridpr[pwl] = gpwl
      end
      if tvr > 0
        let gstart = tvr - 0.5n
        let gpwl = (1 - godd)*(gstart + 10p*gpoint) + godd*1m*(gpoint - 2*floor(gpoint/2))
        alter @vgridvr[pwl] = gpwl
      end
      if tqr > 0
        let gstart = tqr - 0.5n
        let gpwl = (1 - godd)*(gstart + 10p*gpoint) + godd*1m*(gpoint - 2*floor(gpoint/2))
        alter @vgridqr[pwl] = gpwl
      end
      if tpf > 0
        let gstart = tpf - 0.5n
        let gpwl = (1 - godd)*(gstart + 10p*gpoint) + godd*1m*(gpoint - 2*floor(gpoint/2))
        alter @vgridpf[pwl] = gpwl
      end
      if tvf > 0
        let gstart = tvf - 0.5n
        let gpwl = (1 - godd)*(gstart + 10p*gpoint) + godd*1m*(gpoint - 2*floor(gpoint/2))
        alter @vgridvf[pwl] = gpwl
      end
      if tqf > 0
        let gstart = tqf - 0.5n
        let gpwl = (1 - godd)*(gstart + 10p*gpoint) + godd*1m*(gpoint - 2*floor(gpoint/2))
        alter @vgridqf[pwl] = gpwl
      end
    end
  end
  let dvr = tvr - tcr
  let dvf = tvf - tcf
  let dqr = tqr - tpr - 1/$&const.fclk
  let dqf = tqf - tpf - 1/$&const.fclk
  if tpr < 0 | tcr < 0 | tvr < 0 | tqr < 0 | tpf < 0 | tcf < 0 | tvf < 0 | tqf < 0
    set good = 0
  end
  if dvr < 0 | dvr > 60n | dvf < 0 | dvf > 60n | dqr < -5n | dqr > 60n | dqf < -5n | dqf > 60n
    set good = 0
  end
  let path = (dvr + dvf - dqr - dqf)/2
  set path$vs = "$&path"
  echo "supply $vs V: crossing to VO $&dvr s rising, $&dvf s falling; Q to QR $&dqr s rising, $&dqf s falling"
end

if $good > 0
  let change = 1e12*abs($path1.32 - $path1.08)
  echo "ron_pct = $ron"
  echo "delay_change_ps = $&change"
else
  echo "path delay measure failed"
end
.endc
.end
