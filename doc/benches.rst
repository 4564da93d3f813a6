Benches
=======

Most benches are plain ngspice decks under ``benches/``, run by ``signoff``
at the corners of the specification. The loop-level decks share the host
model in ``benches/host.inc`` (supply through 1 ohm with 200 pF of
decoupling, 2 uA bias with 20 Mohm of output resistance, EN through 1 kohm,
a 24 MHz REF_CLK with 0.5 ns edges through 100 ohm) and the co-simulated
band search in ``benches/search_cosim.inc``. Three benches are commands that
simulate the cells that signoff supplies through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``: ``lockpoint``, ``lockpoint_supply`` and ``loop_model``.

.. list-table::
   :header-rows: 1
   :widths: 16 44 24

   * - Bench
     - What it does
     - Figures
   * - ``lockpoint``
     - clkgen and core from a bench clock with 0.2 ns edges through 1 kohm,
       LOOP_EN high, VINT held at 0.55 V through 1 kohm. Each trial settles
       three drive periods and averages the pump current over the fourth.
       Secant steps, then regula falsi once the zero is bracketed, until the
       bracket is within 0.05 %. Trials run with ``chgtol=1e-17``.
     - lock_found, f_lock_mhz, stable_slope, f_rc
   * - ``lockpoint_supply``
     - the lock point at 1.08 V and 1.32 V at 27 C, to 0.01 %, with
       ``reltol=1e-4 chgtol=1e-16``. The reading's slope comes from the
       bridge arm's R and C at 17 C and 37 C.
     - sensitivity_c_per_v, f_108_mhz, f_132_mhz, rc_tc_ppm
   * - ``loop_model``
     - simulates ppf, clkgen and core, gm and cco at the corner and sample,
       fits the model's parameters and runs the loop model in Icarus with
       the real band search: lock from EN in a 60 us run, then the release,
       re-enable, recovery, band-hold and supply-step cases (nominal corners
       only). The PFD reset delays come from the core's UP and DN pulses
       below lock, and the pump's charge per pulse from pulses of that
       width. Tuning points are offsets from the measured VREF. The ring's
       lag behind its current is fitted to the F edges after each step of
       the sweeps, as a time constant that grows as F falls.
     - lock_time_us, overshoot_pct, vint_lock_v, update_gain, divider_ok,
       locked, reset_up_ns, reset_dn_ns, pair_charge_fc and the case
       figures
   * - ``loop``
     - whole circuit from EN, band search co-simulated, stops 7 us after
       LOOP_EN
     - locked, lock_time_us, period_ns, fout_mhz, vint_lock_v,
       overshoot_pct, idd_ua
   * - ``supply``
     - locks at 1.08 V, steps VDD to 1.32 V in about 0.2 ns, reads the
       period in both
     - sensitivity_c_per_v, period_low_ns
   * - ``release``
     - as ``loop``, with LOOP_EN held back by 0 to 700 ns on the logic side
     - as ``loop``
   * - ``reenable``
     - locks, drops EN for 1 us, and locks again
     - as ``loop``
   * - ``startup``
     - VDD ramp with EN low, then EN, with gm, cp and cco, and a second ring
       with VINT held at 0 V
     - started, f_mhz, floor_started, floor_f_mhz
   * - ``cp``
     - UP and DN currents through the core's own ports over VINT 0.4 to
       0.7 V
     - mismatch_pct, iup_ua, idn_ua
   * - ``cp_charge``
     - the pump alone: ten 20 ns UP and ten DN pulses through kit buffers
       into VINT held at 0.55 V, at 1.08 V and 1.32 V
     - excess charge per pulse on each side at both supplies,
       shift_change_ps
   * - ``offset``
     - slow differential ramp at the bridge drive, both directions
     - offset_mv, hysteresis_mv
   * - ``det_polarity``
     - drive below and above lock, UP and DN on both edges, and edges whose
       partner never comes
     - polarity_ok, missed_edge_ok and four pulse widths
   * - ``detpath``
     - clkgen and core from an 8.2 MHz clock, at 1.08 V and 1.32 V, each
       supply run twice, the second time with breakpoints every 10 ps for
       1 ns around each edge of the first
     - ron_pct, delay_change_ps
   * - ``cco_range``
     - gm and cco at the ends of the code and VINT ranges, and at the preset
     - fmax_mhz, fmin_mhz, F at the preset at codes 0 and 63, vpreset
   * - ``tuning``
     - gm and cco at a fixed code, VINT 0.4, 0.5 and 0.7 V
     - ratio_low, ratio_high, step_pct, f_mhz

