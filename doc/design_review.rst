Design review
=============

The plan was read against the specification by readers who had no part in it.
They worked concrete cases by hand and reported only faults they could show.
Nothing was simulated in the review itself. The table keeps each finding, its
fix in the plan, and the bench or row that now covers it.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The falling-edge PFD compared VO with QB, half a period away from VO's
       falling edge. At typical lock one output stayed high for 215 ns of
       every 430 ns period and no VINT gave zero net charge.
     - serious
     - The falling-edge PFD compares the falling edges of VO and Q. UP is
       asserted when VO leads Q, because an early crossing means a slow CCO.
     - ``det_polarity`` row (four cases), ``function_typical``,
       ``function_corners``
   * - 2
     - Two edges of one frequency pair up in two stable ways. At the slow
       corner at -40 C the wrong pairing gave a 331-degree DN pulse each cycle
       and VINT reached the rail in 5 us.
     - serious
     - Both PFDs stay in reset until LOOP_EN. The rising-edge PFD is released
       by the next P rising edge and the falling-edge PFD by the next P
       falling edge.
     - ``release_phase`` row, eight release phases at the slow and fast
       corners, and ``lock_mismatch``
   * - 3
     - A driver on-resistance of 1 % of R gave 5.5 C/V of supply
       sensitivity on its own, and 2 mV of hysteresis added 0.4 C/V.
     - serious
     - Drivers at most 0.1 % of R at 1.08 V, hysteresis at most 1 mV, and the
       detection delay less its Q-side replica within 20 ps over the supply
       range.
     - ``driver_resistance``, ``hysteresis`` and ``detection_delay_change``
       rows, ``supply_sensitivity``
   * - 4
     - The square-wave lock point is 14 % above the sinusoidal one, so the
       slow corner at -40 C needed 15.2 MHz from a CCO sized for 14 MHz.
     - serious
     - Frequency plan from the square-wave lock point, R = 57 kohm, CCO top
       at least 16 MHz at the slow corner cold, search target from the
       typical lock at 27 C.
     - ``cco_top`` and ``cco_bottom`` rows, ``function_corners``
   * - 5
     - The fine range was set over a fixed VINT window and not against the
       searched point, so the slow corner at -40 C needed VINT = 0.77 V.
     - serious
     - VINT is preset to 0.50 V for the search. At a fixed code F(0.4 V) is
       at most 0.55 F(0.5 V) and F(0.7 V) at least 1.9 F(0.5 V), with band
       steps of at most 3 %.
     - ``tuning_low``, ``tuning_high``, ``band_step`` and ``vint_window``
       rows
   * - 6
     - With EN as the only reset, a supply ramp with EN high left the search
       on its last step with a low code, and READY rose on a dead loop.
     - serious
     - EN must stay low until VDD is in range. The search reset is released
       on REF_CLK through two flip-flops.
     - ``startup`` row, the Icarus reset test, ``reenable`` row
   * - 7
     - The bridge draws 0.88 VDD/R, which is 21 uA at 50 kohm and not the
       11 uA first booked.
     - moderate
     - R = 57 kohm and 19 uA booked for the bridge, 50 uA in all.
     - ``supply_current``
   * - 8
     - The error budget was a root sum square, while the row is mean plus and
       minus three sigma at each corner.
     - moderate
     - Systematic shares add and random shares add as a root sum square,
       1.15 C plus 0.43 C.
     - ``temperature_error`` (model, not built yet)
   * - 9
     - With kit flip-flops the loop is about 400 devices and CI would take
       30 to 55 minutes.
     - moderate
     - Hand-written flip-flops in clkgen and the PFDs, loop runs that stop
       3 us after READY.
     - CPU times in ``doc/benches.rst``

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A fast supply step couples into the bridge and adds one VO edge after
       Q's edge. The rising-edge PFD then holds UP until the next Q edge, and
       the loop settles at the rail with READY high, because VO and Q keep one
       frequency and no cycle slip corrects it.
     - The rising-edge PFD is held in reset during every P-low half cycle and
       the falling-edge PFD during every P-high half cycle, so a stray edge
       holds UP or DN for at most a quarter period.
     - the ``supply`` bench steps VDD from 1.08 V to 1.32 V in about 0.2 ns while
       locked and must settle again (stopped by ngspice), and
       ``model_supply_step`` on the model
   * - 2
     - A band found at one temperature end may not hold at the other, once
       supply and gm drift are added, and every corner run searches afresh.
     - A bench that loads the code found at the opposite temperature and
       supply and requires lock with VINT inside 0.4 to 0.7 V.
     - ``model_band_hold`` on the model (open, listed in ``signoff/pending``)
   * - 3
     - A railed loop has a steady period, so a steady period alone would
       count it as locked. READY after 128 REF_CLK cycles could also come
       before the loop settles.
     - Lock needs a settled period, VINT inside 0.4 to 0.7 V and a mean
       VO-to-Q error near zero over both edges. READY follows LOOP_EN by 256
       REF_CLK cycles and can come before the loop settles at the fast
       corner, so the README has the host count FOUT from 40 us after EN.
     - ``tools/loopmeasure.py`` and its tests, the loop rows (the lock-time
       rows for the 40 us)

Review of the first cut
-----------------------

