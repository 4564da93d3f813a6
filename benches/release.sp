Vigmet loop release at one of eight phases of the drive period
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/vigmet.spice
.include $ROOT/benches/search_cosim.inc
.include $ROOT/benches/host.inc
.param vhost={vdd}

ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})

* DELAYED RELEASE
* LOOP_EN from the search is held back by release_step x 100 ns on the logic side, so eight
* steps cover a whole drive period at every corner. It still reaches the analog blocks through
* the kit buffer in vigmet.
.model release_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model release_delay d_buffer rise_delay={100n*release_step+100p} fall_delay=100p input_load=1f
.model release_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
arelease_in [LOOP_EN_L] [release_loop_en] release_sense
arelease release_loop_en release_loop_en_delayed release_delay
arelease_out [release_loop_en_delayed] [LOOP_EN_D] release_drive

xtop VDD 0 EN IBIAS FOUT READY F COARSE_L0 COARSE_L1 COARSE_L2 COARSE_L3 COARSE_L4 COARSE_L5 LOOP_EN_D READY_L vigmet

.control
set num_threads=1
save v(F) v(xtop.vint) v(EN) v(LOOP_EN_D) v(xtop.xcore.xdet.vo) v(xtop.QR) v(READY) vvdd#branch

* STOP 3 US AFTER READY PLUS THE DELAY
stop when v(READY) > 0.6
tran 2n 45u
let t_stop = time[length(time)-1]
if t_stop < 44.9u
  let t_end = t_stop + 3.8u
  delete all
  set t_end_text = "$&t_end"
  stop when time > $t_end_text
  resume
end

let loop_en = v(LOOP_EN_D)
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(F) v(xtop.vint) v(EN) loop_en v(xtop.xcore.xdet.vo) v(xtop.QR) vvdd#branch
.endc
.end
