Vigmet enable toggled while locked, band search and lock again
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/vigmet.spice
.include $ROOT/benches/search_cosim.inc
.include $ROOT/benches/host.inc
.param vhost={vdd}

ven en_source 0 dc 0
xtop VDD 0 EN IBIAS FOUT READY F COARSE_L0 COARSE_L1 COARSE_L2 COARSE_L3 COARSE_L4 COARSE_L5 LOOP_EN_L READY_L vigmet

.control
set num_threads=1
save v(F) v(xtop.vint) v(EN) v(LOOP_EN_L) v(xtop.xcore.xdet.vo) v(xtop.QR) v(READY) vvdd#branch
let en_high = @vvdd[dc]

* FIRST ENABLE
stop when time > 1u
tran 2n 90u
alter ven dc = en_high
delete all

* EN LOW FOR 1 US ONCE READY
stop when v(READY) > 0.6
resume
let t_off = time[length(time)-1] + 1u
alter ven dc = 0
delete all
set t_text = "$&t_off"
stop when time > $t_text
resume
alter ven dc = en_high
delete all

* SECOND LOCK
stop when v(READY) > 0.6
resume
let t_end = time[length(time)-1] + 3u
delete all
set t_text = "$&t_end"
stop when time > $t_text
resume

let loop_en = v(LOOP_EN_L)
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(F) v(xtop.vint) v(EN) loop_en v(xtop.xcore.xdet.vo) v(xtop.QR) vvdd#branch
.endc
.end
