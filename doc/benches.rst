Benches
=======

Every bench is a plain ngspice deck under ``benches/``, run by ``signoff`` at
the corners of the specification. The loop-level decks share the host model in
``benches/host.inc`` (supply through 1 ohm with 200 pF of decoupling, 2 uA bias
with 20 Mohm of output resistance, EN through 1 kohm, a 24 MHz REF_CLK with
0.5 ns edges through 100 ohm) and the co-simulated band search in
``benches/search_cosim.inc``.

.. list-table::
   :header-rows: 1
   :widths: 14 40 24

   * - Bench
     - What it does
     - Figures
   * - ``loop``
     - whole circuit from EN, band search co-simulated, stops 7 us after LOOP_EN
     - locked, lock_time_us, period_ns, fout_mhz, vint_lock_v, overshoot_pct, idd_ua
   * - ``supply``
     - locks at 1.08 V, steps VDD to 1.32 V in about 0.2 ns, reads the period in both
     - sensitivity_c_per_v, period_low_ns
   * - ``release``
     - as ``loop``, with LOOP_EN held back by 0 to 700 ns on the logic side
     - as ``loop``
   * - ``reenable``
     - locks, drops EN for 1 us, and locks again
     - as ``loop``
   * - ``startup``
     - VDD ramp with EN low, then EN, with gm, cp and cco
     - started, f_mhz
   * - ``cp``
     - UP and DN currents through the core's own ports over VINT 0.4 to 0.7 V
     - mismatch_pct, iup_ua, idn_ua
   * - ``offset``
     - slow differential ramp at the bridge drive, both directions
     - offset_mv, hysteresis_mv
   * - ``det_polarity``
     - drive below and above lock, UP and DN on both edges
     - polarity_ok and four pulse widths
   * - ``detpath``
     - clkgen and core from an 8.2 MHz clock, at 1.08 V and 1.32 V
     - ron_pct, delay_change_ps
   * - ``cco_range``
     - gm and cco at the ends of the code and VINT ranges
     - fmax_mhz, fmin_mhz
   * - ``tuning``
     - gm and cco at a fixed code, VINT 0.4, 0.5 and 0.7 V
     - ratio_low, ratio_high, step_pct, f_mhz

The lock measurement is ``tools/loopmeasure.py``, tested by
``tests/test_loopmeasure.py``. Lock needs a settled period over the last
2 us, VINT inside 0.4 to 0.7 V, and a mean VO-to-QR error over both edges
within 5 % of the drive period.

CPU time
--------

The times below are seconds for one run of one deck on the schematic. Columns
tt, slow and fast are the wall time of ``signoff sim BENCH --corner C
--samples 0`` on an otherwise quiet 8-core machine. That command runs the
temperature ends of a row in parallel, so the figure is close to the CPU time
of its longest single run. The last two columns are CPU seconds of *scratch*
runs with the same kit libraries, made while the blocks were designed. They
were taken with the first cut of the detector (``det_polarity``, ``detpath``,
``offset``) and with the charge pump before its last bias change (``cp``), so
they show the size of a run, not a figure of the present design.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16

   * - Bench
     - tt
     - slow
     - fast
     - slow, 125 C (scratch)
     - fast, -40 C (scratch)
   * - ``offset``
     - 15
     - 20
     - 14
     - 15
     - 17
   * - ``det_polarity``
     - 64
     - 97
     - 45
     - 51
     - 71
   * - ``detpath``
     - 135
     - 181
     - 93
     - 138
     - 139
   * - ``cp``
     - 47
     - 57
     - 42
     - 42
     - 50
   * - ``startup``
     - 163
     - 173
     - 174
     -
     -
   * - ``cco_range``
     - 91
     - 120
     - 64 (no figure)
     -
     -
   * - ``tuning``
     - 165
     - 175
     - 121
     -
     -
   * - ``loop``
     - 176 (stopped at 4.0 us)
     -
     -
     -
     -

The whole ``.ci/run`` in a clean clone took 34 and 35 minutes on 8 cores
in two runs (258 and 268 CPU minutes), with every whole-loop run stopping between 2 and
14 us (the loop, release, re-enable and supply benches, 45 runs in all).

The loop bench has a budget of 6 CPU minutes at the typical corner. No
whole-loop run has reached lock yet. With the internal step held to 0.2 ns a
run cost about 2.4 CPU minutes for each simulated microsecond, and with a 1 ns
step about 43 CPU seconds for each microsecond, so a 25 us run would take about
18 minutes even once it runs to the end.
