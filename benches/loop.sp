Vigmet loop from enable, band search co-simulated
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/vigmet.spice
.include $ROOT/benches/search_cosim.inc

.include $ROOT/benches/host.inc
.param vhost={vdd}

ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
xtop VDD 0 EN IBIAS FOUT READY F COARSE_L0 COARSE_L1 COARSE_L2 COARSE_L3 COARSE_L4 COARSE_L5 LOOP_EN_L READY_L vigmet

.ic v(xtop.vint)=0.5

.control
set num_threads=1
save v(F) v(xtop.vint) v(EN) v(LOOP_EN_L) v(xtop.xcore.xdet.vo) v(xtop.QR) v(READY) vvdd#branch

* STOP 7 US AFTER THE LOOP CLOSES
* The loop settles within about 5 us of LOOP_EN, so the run ends before READY, which the
* measurement does not need.
stop when v(LOOP_EN_L) > 0.6
tran 2n 45u
let t_stop = time[length(time)-1]
if t_stop < 44.9u
  let t_end = t_stop + 7u
  delete all
  set t_end_text = "$&t_end"
  stop when time > $t_end_text
  resume
end

let loop_en = v(LOOP_EN_L)
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(F) v(xtop.vint) v(EN) loop_en v(xtop.xcore.xdet.vo) v(xtop.QR) vvdd#branch
.endc
.end