The measurements in ``tools/loopmeasure.py``, ``tools/lockpoint.py``,
``tools/loopmodel.py`` and ``tools/model_bench.py`` have their tests under
``tests/``.

CPU time
--------

The times below are seconds of wall time for one run, from the file times of
each run folder of the ``signoff run`` in the clean clone of ``.ci/run``,
with eight simulations at a time on 8 cores and nothing else on the
machine. A range covers the two temperature ends, and the
``release`` figures cover its eight phases. Runs that ngspice stopped with
"timestep too small" are included as they ran. The file times also count
any wait between writing a run's deck and starting it, which is why
``release`` and ``reenable`` show more than their 6-minute limit, so those
two rows are upper bounds only.

.. list-table::
   :header-rows: 1
   :widths: 18 22 26 22

   * - Bench
     - tt
     - slow
     - fast
   * - ``cp``
     - 46 to 52
     - 49 to 57
     - 42 to 46
   * - ``cp_charge``
     - 5
     - 5
     - 5
   * - ``offset``
     - 7
     - 9 (7 to 9 a sample)
     - 8
   * - ``det_polarity``
     - 129
     - 128
     - 139
   * - ``detpath``
     - 258
     - 260
     - 230
   * - ``tuning``
     - 51 to 65
     - 61 to 80
     - 41 to 45
   * - ``cco_range``
     -
     - 108
     - 77
   * - ``startup``
     - 74 to 78
     - 56 to 62
     - 88 to 93
   * - ``lockpoint``
     - 203 to 210
     - 198 to 207 (150 to 433 a sample)
     - 205 to 212
   * - ``lockpoint_supply``
     - 839
     -
     -
   * - ``loop_model``
     - 257 to 263
     - 219 to 236 (138 to 177 a sample)
     - 208 to 272
   * - ``loop``
     - 61 to 177
     - 41 to 70 (30 to 307 a sample)
     - 38 to 75
   * - ``release``
     -
     - 416 to 472
     - 455 to 526
   * - ``reenable``
     - 695
     -
     -
   * - ``supply``
     - 245
     -
     -

The whole ``.ci/run`` took 39 minutes of wall time (2,326 s) on 8 cores,
2,213 s of it in the spec check and 55 s in the planted fault, and ended
SIGNOFF OPEN with every failing row on the open list. ``lockpoint_supply``
is the longest single bench and sets the end of the spec check. The whole-loop
decks stopped with "timestep too small" between 1.58 and 6.76 us at every
corner and sample, the release deck at 2.92 us (slow) and 3.72 us (fast)
in every phase, the re-enable deck at 4.85 us and the supply deck at
4.39 us. None reached its 6-minute limit.

Crossings
---------

``make -j4 crossings`` runs ``cp``, ``offset``, ``detpath``, ``tuning``,
``startup`` and ``lockpoint`` once at four crossings of the specification's
ranges, from ``crossings/vigmet.toml``. All figures are from the schematic
of the present design. ``tuning`` ran before the detector and the pump
were last changed, which it does not simulate; the other benches ran on
the present blocks.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13

   * - Figure
     - ss, 1.08 V, -40 C, typical R and C
     - ff, 1.08 V, 125 C, high R and C
     - ss, 1.08 V, 125 C, high R and C
     - ff, 1.32 V, -40 C, low R and C
   * - cp mismatch (%)
     - 0.46
     - 0.75
     - 1.00
     - 0.27
   * - driver on-resistance (%)
     - 0.070
     - 0.033
     - 0.043
     - no figure (ngspice stopped)
   * - detection delay change (ps)
     - 37 (missed)
     - 37.5 (missed)
     - 8.5
     - no figure: ngspice stopped detpath with "timestep too small" at 1.21 us
   * - hysteresis (mV)
     - 0.054
     - 0.121
     - 0.003
     - 0.002
   * - F(0.4 V)/F(0.5 V), F(0.7 V)/F(0.5 V), step (%)
     - 0.241, 2.53, 1.40
     - 0.499, 1.857 (missed), 1.06
     - 0.453, 2.01, 1.26
     - 0.360, 6.85, 1.57
   * - start-up, and F on the floor current (MHz)
     - started, 0.62
     - started, 1.13
     - started, 0.58
     - started, 0.73
   * - lock point (MHz)
     - 10.170
     - 4.997
     - 5.006
     - 12.778

