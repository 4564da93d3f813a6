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
       locked and must settle again
   * - 2
     - A band found at one temperature end may not hold at the other, once
       supply and gm drift are added, and every corner run searches afresh.
     - A bench that loads the code found at the opposite temperature and
       supply and requires lock with VINT inside 0.4 to 0.7 V.
     - not built yet, listed in ``signoff/pending``
   * - 3
     - A railed loop has a steady period, so a steady period alone would
       count it as locked. READY after 128 REF_CLK cycles could also come
       before the loop settles.
     - Lock needs a settled period, VINT inside 0.4 to 0.7 V and a mean
       VO-to-Q error near zero over both edges. READY follows LOOP_EN by 256
       REF_CLK cycles.
     - ``tools/loopmeasure.py`` and its tests, the loop rows
