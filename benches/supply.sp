Vigmet reading at 1.08 V and after a step to 1.32 V
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/vigmet.spice
.include $ROOT/benches/search_cosim.inc
.include $ROOT/benches/host.inc
.param vhost=1.08

ven en_source 0 pwl(0 0 1u 0 1.002u 1.08)
xtop VDD 0 EN IBIAS FOUT READY F COARSE_L0 COARSE_L1 COARSE_L2 COARSE_L3 COARSE_L4 COARSE_L5 LOOP_EN_L READY_L vigmet

.control
set num_threads=1
save v(F) v(READY)

* LOCK AT 1.08 V
stop when v(READY) > 0.54
tran 2n 60u
let t_low = time[length(time)-1] + 1u
let t_step = t_low + 2.2u
delete all
set t_text = "$&t_step"
stop when time > $t_text
resume

* STEP TO 1.32 V IN ABOUT 0.2 NS
* The step lands at an arbitrary phase of the drive, which is the case where a stray VO edge
* could hold the loop at a rail.
alter vvdd dc = 1.32
let t_high = t_step + 10u
let t_end = t_high + 2.2u
delete all
set t_text = "$&t_end"
stop when time > $t_text
resume

* PERIOD OVER 16 F CYCLES IN EACH WINDOW
meas tran period_low trig v(F) val=0.54 td=$&t_low rise=1 targ v(F) val=0.54 td=$&t_low rise=17
meas tran period_high trig v(F) val=0.66 td=$&t_high rise=1 targ v(F) val=0.66 td=$&t_high rise=17

* READING CHANGE
* The locked period follows R C, and rsil's temperature coefficient of 3.1e-3 /K (the C's is
* about 1000 times smaller) turns a period ratio into degrees.
let shift_c = ln(period_high / period_low) / 3.1e-3
let sensitivity = abs(shift_c) / 0.24
let period_low_ns = period_low * 1e9
echo "period_low_ns = $&period_low_ns"
echo "sensitivity_c_per_v = $&sensitivity"
.endc
.end