Every block worked at every crossing. The two misses and the stopped run
stand in ``signoff/pending`` as crossing items. F(0.7 V)/F(0.5 V) falls
short at the fast MOS corner at 1.08 V and 125 C because VREF is a share of
VDD, so at 1.08 V the 0.5 V point sits further up the pair's curve than
at the fast corner's 1.32 V (2.75 there). The detection delay misses are
those of the corners (Detector, design notes).

Design runs on the restoring ngspice build
------------------------------------------

These runs used the build of ngspice-45 that restores the last accepted
solution after a rejected step. They are design runs, never sign-off.

Closed-loop reference of the present design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop deck as committed (search co-simulated, ``tools/loopmeasure.py``)
was run on this build with ``signoff sim CONFIG loop --corner C --samples 0
--at temp=T`` (and ``--at vdd=V`` at typical), where CONFIG is a scratch
configuration outside ``signoff/`` that includes ``signoff/vigmet.toml`` and
sets ``patience = 15``. At the slow corner at -40 C and the fast corner at
125 C the deck's end was moved to 27 us after LOOP_EN (about EN + 39 us),
because the committed deck ends while the loop is still pulling. Each run
took 10 to 35 minutes of wall time. F locked is the mean over a settled
window with no kick, and the lock point is that of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 16 12 10 10

   * - Corner
     - lock from EN (us)
     - F locked (MHz)
     - lock point (MHz), closed less held
     - VINT (V)
     - supply (uA)
     - overshoot
   * - tt, 1.2 V, 27 C
     - 16.48
     - 8.048
     - 8.043, +0.06 %
     - 0.501
     - 75.2
     -
   * - tt, 1.08 V, 27 C
     - 13.3
     - 8.050, 7 periods, not settled
     - 8.0436, +0.08 %
     - 0.451
     - 70.1
     -
   * - tt, 1.32 V, 27 C
     - 13.1
     - 8.036, still rising
     - 8.0418, -0.07 %
     - 0.555
     - 79.5
     -
   * - slow, -40 C, long run
     - 21.7
     - 12.852
     - 12.837, +0.11 %
     - 0.484
     - 82.4
     - 0.25 %
   * - slow, 125 C, long run
     - 16.0, then a kick at 36 us
     - 7.764
     - 7.761, +0.03 %
     - 0.446
     - 66.8
     -
   * - fast, 125 C, long run
     - 29.6
     - 5.009, still falling slowly
     - 5.000, +0.18 %
     - 0.486
     - 76.4
     - 7.1 %

- The committed deck ends 7 us after LOOP_EN and printed locked = 0 at the
  slow corner at -40 C and the fast corner at 125 C, where the loop locked
  later within 40 us of EN. The search lands at 8.1 to 8.3 MHz at every
  corner, so the loop alone pulls F by +54 % to -38 % there.
- A locked loop took a kick four times in these runs: VINT stepped by 7 to
  10 mV within one drive period and F moved by up to 4 % for about 5 us.
  Mismatch samples 1 and 2 at the slow corner at 125 C, run to about
  EN + 39 us, kicked every few microseconds; sample 1 never locked and
  sample 2 locked at 36.9 us. At -40 C both locked (24.4 and 21.8 us).
- The same deck with ``.option reltol=1e-4 chgtol=1e-16`` at the slow
  corner at 125 C settled to 7.7688 MHz with no kick, and samples 1 and 2
  there locked with no kick, so the kicks and the wander come from the
  deck's default tolerances in every run tried. At that tolerance d_cosim
  printed "time reversal ... in Icarus Shim VPI" during the search, which
  voids the run for sign-off.
- The supply deck at typical drops F to 3.4 MHz (43 %) at the step from
  1.08 V to 1.32 V, because VREF is a share of VDD, and the loop needs
  about 16 us to settle again. With its 10 us after the step it read
  5.2 C/V, with 24 us 0.34 C/V.
- READY rose 256 REF_CLK cycles after LOOP_EN, at 23.6 us at the fast
  corner at 125 C, with F still 2 % below its final value.