The first cut was read as a designer would read it and its benches were run
again at typical. Its whole-loop deck was also run on a build of ngspice-45
that restores the last accepted solution after a rejected step, to see what
the loop itself does. A further reading of the revised plan worked cases by
hand from the first-cut netlists (findings 17 to 24). No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Every whole-loop transient stops with "timestep too small" 1.5 to
       14 us after EN. A Newton step in PSP103, which has no limiting, runs
       away to about 1e79 V during a latch cascade, and ngspice-45 retries
       from that iterate instead of the last accepted solution.
     - serious (simulator)
     - The whole-loop benches stay with reasons that start with 'tool:'.
       Lock is shown on transistors by the lock-point bench and the loop's
       dynamics by the model with parameters from transistor runs.
     - ``lock_point`` rows at every corner, both temperature ends and over
       mismatch; the model's rows
   * - 11
     - With the code fixed and the loop closed, VINT fell below the gm
       threshold, the ring stopped, both PFDs froze and VINT never came back.
     - serious
     - A floor current in gm keeps the CCO running at any VINT.
     - the ``startup`` bench's ``floor_started`` figure (a ring with VINT
       held at 0 V, printed at every corner, no row of its own yet) and the
       ``model_recovery`` row
   * - 12
     - After the loop closed 10 % fast, VINT swung between 0.17 and 0.89 V
       for 15 us, because a PFD output whose partner missed its window held
       the pump for up to half a drive period (about 0.27 V on C_INT).
     - serious
     - Each PFD pulse equals the timing error, and a flip-flop whose partner
       never comes is cleared at the end of its PM half period. The loop is
       designed on the model with those windows.
     - ``det_missed_edge`` row, ``model_lock_time`` and ``model_overshoot``
   * - 13
     - The detector had no latch. Crossing to VO took 14 ns and its change
       from 1.08 V to 1.32 V, less the replica's, was 342 to 722 ps, or 6 to
       12 C/V.
     - serious
     - Preamplifier with a gain of at least 10 and a latch armed during the
       PM half period that holds the crossing, with a replica of the latch
       and buffer on the Q side.
     - ``detection_delay_change``, ``hysteresis``, ``detector_offset``,
       ``lock_point_supply``
   * - 14
     - The gm gave (VINT - VGS)/R, so F(0.4 V)/F(0.5 V) was 0.46 to 0.94 and
       F(0.7 V)/F(0.5 V) 1.42 to 2.32 over the corners.
     - serious
     - A degenerated pair between VINT and the preset reference, so F at
       the preset depends on the code alone.
     - ``tuning_low``, ``tuning_high``, ``band_step``
   * - 15
     - The ring did not start at the fast corner at 125 C at the lowest code.
     - serious
     - The CCO starts from the floor current alone at every corner.
     - ``startup``, ``cco_bottom`` and the ``floor_started`` figure
   * - 16
     - A whole-loop run cost 57 CPU s per simulated microsecond and the
       16-period search gate made a run to lock about 24 CPU minutes.
     - moderate
     - An 8-period gate, and the closed-loop sweeps run on the model.
     - CPU times in ``doc/benches.rst``
   * - 17
     - A pair balanced at the preset plus a floor of a fifth of the preset
       current gives at most 1.8 times the preset current, and F grows about
       as I to the power 0.8, so F(0.7 V)/F(0.5 V) stays below 1.6.
     - serious
     - The pair balances above the preset, so the current at 0.7 V is at
       least 2.6 times the current at the preset with the floor counted.
     - ``tuning_high``
   * - 18
     - The UP source node rose to VDD between pulses and dumped about 3 fC
       at each turn-on against 1.5 fC on the DN side, which moves the lock by
       about 270 ps from 1.08 V to 1.32 V.
     - serious
     - Both currents run all the time and are steered between VINT and an
       idle node held at VINT by a follower.
     - ``cp_charge`` bench (charge per pulse at both supply ends),
       ``lock_point_supply``
   * - 19
     - With VINT held, a lock point keeps the dual crossing's cancellation,
       but in the loop the CCO moves between the two updates and keeps about
       0.45 g times the offset's timing error (0.6 C at g = 0.8).
     - serious
     - Per-update gain at most 0.1 at every corner. Each lock-point trial
       settles the bridge for three drive periods and averages whole
       periods.
     - ``model_update_gain``, ``lock_point``
   * - 20
     - A linear model with the first cut's gains settles in about ten
       pulses, while the first cut's own loop swung for 15 us, so such a
       model would have passed a loop that does not settle.
     - serious
     - The model must reproduce the first cut's closed-loop run from the
       first cut's parameters before it stands in for the loop.
     - the model's first-cut tests in ``make test``: the documented run
       (a listed miss, since the same deck rerun does not repeat its swing)
       and the deck's rerun at three LOOP_EN times
   * - 21
     - A lock-point run costs 4 to 8 CPU minutes, so its 28 runs add about
       3.5 CPU hours to CI.
     - serious (budget)
     - CI runs every locked row within 120 minutes. Longer sets are make
       targets with recorded results.
     - CI wall time in ``doc/benches.rst``
   * - 22
     - At the fast corner at 125 C the first ring did not start at code 32
       with VINT = 0.4 V, so a floor of a fifth of the preset current would
       not restart it either.
     - moderate
     - The ring starts from the floor alone at that corner.
     - the ``floor_started`` figure at the fast corner
   * - 23
     - The preset reference turned off when LOOP_EN rose, while the gm pair
       needs it as long as the loop runs.
     - moderate
     - The reference moves into gm and stays on while EN is high. The pump's
       follower buffers it for the preset.
     - ``tuning``, ``lock_point``
   * - 24
     - With 23.4 counts at the target the landing is 5.4 % low to 1.8 % high,
       and the search still counted 16 periods.
     - moderate
     - An 8-period gate with the two-sided landing inside the fine range.
     - the band search's Icarus test (``landing_two_sided`` and the
       landing checks at both band ends)