- The release deck at the slow corner at -40 C with LOOP_EN held back
  400 ns (``--at release_step=4``), same configuration: locked 22.1 us
  after EN at 12.852 MHz with VINT at 0.487 V, 0.07 % overshoot and
  82.5 uA of supply current (``build/design/restore3``).
- The re-enable deck at typical, 27 C, same configuration: the loop
  locked at 8.044 MHz about 18 us after EN, took a kick at 22 us, searched
  again after EN was toggled at 24.4 us and locked again at 8.06 MHz by
  about 41 us. A second kick at 47 us (VINT up 6 mV, F up 4 %) was still
  settling when the deck ended at 51 us, so the bench printed locked = 0.
  The supply drew 76.3 uA at the end.

Earlier runs
~~~~~~~~~~~~

- The loop bench at typical, 27 C, on the present design, with the same
  command as the run below and a scratch configuration in
  ``build/design/restore2``: it ran
  to its end at 20.8 us in about 30 minutes of wall time. The loop locked
  16.48 us after EN with FOUT at 8.048 MHz, a period spread of 0.068 %
  and VINT at 0.501 V, and the supply drew 75.2 uA against 70 uA. The
  lock point at typical from ``lockpoint_supply`` is 8.0436 MHz at 1.08 V
  and 8.0418 MHz at 1.32 V, so the closed loop and the lock point agree
  within 0.06 %. VINT moved only 2 mV from its preset to the lock, too
  little for the bench to judge an overshoot. The restoring build also
  printed one "Too many iterations without convergence" when LOOP_EN
  rose and carried on.
- The loop bench at typical, 27 C, on an earlier design:
  ``PATH=$PWD/../shared/tools/ngspice-restore/bin:$PATH signoff sim
  build/design/restore/vigmet-restore.toml loop --corner tt --samples 0
  --at temp=27`` with a scratch configuration that includes
  ``signoff/vigmet.toml`` and sets ``patience = 12``. It ran to its end at
  20.4 us in about 50 minutes of wall time on a loaded machine. The search
  closed the loop at 13.4 us with F at 8.1 MHz. VINT then fell from 0.517
  to 0.466 V and F to about 4.4 MHz, and at 20.4 us VINT was back at
  0.525 V and F at 8.4 MHz, so the loop had not settled 7 us after
  LOOP_EN. The supply drew 48 to 63 uA before and after LOOP_EN.
- The first cut's gm, cco and clkgen at code 32 and the first cut's top
  level with LOOP_EN at 4 us, run to 6.5 us (175 CPU s), to see why the
  model does not reproduce the first cut's closed loop. P toggled 183 to
  331 ns apart against 435 ns.
- The first cut's gm, cco and clkgen at code 32, with its bridge and
  detector as load and VINT held through 1 kohm at eleven levels from
  0.38 to 0.90 V, at tt, 1.2 V, 27 C, with ``tran 2n`` as in the first
  cut's closed-loop run (scratch decks in a worktree of the first cut,
  ``signoff sim CONFIG fcdiv_NNN --corner tt --samples 0 --at temp=27``).
  ngspice-45 stopped every one of them between 0.60 and 3.04 us, and the
  restoring build carried each to its end in 135 to 218 CPU s. The
  counter advanced 1.74 to 2.42 states a rising F edge, against one, at
  every level from 2.46 to 17.6 MHz, and the same deck with ``tran 0.2n``
  divided by four exactly at 0.38, 0.52 and 0.80 V (180 to 490 CPU s).
  At 0.52 V a 1 ns step gave 1.47 states a rising edge and a 0.5 ns step
  1.24. The patterns are typed into the first cut's case, one band per
  level (Loop model, design notes).
- The first cut's closed-loop deck (its top level at code 32 through the
  kit buffers, EN at 1 us, LOOP_EN_L at 4.0, 4.1 or 4.2 us,
  ``tran 2n 20u``) in the same worktree, with VINT, F, P, PM, QR, VO, UP,
  DN, the four PFD flip-flops and the counter saved. Each reached 20 us in
  146 to 162 CPU s. None repeated the documented swing to 0.89 V. The
  ring stopped and restarted twice, not at all and once, and stopped for
  good 3.2, 1.9 and 2.0 us after LOOP_EN with VINT at 0.031, 0.000 and
  0.301 V. ``tests/cases/first_cut_rerun.table`` holds the three runs read
  every 0.5 us (Loop model, design notes).
