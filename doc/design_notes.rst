Design notes
============

Each entry is a failure met while building the blocks, with its cause and
the fix, or the state it was left in. Figures are from the schematic unless
an entry says otherwise.

Polyphase filter
----------------

- The loaded bridge locked at f RC = 0.098 in simulation, not at the 0.105 of
  the square-wave estimate, so 0.9 pF put typical lock at 1.94 MHz. The bridge
  capacitor was reduced to 0.846 pF (23.7 um square cap_cmim) to keep
  2.04 MHz at 27 C.
- The detector's input filter lowered every lock point by 5 to 6.5 %. The
  bridge and load capacitors were cut to 23 um squares (about 0.80 pF).
  The typical lock at 27 C was 7.92 MHz before the filter with 23.7 um
  (``lockpoint``, ``build/design/int/lp_tt27``) and is 7.85 MHz with the
  filter and 23 um (``lockpoint_supply`` at 1.08 V). The replica's ramp slope had been set
  against the 23.7 um bridge, and with the faster bridge edge
  ``detpath`` at the slow corner read 72 ps against 21.5 ps before. The
  replica's ramp was then rebuilt against the 23 um bridge (Detector).

Detector
--------

- A cross-coupled load on the preamplifier collapsed the off side to VSS, and
  its positive feedback cut the bandwidth, giving 6 to 20 ns from crossing to
  VO. The detector now has no latch: a PMOS pair in weak inversion (8/1 um)
  with narrow, long NMOS diode loads feeds a current-mode comparator and three
  inverters.
- With the input common mode at VDD/2, the PMOS pair leaves its tail under
  0.1 V at 1.08 V, and in triode at the slow corner cold. An NMOS follower
  level shift was slower and broke the Q-side replica, so it was reverted.
- In the lag case at the slow corner hot and the fast corner cold, the slow VO
  edge crossed the PFD gate thresholds at different times. The UP flip-flop
  fired, was reset with DN, re-armed and fired again 2.6 ns later, and then
  held UP until PM fell. Each PFD flip-flop now fires once and holds until the
  phase reset (the rising-edge PFD is reset while PM is low, the falling-edge
  PFD while PM is high), and UP and DN are formed by AOI gates from both
  flip-flops of each PFD. The ``det_polarity`` row covers it.
- The first cut's offset was -23 and +17 mV at three sigma over ten seeds at
  the slow corner, because second-stage mismatch was divided only by a
  preamplifier gain of about 1.5. Short loads (L = 1 um) gave 5.1 mV sigma,
  and 0.4 uA bleeds into the loads 6.5 mV. The present sizes give a mean of
  -0.27 mV and a sigma of 3.36 mV over 20 seeds at the slow corner.
- The slope-dependent part of the detection delay changes by 340 to 730 ps
  from 1.08 V to 1.32 V, against 20 ps. About 14 mV of input is needed to move
  VO and the crossing slope scales with VDD, and the replica, driven rail to
  rail by Q, cannot follow it. Open, with no fix found within the current
  budget.

- The repaired detector has a three-stage PMOS preamplifier with rhigh loads
  (gain 15.6 at typical, 10.3 at the slow corner and 12.2 at the fast corner
  at 1.08 V), a comparator, and a latch whose halves are enabled by PM so
  that each half only speeds the edge it expects. The Q-side replica in
  clkgen copies the last preamplifier stage, the comparator, the latch and
  the buffer. Failures on the way:

  - Cross-coupled preamplifier loads collapsed in weak inversion and pulled
    the off side to 0 V (11 ns). Diode loads gave a gain of about 1, so the
    comparator node charged at 0.2 uA/ns (6 to 8 ns). Resistor loads fixed
    both.
  - An 88 um rhigh load (260 kohm) held the first stage to 54 MHz through
    its own capacitance. 40 um (120 kohm) gives 166 to 195 MHz.
  - A wide PMOS tail drawn as one finger gave 0.1 uA instead of 3.4 uA.
    Fingers of 9 um and 6 um fixed it.
  - With L = 2 um tails the stage currents rose 7 to 9 % from 1.08 V to
    1.32 V. The tails are now 6 um long.
  - det_polarity stopped at the slow corner with "timestep too small" at
    1.30 us. Its transients now cap the step at 2 ns.

- Crossing to VO still takes 4.2 to 4.7 ns against the 1 ns aimed for, and
  the detector draws 13.7 uA with about 7 uA more in the replica, against
  8 uA booked. detection_delay_change stays open. Recorded attempts
  (``detpath``, tt, slow and fast, in ps): first cut 534 at tt; diode loads
  with a standing current and an armed latch 476 at tt; two resistor-loaded
  stages 318, 564 and 1503; three stages with a larger comparator 686, 782
  and 14; the present long fingered tails 320, 168 and 238. At typical the
  detector's own delay changes by -287 ps and the P driver's (qa to P) by
  -169 ps, which the Q path does not copy. The detector's own change is
  -351 ps at the fast corner and +105 ps at the slow corner, so no fixed
  delay in the replica cancels it.
- A further attempt, kept on the branch ``detector-q-driver-copy`` and not
  on main, sends Q through a copy of the P driver (the first two stages at
  full size, the last two at a quarter with a 15 um cap_cmim on each
  output) and feeds copies of the detector's second and third stages from a
  ramp made by an rhigh divider (about 0.9 and 0.45 Mohm) into a 2.5 um
  cap_cmim. On a detpath that reruns each supply with 10 ps steps around the
  edges it read 19.5 ps at typical, 13.5 ps at the slow corner and 32.5 ps
  at the fast corner, for 5 uA more in clkgen. The driver copy alone gave
  158 ps at typical. It was not taken, because about 9 ns of the Q path
  then rests on rhigh times cap_cmim, whose spread and temperature
  coefficient enter the reading, and because its lock points and the
  temperature rows were not run.
- The same work showed that detpath reads the VO and QR edges between
  solver points up to 1 ns apart. One design read 319.5, 293 and 275.5 ps
  on three time grids, a spread larger than the 20 ps limit. The
  detection_delay_change figures above carry that error. detpath now runs
  each supply twice, the second time with breakpoints every 10 ps for 1 ns
  around each edge of the first.
- detpath stopped at the slow corner with "timestep too small" in its
  1.08 V transient (0.22 us, and 1.34 us with a 2 ns step limit), and
  ngspice's error voids the run, so neither detection_delay_change nor the
  driver on-resistance was measured there with the earlier replica.

The present Q path copies the whole detection path. Q passes through the
driver copy of the branch above, and each copied drive charges one bridge
arm's worth of rsil (eight 7.1 kohm segments) into a compensated divider
(13.6 um cap_cmim over 33.6 um, rhigh 618 um over 102 um) centred on VDD/2.
The replica input then swings about an eighth of VDD with the bridge's
slope at its crossing, VDD/(R C) with rsil and cap_cmim, and feeds copies
of all three preamplifier stages, the comparator, the latch and the buffer.
The ramp reaches its crossing 19.6 ns after Q at typical, which on its own
would move the lock phase by 0.25 rad and F up by about 30 %. The detector
therefore takes X and Y through the same eight rsil segments and a 9.6 um
cap_cmim each, which delays a ramp by 21.1 ns at typical and keeps its
slope. The two delays are made of the same kinds and track over corner
and temperature. Failures and attempts on the way (scratch runs of
detpath's circuit, one supply per run, from the schematic):

- Each replica input first hung on a large cap_cmim through a single
  cap_cmim from the ramp, with its mean held at VDD/2 by 2 Mohm of rhigh.
  Its 5 us time constant had not settled by the time detpath measures, so
  the rising and falling crossings were 10 and 54 ns after Q. The divider
  is now compensated (R1 CS = R2 CG), which has no slow settling.
- With a 2.5 pF CG the replica slope was half the bridge's, because the
  rsil arm adds about 0.25 pF of its own at the ramp node. The replica's
  falling delay then changed by -1.04 ns from 1.08 V to 1.32 V against the
  detector's -0.61 ns. A 1.28 pF CG gave 1.16 times the bridge's slope and
  a change of 16.5 ps at typical, but put 21 ns more in the Q path than in
  the detection path (path delay -19.0 ns against +2.4 ns before).
- The input filter loads the bridge. With an 11.5 um filter capacitor the
  X-Y slope at the crossing fell by 19 % and the filter alone delayed the
  crossing by 24.9 ns. The present 9.6 um capacitor and 34.6 um CG give
  path delays of 1.516 and 1.533 ns at 1.08 and 1.32 V at typical, a
  change of 17.5 ps, with the replica slope 1.02 times the detector's.
- These scratch runs first read some edges outside their fine grid, which
  moved one reading by 0.34 ns. Each was rerun with the grid on its own
  edges.
- On detpath this design read 12.5 ps at typical and 36.5 ps at the slow
  corner (runs ``build/design/det/dp_f2_tt`` and ``dp_f2_slow``). The
  replica's change was the larger at both, so CG was cut to 33.6 um for
  about 5 % more replica slope. That design, the one committed, reads
  9 ps at typical, 21.5 ps at the slow corner and 19.5 ps at the fast
  corner (``dp_f3_tt``, ``dp_f3_slow``, ``dp_f3_fast``). The slow and fast
  corners have opposite signs, so a further
  change of slope trades one corner for the other. What is left is the
  difference between the bridge's and the ramp's curvature, which differs
  by corner.
- detpath now runs to its end at the slow corner in both supplies and both
  passes, with no change to the bench's step, so driver_resistance is
  measured there again (0.081 %). The stop at 0.22 us came with the earlier
  replica, and we did not find which of its nodes ran away.
- The replica adds about 3 uA for the first stage, 1.5 uA for the third,
  0.3 uA in the dividers and a few uA of ramp and driver-copy charging
  current to clkgen, against the 2 uA that the architecture books. We did
  not measure the whole IP's supply current with it.

- The PFDs had a dead band. Each output was the AND of one flip-flop with
  the other's complement, so when VO and QR came within about 0.3 ns of each
  other the AOI gave a runt that never switched the pump. Mismatch sample 9
  at the slow corner at -40 C showed it as a held pump current of exactly
  zero from 12.56 to 12.65 MHz. Its VO edges led QR by 0.08 to 0.15 ns on
  rising edges and lagged by about 0.29 ns on falling edges, and neither
  UP nor DN pulsed. A loop that holds anywhere in such a band reads
  anywhere in it, about 0.7 % of F or 2 C there. UP and DN now start at
  their own edges and both end one delay (four long-channel inverters,
  0.35 to 0.8 ns) after the later edge, as in a PFD with a reset delay. The
  same sample then read +0.58 nA at 12.50 MHz and -1.0 nA at 12.60 MHz
  with both outputs pulsing on every edge (lock-point trials on the
  schematic, with a 1.0 to 2.6 ns delay that was then shortened so that the
  shorter side stays under the 2 ns that ``det_polarity`` allows).
  With the delay in place ``det_polarity`` stopped at the slow corner with
  "timestep too small", once in each of its two frequency cases with a
  2 ns step limit and again with 1 ns. With 0.5 ns it ran through and met
  both rows, so its transients now use 0.5 ns.

- On the merged design (input filter, full Q-side replica, PFD reset
  delay) ``offset`` over the 30 samples at the slow corner gave a mean of
  +1.09 mV and a sigma of 5.14 mV, so -14.31 and +16.50 mV at 3 sigma
  against 15 mV (``.ci/run``, and again in ``build/design/det3/off_base``).
  Before the merge it gave -14.49 and +13.84 mV. The filter and the
  replica add devices ahead of the preamplifier in the netlist, so each
  seed gives every later device another draw. We take the shift to be
  that new draw rather than a new mechanism, but did not prove it.
- We traced the offset with the kit's mismatch models by leaving the
  mismatch on one group of detector devices at a time (``mm_ok=0`` on the
  others, in scratch copies of the detector, 30 samples at the slow corner
  at -40 C, runs ``build/design/det3/off_*``):

  .. list-table::
     :header-rows: 1

     * - Devices with mismatch
       - Sigma (mV)
     * - input pair, 4u/0.5u
       - 2.14 (29 samples, one found no operating point)
     * - second-stage pair, 1u/0.2u
       - 2.00 (29 samples)
     * - rhigh loads of the three stages
       - 0.66
     * - third stage, comparator, bias, latch and buffer
       - 2.18
     * - input filter
       - 0.01

  The kit gives 2.2 mV um for the PMOS threshold, not 4, so the input
  pair alone is near the 2.2 mV expected, and a second-stage pair of a
  tenth of its area gives as much because the first stage's gain is only
  about 3.5 cold. From their area we expect the comparator's 0.3u/0.5u
  NMOS mirrors to be most of the last group, but they were not run
  alone. With the other devices off, the kept ones take the same
  numbers from each seed (the input-pair and second-stage offsets are
  nearly equal and opposite sample by sample), so the squares of these
  rows need not add to the whole.
- The second and third stage pairs and the comparator pair are now
  2u/0.5u, the comparator's NMOS mirrors 0.6u/1u and its PMOS mirror
  2u/1u, in the detector and device for device in the replica. ``offset``
  at the slow corner gives a mean of +0.45 mV and a sigma of 3.47 mV, so
  -9.94 and +10.85 mV at 3 sigma, and 0.072 mV of hysteresis
  (``build/design/det3/off_b``, the committed design). The larger gates
  load the 120 kohm stage outputs. Crossing to VO, filter included, is
  29.7 ns at typical at 1.08 V (``dp_a_tt``), of which the filter is
  about 21 ns.

- ``detpath`` stopped at typical and at the fast corner with "timestep too
  small". Its transients now cap the step at 0.5 ns, as ``det_polarity``
  does, and every run below went to its end. The fast corner then printed
  "path delay measure failed", because crossing to VO took 42.3 ns there,
  beyond the bench's 40 ns pairing window. The window is now 60 ns, half
  an F period at 8.2 MHz.
- detection_delay_change, recorded attempts (``detpath``, schematic, in
  ps, signed as the path's change from 1.08 V to 1.32 V; runs
  ``build/design/det3/dp_*``):

  .. list-table::
     :header-rows: 1

     * - Design
       - tt
       - slow
       - fast
     * - new preamplifier sizes, replica ramp unchanged (``dp_a``)
       - -7.5
       - +42.5
       - -31.5
     * - and the PFD clocking below and the five-segment ramp below
         (``dp_b``, committed)
       - -16.5
       - +11.5
       - -36

  The fast-corner figure of ``dp_a`` is computed from the delays that
  the run printed, since the bench printed no figure there. The row stays
  missed at the fast corner.
- Scratch runs of the bridge, the filter and the replica ramps alone,
  from ideal square drives at 8.2 MHz (``build/design/det3/slope``), gave
  the replica's slope at its crossing over the filtered bridge's as
  1.011, 1.042 and 1.069 at the slow corner, typical and the fast corner
  with the eight-segment ramp. The rsil's own capacitance, about
  0.25 pF an arm, does not follow the cap_cmim corner, and it was about a
  third of the ramp's capacitance but a small part of the bridge's. Five
  segments into 23.7 um and 52.1 um capacitors (R2 128 um, to keep
  R1 CS = R2 CG) give 1.044, 1.040 and 1.037. The ramp now reaches its
  crossing 13.4, 21.3 and 33.8 ns after the ideal Q edge, against the
  filter's 13.3, 20.2 and 31.2 ns from the X-Y crossing, where the eight-segment ramp gave 12.7, 19.4 and
  29.9 ns. That difference enters the lock point and was not traced
  over temperature.
- What is left at the fast corner comes from the input pair's gate
  capacitance on the filter. The same scratch drives into the whole
  detector (``build/design/det3/filt``) give a filter delay, X-Y
  crossing to xf-yf crossing, that falls from 1.08 V to 1.32 V by 15 ps at
  the slow corner, 39 ps at typical and 65 ps at the fast corner. The
  replica's input sits on several picofarads and has no such term. Taking
  it out of the three ``dp_b`` figures leaves about +27, +23 and +29 ps,
  nearly one offset, which the replica's slope could then remove. A filter of
  fewer segments into a larger capacitor would cut the term, but it loads
  the bridge more and moves every lock point, so it was not tried here.
- A lock-point trial at typical (below, Lock point) showed UP pulses
  151 ps longer per drive period than the VO and QR edges explain at
  1.08 V, and 97 ps at 1.32 V (pulse integrals over VDD). In the netlist
  the falling-edge UP flip-flop was clocked from vob, one inverter before
  VO, while the DN flip-flop is clocked from the detector's own inverter
  of QR, one inverter after it. VO now has its own inverter for both
  UP flip-flops, and the replica's two stand-in inverters on its
  second-last stage were removed, since vob now drives only the last
  buffer stage.
- ``det_polarity`` meets both rows on the committed design at every
  corner (``build/design/det3/pol_b_slow``, ``pol_b_tt``, ``pol_b_fast``).
- ``detpath`` drives at 8.2 MHz at every corner, while the lock points
  are near 12.8 MHz at the slow corner cold and 5.0 MHz at the fast
  corner hot. At those two corners its X-Y crossing therefore falls
  about 30 ns before and 40 ns after Q, away from where the loop holds
  it, and the slopes it compares are not those at lock. We left the
  bench's clock as it is.

- In the sign-off run after the pump's switch drivers were resized,
  ``det_polarity`` at the fast corner stopped with "timestep too small"
  at 2.31 us (node vbn) in its first missed-edge transient, which voids
  both of its rows there. Rerun by hand on that run's netlist, the same
  transient ran through with a 0.4 ns or a 0.25 ns step cap and met both
  rows. The missed-edge transients now cap the step at 0.4 ns, and
  ``det_polarity`` met both rows at typical, the slow corner and the fast
  corner (``build/design/int6/pol_*``).

Charge pump
-----------

- Without cascodes the DN current moved 6 % over the VINT window, and at the
  fast corner UP drifted too. Both sides are now cascoded.
- The preset came out at 0.67 V because the bias branch carried 2.8 uA. The
  bias devices were resized to W = 3.25 um.
- The NMOS cascode bias was first fed from the PMOS bias node. That loop has a
  zero-current state, and at the slow corner VINT stayed at 0 V. Both cascode
  biases now hang off VBN.

- The repaired pump steers each current between VINT and an idle node held
  at VINT by a single-stage follower, and runs at about 0.58 uA into
  4.8 pF. At this current the first resizing missed cp_mismatch at 125 C
  (2.1 % at typical, 3.2 % at the fast corner). The PMOS cascode of the
  reference branch left saturation when hot, because the wide mirror's VSG
  fell below the cascode bias. Narrow, long PMOS mirrors (2/8 um) and narrow
  NMOS cascodes (2/2 um) brought the worst case to 1.2 % at the fast corner
  at 125 C. Long-channel preset and input switches were tried first and
  changed nothing, so the leak across them was not the cause.
- The charge bench (``cp_charge``) first gave -2.5 fC of excess charge per
  DN pulse. Its DN window ran into the held UP step that follows. The window
  now ends before it.
- A wide UP cascode (16/2 um) left 0.90 fC of excess charge per UP pulse at
  the fast corner at 1.08 V and 0.56 fC at 1.32 V. At 0.58 uA each 0.1 fC of
  difference between the two supply ends moves the lock by about 90 ps. The
  cascode was cut to 4/2 um, which gives 0.45 and 0.12 fC at the fast
  corner, 0.08 and 0.03 fC at typical. The change of the lock shift that
  follows is 66 ps at typical, 81 ps at the slow corner and 284 ps at the
  fast corner. Open, with the supply rows.
- With the 4/2 um cascode, ``cp_charge`` read 41, 94 and 204 ps at typical,
  the slow corner and the fast corner. At the fast corner the UP excess was
  0.34 fC at 1.08 V and 0.12 fC at 1.32 V, and about the same for 5, 20 and
  40 ns pulses, so it is a charge per pulse and not a current error. During
  a 20 ns UP pulse the idle node sagged by 42 mV, because the 1 uA follower
  must source the steered-away UP current, and it had not recovered when
  the next pulse came. Recorded attempts at the fast corner: full-size
  dummy switches on VINT on both sides, 207 ps; UP switches 0.26 um long,
  183 ps; follower tail 2 uA, 38 ps (44 ps at typical); 3 uA, 210 ps (the
  UP excess turned to -0.21 fC at 1.08 V); UP cascode 2/2 um, 140 ps; UP
  cascode 1/2 um, 89 ps. The UP cascode at 1/2 um with the 2 uA tail reads
  29, 100 and 15 ps, and was taken. The DN side is what is left. Its excess
  rises from about 0 to 0.04 fC at typical and from -0.024 to 0.064 fC at
  the slow corner from 1.08 V to 1.32 V. A half-size or full-size dummy on
  VINT changed nothing, a 1/2 um DN cascode made it worse (50 and 113 ps),
  and driving the DN switch through one more inverter, so that both sides
  see one inverter delay, overshot to -0.1 fC at 1.32 V (91, 45 and 76 ps).
  The DN switch's gate threshold sits near VDD at the slow corner, so the
  point in each edge where it switches moves with VDD. Open.
- After that change the ``cp`` bench stopped at the slow corner at -40 C
  with "timestep too small" as PM rose at 0.5 us. Its transient now caps
  the step at 2 ns.
- With the detector's PFD mended, the pump's charge per pulse became the
  main term of ``lockpoint_supply`` (1.26 C/V, Detector). Both switches
  that face VINT have little overdrive, since VINT sits mid-rail, so each
  turns on close to the end of its gate edge, and where that point falls
  moves with VDD. Attempts on ``cp_charge`` (tt, slow, fast, in ps,
  schematic, runs ``build/design/cp3/NAME_CORNER``):

  .. list-table::
     :header-rows: 1
     :widths: 52 16 16 16

     * - Change from the design above
       - tt
       - slow
       - fast
     * - none (``base``)
       - 28.8
       - 99.6
       - 15.0
     * - DN switches 0.15 um wide (``A``)
       - 16.1
       - 67.5
       - 7.6
     * - and UP switches 0.3 um (``B``)
       - 26.9
       - 69.3
       - 15.1
     * - A, DN inverter doubled (``F``)
       - 14.6
       - 87.8
       - 1.6
     * - A, DN inverter at minimum size (``G``)
       - 5.2
       - 41.3
       - 0.0
     * - G, UP inverter doubled (``H``)
       - 11.5
       - 45.7
       - 3.0
     * - G, UP inverter at minimum size (``I``)
       - 3.0
       - 24.6
       - 1.9
     * - I, DN inverter 0.2 um long (``J``)
       - 13.9
       - 62.6
       - 0.9
     * - I, DN switches 0.2 um wide (``K``)
       - 4.5
       - 23.1
       - 0.6
     * - K, UP inverter 0.2 um long (``M``)
       - 5.4
       - 34.9
       - 21.5
     * - K with its junction areas scaled to the new widths (``K2``, taken)
       - 6.6
       - 50.3
       - 5.2

  The slow corner moved from 23 to 50 ps when only the drain and source
  areas of K's narrowed devices were corrected, so that corner rests on a
  few femtofarads and will move again with the layout. K2 meets the row
  at typical and at the fast corner and leaves the slow corner open.
  Sizing the drivers trims the symptom. The cause is that each switch
  facing VINT has only about VDD/2 less a threshold of overdrive, and a
  cure at that depth (switches at the mirror side, or gates driven to a
  level that does not follow VDD) has not been tried.

Lock point
----------

- The first lock-point trials scattered by about 0.6 nA of average pump
  current from one drive period to the next, which is 0.3 % of F, because the
  default charge tolerance (1e-14 C) is far above the few attocoulombs that
  the pump delivers per period near the lock. The trials now run with
  ``reltol=1e-4 chgtol=1e-16``, which holds the average to 0.0005 nA from
  period to period, at 3.4 times the CPU time. ``chgtol=1e-17`` alone gave
  0.02 nA at 2.3 times.
- One trial at typical stopped with "timestep too small" 0.6 us after its
  averaging window had closed. Each trial now ends 0.05 drive periods after
  that window.

- The first secant steps went round the bend of the pump current near the
  lock at the fast corner at -40 C for seven trials without converging. The
  search now switches to regula falsi with the Illinois weighting once two
  trials bracket the zero.
- Mismatch sample 9 at the slow corner at -40 C reads 0.000 nA of pump
  current from 12.56 to 12.65 MHz, so the PFDs give no pulse on either side
  over about 0.7 % of F, and no lock point is found. A dead band of that
  width holds the reading anywhere inside it. The PFD's reset delay
  removed it (Detector).

- With the ramp-fed replica and the input filter (the committed design),
  the first ``lockpoint_supply`` run at typical (design before the 5 % CG
  change, ``build/design/det/lps_f2_tt``) did not finish within its
  30 minutes. At 1.08 V it stopped at 7.4636 MHz (+0.001 nA). At 1.32 V
  the held pump current read +0.0118 nA at every trial from 7.4504 to
  7.4575 MHz, then the run ended while it was bracketing the zero against
  -6.6 nA at 7.7397 MHz. The flat reading is the pump's idle current. The
  PFDs give no pulse that the pump follows over at least 0.1 % of F, so
  the figure is undecided within about -2.4 to +0.3 C/V. We take the
  cause to be the PFDs' dead zone. In the old design the rising and
  falling paths differed by about 0.2 ns (detpath at typical), so at lock
  both PFDs pulsed, in opposite directions. In the new one they differ by
  0.05 to 0.1 ns, so near lock both errors are small at once. UP and DN
  each end when the partner flip-flop fires, with no overlap, and the
  pump does not follow such short pulses. The next step is a fixed
  overlap on both outputs, so that each pulse lasts at least a few
  hundred picoseconds at lock.
- The lockpoint runs show the same flat current at 125 C (+0.203 nA at
  5.6868 and 5.6935 MHz at typical) but find a zero next to it. At -40 C
  the idle current is near zero, so the search stops at its first trial
  inside the flat band (-0.000 nA at the slow corner), and those lock
  points are uncertain by the band's width.
- Lock points of the committed design against the old replica's, from
  the schematic (``lockpoint`` runs ``build/design/det/lp_f3_*``). f RC is
  the bench's own figure, F/4 times the bridge arm's R and C at the
  corner and temperature, and stays constant where the Q path tracks the
  bridge.

  .. list-table::
     :header-rows: 1

     * - Corner and end
       - F new (MHz)
       - F old (MHz)
       - new/old
       - f RC new
       - f RC old
     * - typical, -40 C
       - 9.3952
       - 9.954
       - 0.9438
       - 0.089865
       - 0.095214
     * - typical, 125 C
       - 5.6985
       - 6.077
       - 0.9377
       - 0.089794
       - 0.095759
     * - slow, -40 C
       - 12.0465
       - 12.654
       - 0.9520
       - 0.089267
       - 0.093766
     * - slow, 125 C
       - 7.2721
       - 7.665
       - 0.9488
       - 0.088776
       - 0.093570
     * - fast, 125 C
       - 4.5942
       - 4.908
       - 0.9361
       - 0.090713
       - 0.096904

  F falls by 5 to 6.5 %, mostly because the filter loads the bridge, which
  moved the X-Y crossing 5 ns later at 8.2 MHz in the scratch runs. From
  -40 to 125 C f RC moves by -0.08 % at typical and -0.55 % at the slow
  corner with the new Q path, against +0.57 % and -0.21 % with the old.
  At the fast corner at 125 C the search found its zero next to trials
  that scatter by 0.2 nA. At the fast corner at -40 C lock_point fails
  (``lp_f3_fast_m40``): the held current read +0.028 nA at every trial
  from 7.5625 to 7.5694 MHz and +0.022 nA at 7.5782 MHz, and the seventh
  trial, -0.672 nA at 7.5911 MHz, ended the search with no zero. The lock
  lies between the last two, 0.946 to 0.948 of the old 8.008 MHz. The
  ratio new/old spreads by 1.7 % over the five points found, about 5.5 C at
  0.31 %/K. Part of that is the old design's own drift (f RC moved by
  +0.57 % at typical and +0.96 % at the fast corner from -40 to 125 C),
  and part is the offset between corners, which the one-point trim removes
  where it holds over temperature. Within one corner f RC moves less than
  with the old replica at typical and more at the slow corner, where the
  -40 C point sits in the flat band. The Q path therefore tracks the
  bridge over temperature at typical, and is not shown to do so at the
  slow corner until the dead zone is removed.
- With the PFD reset delay, the full replica, the pump changes and the
  23 um bridge capacitors together, every lock point was found
  (``build/design/int2``): 9.900 and 6.000 MHz at typical at -40 and
  125 C, 12.663 MHz at the slow corner at -40 C, 7.9705 and 4.8396 MHz at
  the fast corner at -40 and 125 C. The slow corner at 125 C was not run
  on this design. ``lockpoint_supply`` read 1.47 C/V (7.8532 MHz at
  1.08 V, 7.8446 MHz at 1.32 V), against 3.20 C/V with the old replica and
  the new PFD and pump (``build/design/pfd/lps_tt``) and 4.21 C/V with the
  old replica, the old PFD and the new pump. The lock now moves down with
  VDD, where it moved up before, so the replica over-corrects by about
  half its correction. ``detpath`` on this design stopped with "timestep
  too small" at typical (1.98 us) and at the fast corner (0.83 us). The
  lock-point trials took about 8 minutes each on the loaded machine, so
  the supply bench took about 50 minutes, and its limit is now 75.

- In the sign-off run two of the twenty mismatch runs at the slow corner
  were voided by ngspice in their first trial. Sample 2 at -40 C found no
  operating point (gmin stepping, source stepping and the transient
  operating point all failed) and sample 7 at 125 C stopped with
  "timestep too small" at 1.70 us. The other eighteen found their lock
  points. A retry of a failed trial with other solver options, as the
  model bench does, is the next step.
- A trial that ngspice stops now runs again with the trapezoidal method,
  then with 1 Tohm from every node to ground (``rshunt``), then with half
  the step. Rerun by hand on the sign-off run's netlists (schematic,
  ``lockpoint.py`` with that run's header and cells), sample 7 at 125 C
  locked at 7.7459 MHz (two trials went through on the trapezoidal
  retry), and sample 2 at -40 C at 12.6191 MHz (its operating point
  failed in every trial and was found with the shunts). On sample 2's
  first trial the shunts moved the current from -3.335 nA to -3.654 nA
  when cut from 1 Tohm to 10 Gohm. If the effect scales with the shunt
  conductance, 1 Tohm moves it by about 0.003 nA.
- A start from zero (``uic``) was tried first for the operating point.
  The trial then read -0.0003 nA at every frequency, and the search
  reported a lock at 16.09 MHz between noise readings. The replica's
  compensated divider starts from 0 V and settles over microseconds, so
  QR never toggled and VO stayed put, at the nominal slow corner too. It
  is not used, and the search now refuses a run whose largest trial
  current is under 0.05 nA, a twentieth of what a trial 0.5 % off the
  lock gives.
- On the design with the rebuilt replica and the pump's new switch
  drivers, the mismatch runs at the slow corner (``build/design/int5``,
  stopped for the sign-off run after 18 of the 20 samples) all found
  stable lock points, 12.77 to 12.98 MHz at -40 C and 7.72 to 7.85 MHz at
  125 C. Three trials at 125 C went through on the trapezoidal retry, and
  no operating point failed.

- To find the terms of lock_point_supply we ran single lock-point trials
  by hand, each the bench's own trial deck (``reltol=1e-4 chgtol=1e-16``)
  at one supply and one F, three at a time (scratch driver, runs
  ``build/design/det3/trA``, ``trB`` and ``diag``, typical, 27 C, from
  the schematic). With the new preamplifier sizes and the old ramp, the
  held pump current at 7.85 MHz was +0.134 nA at 1.08 V and -0.103 nA at
  1.32 V, with -22.4 nA/MHz at 1.32 V, so the lock fell by about 0.13 %,
  near 1.8 C/V.
- A trial of that design with a 0.5 ns step and a 10 ps grid around the
  VO and QR edges (``diag``) read +0.150 and -0.090 nA. VO lagged QR by
  26 ps on rising edges and led it by 49 ps on falling edges at 1.08 V,
  and by 9 and 24 ps at 1.32 V, so the detection path moved the mean
  edge by only 4 ps. The UP and DN integrals over VDD were 1.888 and
  1.714 ns per drive period at 1.08 V and 1.385 and 1.274 ns at 1.32 V. At 0.58 uA
  over the 510 ns drive period these widths give +0.198 and +0.127 nA,
  so the widths explain -0.07 nA of the -0.24 nA change and the pump's
  charge per pulse the other -0.17 nA. Two DN pulses a period with the
  0.04 fC rise of the DN side's excess charge (Charge pump) give
  0.16 nA. The width term led to the PFD clocking change (Detector).
- On the committed design the trials at 8.03 MHz read +0.276 nA at
  1.08 V and +0.097 nA at 1.32 V, with -22.2 nA/MHz at 1.08 V, which puts
  the lock points near 8.042 and 8.034 MHz, about 1.3 C/V. What is left
  is the pump's charge per pulse, which this block does not set. The
  detector could cancel it only with a skew between its UP and DN paths
  that is chosen to follow the pump, and we did not add one.
- ``lockpoint_supply`` on the committed design reads 1.26 C/V against
  1.0 C/V (8.0419 MHz at 1.08 V, 8.0344 MHz at 1.32 V, typical, 27 C,
  ``build/design/det3/lps_b_tt``), against 1.47 C/V before. Missed.
- Lock points of the committed design at typical
  (``build/design/det3/lp_b_tt_m40`` and ``lp_b_tt_125``): 10.135 MHz at
  -40 C and 6.146 MHz at 125 C, against 9.900 and 6.000 MHz before, so
  both ends rose by 2.4 % (1.0237 and 1.0243). f RC moves from 0.091312
  to 0.091223 over the range, -0.10 %. At the slow corner the lock points
  are 12.84 MHz at -40 C (12.663 MHz before, 1.0140) and 7.7595 MHz at
  125 C, with f RC moving by -0.44 % (0.089623 to 0.089228). At the fast
  corner they are 8.2219 MHz at -40 C (7.9705 MHz before, 1.0315) and
  4.997 MHz at 125 C (4.8396 MHz before, 1.0325), with f RC moving by
  +0.13 % (0.092821 to 0.092938). Runs ``lp_b_slow_m40``,
  ``lp_b_slow_125``, ``lp_b_fast_m40`` and ``lp_b_fast_125``. The rise
  over the old lock points differs by corner (1.4 % cold at the slow
  corner, 3.2 % at the fast corner), which follows the ramp's crossing
  now lying 0.1 to 2.6 ns behind the filter's (Detector), and within each
  corner it changes by 0.1 % or less over temperature where both ends
  were run.

Transconductor and CCO
----------------------

- A plain degenerated NMOS moved the zero-current intercept V0 by 0.11 V over
  the corners, because its VGS ran from 0.07 to 0.29 V. A threshold replica was
  added, but with Ix R of about 0.37 V, below the input device's VGS, the
  replica diode is nearly off and the output is still about (VINT - VGS)/R.
  The band therefore moves about 2.7 times over the corners, and at the fast
  corner at 125 C code 63 did not reach 8.2 MHz in the first CCO. Open.
- A 0 ohm link from IBIAS to VBN made gmin stepping fail and left VBN at
  0.16 V. It was replaced by a pass switch.
- The first CCO starved each inverter through its own devices and kept the
  halves complementary with keepers. Keepers on the starved rails took the
  whole rail current (the ring ran at 1.5 MHz), one shared keeper rail latched
  the ring, and per-stage keeper rails with MOS capacitors stopped the
  transient solver. It had 165 transistors.
- The CCO was redrawn as a ring on one current-fed rail with weak cross-coupled
  inverters between the halves, 88 transistors in all. Every ring node is then
  driven by a gate. Its first restorer, a cross-coupled PMOS level shifter, did
  not flip at a 0.41 V rail and was replaced by a PMOS-pair comparator whose
  tail copies the control current.
- With the new CCO the tuning ratio F(0.7 V)/F(0.5 V) is 1.5 to 1.7 against 1.9,
  because the ring frequency grows more slowly than its current. Open.

- The repaired gm is a degenerated NMOS pair between VINT (one 2/1 um
  device, about 0.3 uA of tail) and VREF (five 2/1 um devices, about
  1.5 uA), with 60 um of rppd between the sources, so that a sixth of the
  tail flows at VINT = VREF. VREF is 1.4 uA into 720 um of rppd and stays on
  while EN is high. A floor of four stacked 1/10 um devices sits at ICTRL
  after the code mirror, so it is not scaled by the code.
- The first CCO's five-transistor output comparator never rose above
  0.55 V at the fast corner at 125 C, so the buffer never switched. That,
  and not the ring, was the start failure at that corner. The comparator
  now mirrors both branch currents into one output.
- With 1/1 um PMOS and 0.5/1 um NMOS ring devices and NMOS keepers, every
  ring node sat near 0 V on a 0.13 V rail at the fast corner at 125 C. The
  ring now uses 2/0.5 um PMOS, 0.3/1 um NMOS and weak cross-coupled PMOS
  only. About 1.6 uA gives 8.4 MHz at typical, and F grows about as the
  current to the power 0.68.
- The code switches (1/0.13 um) leaked as much as the units carried at the
  fast corner at 125 C, so code 0 gave two thirds of code 63's current.
  Units are now 0.5/8 um and switches 0.3/4 um.
- With the floor at the unit mirror, a ring started from the floor took over
  10 us, because the mirror gates charged at about 70 nA. The floor moved to
  ICTRL.
- tuning_high misses at the slow corner at 125 C (1.78), where VREF is
  0.433 V, so 0.5 V already sits 70 mV above the preset. VREF follows rppd
  and its mirror (0.433 to 0.581 V over the corners). Rd of 150, 80, 60 and
  40 um and six VREF mirror geometries were tried. A linear gm cannot meet
  this row and tuning_low at the fast corner at once while VREF moves.
- band_step reads 5.9 % at the fast corner at -40 C because its 0.5 V
  window has not settled. Only about 0.26 uA reaches ICTRL there and the
  unit-mirror gate carries about 4 pF. Windows of 1.8 us and 3.5 us gave
  37 % and 5.9 %. The same node is a slow pole inside the loop.
- startup at -40 C (typical and slow) fails its complementary check at the
  fourth F edge, where both halves read 3 to 7 mV, although the ring runs
  (edges 7 and 10 are complementary). The check was left as it is.
- The floor does not start the ring at -40 C at typical and the slow
  corner within 8 us. A larger floor would push tuning_low at the fast
  corner at 125 C (0.536) over its limit. A floor that falls with
  temperature is the next step.
- F at the preset spans about 2.1 times between the slow and fast corners,
  as does the code range, because the pair's tail mirrors follow the
  process. At the fast corner code 0 already gives 8.54 MHz, above the
  8.2 MHz target, and at the slow corner code 63 reaches it with 9 % to
  spare against 10 %.
- ngspice's ``vector(n)`` holds 0 to n-1, not zeros, so a window that
  failed to measure was printed as a frequency. The benches now start from
  ``0*vector(n)``.

- At -40 C the ring ran with its two halves in step. Stage 0 was held
  while EN was low, but the rail was drained at the same time, so every
  ring node sat at 0 V and both halves started equal when EN released the
  hold. Below the NMOS threshold every ring node also sits near the rail,
  whatever its input. In a scratch run of gm and cco at the slow corner at
  -40 C (preset, code 63) a4 and b4 stayed within 1 mV of each other until
  the end of the run at 1.5 us, and F toggled on their small difference.
  This was the startup failure at -40 C and probably the reason why
  loop_model found no running code for mismatch sample 3 there. a0 and b1
  are now held low until a copy of the rail current (0.3/1 um against the
  rail's 1/1 um) has discharged 96 fF from VDD, so the hold ends after the
  rail has come up at any current, and eight of the nine stages start
  complementary. A PMOS hold of b0 to the rail was tried first. It could
  not hold b0 while the rail was below the NMOS threshold (b0 fell to 5 mV
  at a 0.34 V rail), so b1 is held by an NMOS instead. The same scratch run
  now splits the halves at 0.77 us, before the first full ring period.
- Wider cross-coupled PMOS (1/0.5 um) were tried with the hold. They cut
  the ring's frequency exponent at high current, and F(0.7 V)/F(0.5 V) at
  the slow corner at 125 C fell to 1.88 (``tu2_slow_125``), so the
  0.5/1 um pair stays.
- The floor was 70 to 85 nA at every corner, and the ring ran at 0.2 MHz on
  it at the slow corner at -40 C (scratch run), too slow to give three F
  edges in the startup bench's 8 us. Its devices are twice as wide now
  (about 0.17 uA), which gives 1.1 to 1.2 MHz there in the scratch run.
- VREF followed rppd and its bias mirror (0.433 to 0.581 V over the
  corners), and the tuning rows are taken at fixed VINT. At the slow corner
  at 125 C 0.5 V sat 67 mV above the preset, and at the fast corner at
  -40 C 81 mV below it, where only 0.26 uA reached ICTRL. VREF is now
  720/1728 of VDD from two rppd resistors, which is 0.500 V at 1.2 V, 0.449 V
  at the slow corner and 0.550 V at the fast corner, at both temperature
  ends. The PMOS bias branch that fed the old reference is gone, and the
  divider draws about the same 1.4 uA.
- The pair's VREF side now has nine 2/1 um devices and nine times the tail,
  so a tenth of the whole tail flows at VINT = VREF. The current at the
  preset is unchanged (the VINT side keeps its 0.3 uA), and the range above
  it grows from 6 to 10 times. This adds about 1.2 uA of supply current.
- With the gates of the units at 0 V, the 0.5/8 um units leaked 0.44 uA into
  ICTRL at the fast corner at 125 C (code 32), which set F(0.4 V) there.
  The units' gate area also set the step response of the unit mirror at the
  fast corner at -40 C, where the mirror starts from nearly off at 0.4 V.
  Units of 0.3/16 um halved the leak but left band_step at 3.71 % at the
  fast corner at -40 C (``tu2_fast_-40``). Units of 0.3/8 um gave 0.98 %
  there but tuning_low at the fast corner at 125 C came to 0.547
  (``tuning3_fast_-40``, ``tuning3_fast_125``). The units are now
  0.3/12 um.
- Attempts at the rows that were open, all from the schematic, each run
  under ``build/design/cco/`` at the corner and temperature named:

  - tuning_high at the slow corner at 125 C: 1.78 before, 1.878 with the
    wide cross-coupling and 0.3/16 um units (``tu2_slow_125``), 2.085 with
    0.5/1 um coupling and 0.3/8 um units (``tuning3_slow_125``), 2.034 as
    drawn (``tuning4_slow_125``).
  - band_step at the fast corner at -40 C: 5.94 % before, 3.71 %
    (``tu2_fast_-40``), 0.98 % (``tuning3_fast_-40``), 1.34 % as drawn
    (``tuning4_fast_-40``).
  - startup at -40 C: with the hold and the old floor the main ring passed
    its check at typical and the slow corner, but the floor ring gave no
    third edge, so the row had no value (``su1_tt_m40``,
    ``su1_slow_m40``). With the wider floor it passed at both
    (``startup2_tt_-40``, ``startup2_slow_-40``), and as drawn at every
    corner and both ends (``startup4_*``).

- As drawn, the tuning bench gives F(0.4 V)/F(0.5 V) of 0.199 and 0.420 at
  typical (-40 C and 125 C), 0.232 and 0.441 at the slow corner and 0.333
  and 0.493 at the fast corner, F(0.7 V)/F(0.5 V) of 3.62 and 2.35, 2.53
  and 2.03, 6.26 and 2.65, and band steps of 1.11 and 0.89 %, 1.08 and
  0.98 %, 1.34 and 0.91 % (``tuning4_*``). The startup bench passes at all
  six, with the floor ring at 0.60 to 1.23 MHz (``startup4_*``).
- cco_range as drawn gives 42.3 MHz at code 63 and 0.7 V at the slow corner
  at -40 C (``cco_range4_slow_-40``) and 3.19 MHz at code 0 and 0.4 V at
  the fast corner at 125 C (``cco_range4_fast_125``). F at the preset is
  4.66 to 9.96 MHz over the codes at the slow corner at -40 C, and 8.36 to
  13.8 MHz at the fast corner at 125 C, so code 0 there is still 2 % above
  the 8.2 MHz target. The search then ends at code 0 and the model locks
  at VINT = 0.404 V (``loop_model4_fast_125``), where the release, recovery,
  band-hold and supply-step cases do not lock. About 7 % less current at
  the preset would centre the band. The span was widened later in this
  section.
- The ring on the floor runs at 0.6 to 1.2 MHz, below the model bench's
  2 MHz detection, so the model still takes the ring as stopped at
  VINT = 0 V and the recovery case does not lock. The model bench now
  reads the floor over 8 us (Loop model).
- loop_model at the slow corner at -40 C with three mismatch samples
  (``loop_model4_slow_-40_mc3``, samples 1 to 3 of the ten that the row
  takes) locks every sample in 26.5 to 35.0 us, sample 3 included, with the
  ring at 6.0 MHz at code 32 at the preset. Samples 4 to 10 were not run.
  In every sample and at the nominal corner the ring gives no F edge at
  code 63 in the bench's first judged window, because gm and cco take
  about 1.1 us from EN to the first ring period there. The unit mirror's
  gate, not the start hold, sets that time (a hold capacitor of 5 um
  instead of 8 um moved the first period by 75 ns in a scratch run). Open.

- The band search keeps the code whose F at the preset lies nearest the
  8.2 MHz target, so the code span must reach past the CCO's own spread. We
  ask for F at the preset at code 0 at least 10 % below the target
  (7.38 MHz) at the fast corner at 125 C, and at code 63 at least 10 %
  above it (9.02 MHz) at the slow corner at -40 C. With 32 fixed units and
  the diode at 16, code 0 gave 8.36 MHz and code 63 gave 9.96 MHz there
  (``cco_range4_*``). Their ratio, 1.19, is below the 1.22 that both ask
  for, so no common scale of the current meets both. The floor and the
  units' leak (about 0.2 uA at the fast corner at 125 C) do not scale with
  the code, and they flatten the low end of the span.
- Attempt 1, a scratch deck with three copies of gm at 18, 21 and 24 fixed
  units (diode at 16), each with its own ring at the preset, judged 1.2 to
  2.2 us after EN (``build/design/gm2/s1_fast_125``, ``s1_slow_-40``).
  Code 0 at the fast corner at 125 C gave 6.61, 7.02 and 7.41 MHz, and
  code 63 at the slow corner at -40 C gave 8.61, 8.82 and 9.02 MHz. No
  count met both with margin. The three points and the 32-unit figure fit
  F proportional to I to the power 0.6 with 0.2 uA of current that does
  not scale at the fast corner hot, and to the power 0.73 at the slow
  corner cold.
- Attempt 2, taken: 16 fixed units with the diode at 13 units, which
  widens the span to 79/16 in the code current and raises code 63 by a
  few percent. At code 0 one step is 1/16 of the code current, or about
  4 % with the floor counted. The six corners and ends give these figures
  (schematic, ``build/design/gm2/cco_range1_*``, ``tuning1_*`` and
  ``startup1_*``). The preset is VREF, 0.449, 0.500 and 0.550 V at the
  slow, typical and fast corner.

  .. list-table::
     :header-rows: 1
     :widths: 22 13 13 13 13 13 13

     * - Figure
       - tt, -40 C
       - tt, 125 C
       - slow, -40 C
       - slow, 125 C
       - fast, -40 C
       - fast, 125 C
     * - F at the preset, code 0 (MHz)
       - 4.07
       - 5.26
       - 3.46
       - 4.18
       - 4.89
       - 6.78
     * - F at the preset, code 63 (MHz)
       - 11.95
       - 12.26
       - 10.02
       - 10.65
       - 14.04
       - 13.83
     * - cco_top, code 63 at 0.7 V (MHz)
       - 41.0
       - 27.7
       - 42.7
       - 28.7
       - 37.3
       - 25.1
     * - cco_bottom, code 0 at 0.4 V (MHz)
       - 1.45
       - 2.84
       - 1.85
       - 2.93
       - 1.48
       - 2.64
     * - F(0.4 V)/F(0.5 V)
       - 0.207
       - 0.420
       - 0.234
       - 0.442
       - 0.349
       - 0.464
     * - F(0.7 V)/F(0.5 V)
       - 3.65
       - 2.38
       - 2.55
       - 2.06
       - 6.30
       - 2.75
     * - Band step at code 32 (%)
       - 1.43
       - 1.22
       - 1.40
       - 1.21
       - 1.52
       - 1.11
     * - startup, floor_started
       - 1, 1
       - 1, 1
       - 1, 1
       - 1, 1
       - 1, 1
       - 1, 1

  Code 0 now sits 17 % below the target at the fast corner at 125 C and
  code 63 22 % above it at the slow corner at -40 C. Every row is met at
  all six. The loop model was not rerun with this gm.
- Centring the band moves the lock at the fast corner at 125 C only a
  little by itself. The search now lands on F near 8.2 MHz at the preset
  instead of 8.36 MHz, so the lock (4.91 MHz from the lock-point bench)
  needs about 0.60 of F at the preset instead of 0.59.
- The model's lock at 0.404 V there appears to come from its tuning table. A
  scratch run of gm and cco at the fast corner at 125 C, code 8, stepped
  VINT from the preset (0.550 V) to 0.45 V (``build/design/gm2/vustep_fast_125``,
  schematic). F read 7.87 MHz before the step and 5.80, 4.47, 4.02, 3.90,
  3.87 and 3.86 MHz in windows starting 0.4, 1.4, 2.4, 3.4, 4.4 and
  5.4 us after it. The unit mirror's gate fell from 0.137 V to 0.081 V in
  the first 0.8 us and settled at 0.046 V, so F settles with a time
  constant of about 0.8 us below the preset. The model bench's downward
  sweep judges each point 0.4 to 0.8 us after its step, which reads F up
  to 50 % high there and flattens the curve below the preset. On the
  settled points the lock needs F(VINT)/F(0.55 V) = 0.62 at code 8, which
  falls near 0.48 V with a slope of about 7 per volt in ln F.
- The same 0.8 us pole lies inside the loop, about two updates long at
  this corner, and the model does not carry it. The unit mirror's gate is
  about 92 units of 0.3/12 um (3.5 pF estimated) driven by the diode's
  subthreshold conductance. Not changed here.
- Two more scratch runs of the same kind took the slope at the lock where
  the block benches have no close point (schematic). At typical at -40 C,
  code 38, VINT from 0.50 V to 0.53 V gave 9.00 and then 12.93 MHz, and
  the window 0.4 us after the step already read 12.36 MHz
  (``build/design/gm2/vu38_tt_-40``). At the slow corner at 125 C, code
  47, VINT from 0.449 V to 0.42 V gave 8.78 and then 6.77 MHz, with
  7.49 MHz read 0.4 us after the step (``vu47_slow_125``). A step up
  settles within about 0.4 us, a step down below the preset does not.
- With these and the settled block benches above (ln F interpolated
  between measured points, lock frequencies from the lock_point row,
  landing at 8.2 MHz), the lock falls near these points. The last column
  is the slope over the lock frequency, to which the per-update gain is
  proportional before the pump current and C_INT are counted. These are
  estimates from the schematic, not model runs.

  .. list-table::
     :header-rows: 1
     :widths: 22 16 16 26

     * - Corner
       - VINT at lock (V)
       - Slope of ln F (1/V)
       - Slope over F lock (1/(V MHz))
     * - tt, -40 C
       - 0.52
       - 12.1
       - 1.22
     * - tt, 125 C
       - 0.47
       - 8.7
       - 1.43
     * - slow, -40 C
       - 0.49
       - 11.2
       - 0.89
     * - slow, 125 C
       - 0.44
       - 9.0
       - 1.17
     * - fast, -40 C
       - 0.55
       - 9.2 or more
       - 1.15 or more
     * - fast, 125 C
       - 0.48
       - 7.1
       - 1.45

  The spread is about 1.6, against the factor of 6 that the model found,
  whose figure at the fast corner at 125 C rests on the unsettled points
  below the preset. On these estimates the lowest lock is at the slow
  corner at 125 C, 40 mV above the window's edge.
- Below the pair's balance point the VINT device is in weak inversion, so
  ln F is nearly linear in VINT with a slope that falls as 1/T, and the
  lock frequency falls with temperature at about the same rate through
  rsil. A lock inside that region therefore holds the per-update gain
  within the process share at both temperature ends. The slope falls away
  where the floor and the units' leak take a large share of ICTRL, and
  above the balance point where the degeneration and the tail limit the
  current.

Clock generator
---------------

- loop_model found 4, 3, 4 and 2 F edges per P period at the fast corner at
  125 C. A scratch run of gm, cco, clkgen and the bridge at that corner,
  with the model bench's 1 ns step limit, showed clean F edges from 0 to
  1.32 V, but the master latch of the first flip-flop flipped while its
  input gate was closed (m1 rose from 0 to 1.07 V in one 0.17 ns step with
  F steady high). With a 0.1 ns step limit the counter divided by four. The
  restoring ngspice build failed the same way at 1 ns, so the cause is not
  the retry fault. Most likely the Newton iterates of a step taken while
  the restorer's output crosses the inverter threshold swing the clock
  nodes and load D into the closed latch, which then converges in its
  other state. About
  20 fF of cap_cmim on each stored node (m1, m2, s1 and Q) now hold the
  states through such steps. The scratch run then gave four F edges in
  every P period at codes 63 and 32 until ngspice stopped it with "timestep
  too small" at 1.9 us, and loop_model at the fast corner at 125 C gave
  ``divider_ok = 1`` (``lm1_fast_125``). With the present gm and cco it
  gives ``divider_ok = 1`` at the fast corner at 125 C and the slow corner
  at -40 C (``loop_model4_fast_125``, ``loop_model4_slow_-40``).
- The capacitors load each flip-flop with about 80 fF more, which adds
  about 0.5 uA of supply current with F at 10 MHz.

Loop model
----------

- With the first cut's block figures the model settled at VINT 0.48 V, so it
  did not reproduce the first cut's closed-loop run on the restoring build.
  That run used ``tran 2n``, so the solver's largest step was 2 ns. A run of
  the first cut's gm, cco and clkgen (with the bridge as load) at code 32 and
  VINT held at 0.52 V, on the installed ngspice at typical, 27 C, gave these
  F edges per P period:

  .. list-table::
     :header-rows: 1
     :widths: 14 50 18

     * - Largest step
       - F edges per P period
       - CPU time
     * - 2 ns
       - 2, 2, 1, 1, 2, 1, 2, 1, 1, 1, 3, 1, ... (P toggled 47 to 216 ns
         apart)
       - 89 s
     * - 1 ns
       - 3, 1, 3 (then "timestep too small" at 1.21 us)
       - 28 s
     * - 0.5 ns
       - 3, 3, 2, 3, 4, 4 (then "timestep too small" at 2.63 us)
       - 68 s
     * - 0.2 ns
       - 4 in every period, P toggled every 218 ns
       - 242 s
     * - 0.1 ns
       - 4 in every period, F 9.17 MHz
       - 442 s

  So the first cut's clkgen divides its own CCO's output by four. With a
  large step the solver runs through the counter's clock skew and the
  counter miscounts, which is what the closed-loop run showed. The model
  now takes a divide pattern (the counter states advanced on each F edge).
  With the pattern of the 2 ns run typed into the first cut's case, the
  model no longer settles: VINT falls to 0.25 to 0.35 V within 1.5 us of
  LOOP_EN and the ring stops for good, at each of 12 LOOP_EN times from 4.0
  to 4.41 us. Other runs of the same deck stopped that way, but the
  documented run's ring restarted and VINT swung up to 0.89 V, so the case
  stays a listed miss.
- Icarus lost a ``string`` passed into a task and mishandled ``case`` on
  strings, both silently. The parameter path became a module variable and
  the cases an if chain.
- The preset is slew-limited at 0.25 to 0.28 V/us by the pump follower, so
  the model carries a preset slew.
- A ring started from ``.ic`` at low VINT stalled and then needed more
  current to restart than one started by EN. The extraction deck starts the
  ring by EN and measures the highest code first.
- A settled period with VINT at 0 V while F was held at the end of the
  tuning table counted as lock. Lock now also needs VINT inside the measured
  tuning points.
- The bench's divider run used a 1 ns step, and gave 4, 3, 4 and 2 F edges
  per P period at the fast corner at 125 C. The same deck at 0.1 ns and at
  0.2 ns gave 4 and 4. The divider run now uses a 0.2 ns step. In both fine
  runs the ring at code 0 slowed from 79 to 123 ns a period and stopped
  about 0.25 us after the code changed.
- The tuning points were judged 0.1 us after each VINT step, over 0.3 us.
  At -40 C the ring's frequency was still changing 0.4 us after a step
  (at typical, code 32, the period grew from 36 to 80 ns over the 0.4 us at
  0.55 V), and F at the preset was read 0.3 us after the ring's first edge.
  The other codes' curves were scaled from F at the preset, so the curve
  of the code that the cases held disagreed with its own sweep at another
  supply by a factor of 2 to 3, and the cases ran on a curve that was not
  the circuit's. Each point is now held 0.8 us and judged
  over its second half, the ring is given 1.2 us to start before the search
  codes, the code that the main run finds is swept itself, and F at the
  preset is one of that code's points.
- Recovery from VINT = 0 V failed in the model at every corner. The sweep's
  0 V point was taken from a ring slowing down from 0.35 V, and its stop
  frequency was applied to another code's scaled curve, below which that
  curve already lay. The bench now runs the ring from EN with VINT held at
  0 V at the code found (``floor_mhz``) and puts that point in the table.
- With the measured points the curve is steep at the lock. At typical,
  -40 C, F at code 32 went from 8.02 MHz at the preset (0.523 V) to
  12.08 MHz at 0.55 V, so the per-update gain is 0.122 with 4.84 pF
  (loop_model, ``build/design/model/v5_tt_-40``), above its 0.1 limit, where
  the unsettled curve had given 0.035.
- The supply step at typical at -40 C settles at 1.32 V with VINT at
  0.539 V, but the short sweep there read the ring as stopped at 0.40 V, so
  its measured span is 0.55 to 0.70 V and the settled run does not count as
  lock (``v5_tt_-40``). A fourth point at 0.5 V would cover it, but took the
  bench past its 10 minutes at that corner (``v6_tt_-40``, a time-out).
- The ring does not run on the floor current at -40 C. Started by EN with
  VINT held at 0 V, it made one F edge about 1 us after EN and none in the
  next 1.3 us at typical and at the slow corner (``floor_mhz`` 0), and it
  stopped at 0.42 V and below at typical. The recovery case therefore fails at
  -40 C on the circuit's figures, not the bench's.
- Band hold from -40 C to 125 C fails on the circuit's fine range. The code
  found at -40 C gives 7.57 MHz at typical and 8.39 MHz at the slow corner
  at 125 C with VINT at 0.40 V, against a lock near 6.24 and 8.00 MHz, so
  the loop would need VINT below the window (``v5_tt_-40``, ``v5_slow_-40``). At
  typical the model settles there with VINT at 0.284 V.
- At the slow corner at -40 C the ring at code 63 with VINT at the preset
  made its first F edge 1.1 us after EN and then edges 290, 22 and 163 ns
  apart, so F at the preset read 0 for code 63. The model's codes above 32
  then fall towards 0, and the code that the main run finds changes from
  one sweep to the next (63, 46, then 38 in ``v5_slow_-40``). With the short
  sweep at four points the main run at code 46 did not lock in 40 us
  (``v6_slow_-40``). The search deck needs a longer start or to start at
  code 32, as the band search does.
- At the slow corner at 125 C, F at the preset read 0 at codes 32 and 0,
  since the search deck's judged 0.25 us needs two full F edges and so
  reads a ring below 4 MHz as stopped. Codes below 59 were then scaled
  towards 0, and the main run ended at code 52, where F at VINT 0.40 V is
  8.89 MHz against a lock near 8.00 MHz, with no lock in 40 us
  (``v5_slow_125``). The search deck needs longer windows at its low codes.
- At the fast corner at -40 C, VREF is 0.581 V. The sweep at code 17 read
  11.29 MHz at 0.6 V and the ring as stopped at 0.5 V and below, so the
  lock near 8.24 MHz falls between measured points and outside the
  measured running span of 0.6 to 0.75 V, and the main run is not judged
  locked (``v5_fast_-40``). The sweep's points are absolute, while the ring's
  range follows VREF, which runs from 0.433 to 0.581 V over the corners.
  They should be taken at offsets from the measured VREF.
- At the fast corner at 125 C the divider run at 0.2 ns gave 4, 4, 4, 4 F
  edges per P period, and the ring ran on the floor at 3.08 MHz. VINT then
  rose from 0 to 0.29 V in the 30 us recovery run, and the eight release
  runs had not settled by their 24 us end, with a per-update gain of 0.018
  there (``v5_fast_125``). With the same parameters an 80 us recovery run and
  a 60 us release run settled, but the lock was read 76 and 55 us in, near
  their ends, so these cases are bounded by their run lengths and the slow
  loop at this corner, not by a dead state.
- C_INT was scaled in scratch runs of the model on each corner's measured
  parameters, 60 us long (v5 runs). Lock time, overshoot and per-update gain:

  .. list-table::
     :header-rows: 1
     :widths: 16 21 21 21 21

     * - C_INT
       - tt, -40 C
       - slow, -40 C
       - tt, 125 C
       - fast, 125 C
     * - as measured
       - 4.84 pF: 20.5 us, 0.016 %, 0.122
       - 4.36 pF: 38.6 us, 0 %, 0.041
       - 4.89 pF: 40.0 us, 0.001 %, 0.069
       - 5.35 pF: 56.1 us, 0 %, 0.019
     * - 3.2 pF
       - 17.7 us, 0.026 %, 0.184
       - 31.7 us, 0 %, 0.055
       - 30.5 us, 0 %, 0.105
       - 53.1 us, 0 %, 0.032
     * - 2.4 pF
       - 16.4 us, 0.029 %, 0.246
       - 26.9 us, 0 %, 0.074
       - 26.1 us, 0.002 %, 0.140
       - 48.5 us, 0 %, 0.043
     * - 1.6 pF
       - 15.0 us, 0.049 %, 0.369
       - 22.1 us, 0 %, 0.111
       - 21.6 us, 0.003 %, 0.210
       - 38.4 us, 0 %, 0.064

  A gain of at most 0.1 at typical at -40 C needs about 6 pF (0.098, lock
  22.5 us), where the slow corner at -40 C takes 46.7 us. The gain differs
  by a factor of 6 between corners at one C_INT, from the slope of the
  tuning curve at the lock, so no C_INT meets both. The other two corners
  had no lock on the model to scale.
- The lock time is taken against the drive period over the last 1 us of
  the run. At the slow corner at -40 C the period still creeps, so the same
  parameters give 33.7 us in the bench's 40 us run and 38.6 us in a 60 us
  run. The main run should be longer than the limit it is judged against.
- The PFDs now end UP and DN one reset delay after the later of the VO and
  QR edges. The model follows the circuit, with the delays to the end of
  UP and of DN taken from the core's UP and DN outputs in the bench's
  detection-path run at the corner, where both pulses come in every half
  period. These delays include the NAND, the delay cell and the output
  gates, so they come out longer than the delay cell alone: 0.655 and
  0.653 ns at typical at -40 C (``c_tt_-40``), 0.981 and 0.986 ns at the
  slow corner at -40 C (``c_slow_-40``) and 1.314 and 1.307 ns at the slow
  corner at 125 C (``a_slow_125``), all loop_model runs under
  ``build/design/model2/``. The pump's charge per pulse is now measured
  with pulses of these widths (it was 10 ns), and an UP and DN pair of the
  same widths is compared with the model's sum. The pair gave 0.035 fC
  against 0.039 fC in the model at typical at -40 C, 0.046 against
  -0.016 fC at typical at 125 C (``c_tt_125``), -0.032 against 0.014 fC at
  the slow corner at -40 C and 0.013 against -0.032 fC at the slow corner
  at 125 C, so the model's pair charge is within 0.07 fC.
  The first cut's case keeps a zero delay, where the model ends both
  pulses at once as before.
- The search deck judged codes 32 and 0 over 0.25 us, so it read a ring
  below 4 MHz as stopped (F at the preset 0 at the slow corner at 125 C).
  It now holds code 0 from EN, as the band search does, judges code 63
  with the divider and codes 32 and 0 in a run without it over 1.6 us
  windows. At the slow corner at 125 C it read 9.68, 7.79 and 5.37 MHz at
  codes 63, 32 and 0 (``a_slow_125``).
- The divider count needs two whole P periods at code 63. With 0.6 us and
  then 1.0 us at code 63 it counted none at the slow corner at both ends
  (``a_slow_125``, ``c_slow_-40``), so the window is now 1.6 us. It then
  counted 4, 4 at the slow corner at -40 C (``d_slow_-40``).
- The sweep points are now offsets from the VREF measured in the search
  run (+0.25, +0.1, 0, -0.08 and -0.15 V down, then -0.05 V up, and +0.2,
  +0.05, -0.1 and -0.2 V in the short sweep). At the other supply, VREF is taken
  as the same share of VDD and measured again in the sweep (0.449 V at
  1.08 V and 0.550 V at 1.32 V at typical at -40 C, ``c_tt_-40``). Points
  below VREF are held 1.2 us and the floor 8 us, each judged over its
  second half, so the bench reads down to 1.7 and 0.5 MHz. The floor now
  reads 1.30 MHz at typical at -40 C and 1.24 MHz at the slow corner at
  -40 C, and the recovery case locks at both (``c_tt_-40``,
  ``c_slow_-40``).
- The sweep's first window, which is not judged, lasts 1.6 us at codes 48
  and above, since code 63 gave its first ring period 1.1 us after EN at
  the slow corner at -40 C. Other codes start in 0.8 us.
- The main run now lasts 60 us, and the lock time is the time after which
  the drive period stays within 0.1 % of its final value to the end of the
  run. The recovery case runs as long, because VINT climbs from 0 V on the
  1 to 2 MHz floor ring. At the slow corner at 125 C it locked 48.1 us
  after LOOP_EN in a 60 us model run on that bench's parameters, where the
  30 us run had not settled (``a_slow_125``).
- The supply step came 12 us after LOOP_EN, before the loop at 1.08 V had
  settled, and the case did not lock in its 30 us at -40 C at typical and
  at the slow corner (``c_tt_-40``, ``c_slow_-40``). A model run on the
  typical parameters with the step at 30 us and 60 us in all settled at
  VINT = 0.544 V, 21.7 us after the step. The bench now steps at 30 us and
  runs 60 us. Rerun so, the case locked at typical at -40 C with VINT at
  0.544 V and at the slow corner at -40 C at 0.559 V (``d_tt_-40``,
  ``d_slow_-40``).
- At typical at 125 C the supply step still did not lock with the step at
  30 us (a model run on the ``c_tt_125`` parameters). At 1.08 V the loop
  at code 7 settles with VINT near 0.365 V, below the short sweep's lowest
  point at 1.32 V (0.449 V), where the model holds F at its end value, so
  VINT climbed at 1.5 mV/us with no frequency change and reached the
  measured span only about 85 us in. The short sweep now also takes a
  point 0.2 V below VREF. The fast corner at 125 C failed the same way
  (code 0 gives 6.35 MHz at 0.35 V and 1.08 V against a lock near
  5.01 MHz, ``c_fast_125``), and so did band hold at the fast corner at
  -40 C (code 4 gives 6.98 MHz at 0.45 V at 125 C against 5.01 MHz,
  ``c_fast_-40``). Neither was rerun with the new point.
- At the fast corner at 125 C the eight release runs of 24 us had not
  settled, since the loop there takes 43.7 us from EN (``c_fast_125``).
  On that run's parameters, 60 us release runs all locked 35.7 to 36.4 us
  in (model runs by hand). Release and band hold now run 60 us, like the
  main run. This was not rerun on the bench.
- The bench took 10 minutes of wall time at typical at -40 C with the
  windows above and a second sweep whenever the main run found another
  code (``a_tt_-40``, ``b_tt_-40``, both cut off by the bench's limit).
  The second sweep was dropped, so a main run that finds another code runs
  on the swept curve scaled to that code's F at the preset. It did at
  every corner run so far (28 to 15 at typical at -40 C, 49 to 37 at the
  slow corner at -40 C). A sweep deck with ``reltol=1e-3`` took 36 CPU s
  against 80 s at ``1e-4`` but moved F by 1.3 to 6.5 %, and ``3e-4`` took
  59 s and moved F by up to 3 % (the slow corner at 125 C, code 32, by
  hand on the ``a_slow_125`` deck), so the tolerance was kept.
- The ring lags VINT by about 0.3 to 0.5 us. At the slow corner at 125 C,
  code 32, F fell from 13.5 to 12.2 MHz inside the judged half of the
  0.5 V point and from 5.2 to 4.8 MHz at 0.35 V (``a_slow_125``), so the
  points below the top read high after each step down. This is the likely
  reason why the swept code's F at VREF lies above the search run's F at
  the preset at neighbouring codes and the main run picks a lower code.
  Windows long enough to settle to 1 % (about 1.5 us) would take the bench
  past its time. The lag is now measured (below).

- On the whole design (full Q-side replica, PFD reset delay, the pump's
  follower and cascode, the widened code span and the 23 um bridge
  capacitors) the model bench locked at every corner and end
  (``build/design/int4``, schematic blocks and the model): 29.3 and
  34.0 us at typical at -40 and 125 C, 30.4 and 27.6 us at the slow corner,
  23.2 and 37.0 us at the fast corner, overshoot under 0.01 %, VINT at lock
  0.458 to 0.560 V. The release, re-enable, recovery, band-hold and
  supply-step cases all locked. The per-update gain was 0.049 to 0.083,
  except 0.1005 at the fast corner at 125 C, where the search ends on
  code 4. Seven of the ten mismatch samples at the slow corner at -40 C locked
  in 26.3 to 31.0 us before that run was stopped for the full sign-off
  run; the other three had not finished.
- The ring's lag behind its current had never been measured. The first
  cut's case carried a typed-in 45 ns and the bench a fixed 20 ns. It was
  measured on the first cut's gm and cco at code 32, typical, 27 C,
  1.2 V, with VINT stepped through 1 kohm to 0.52, 0.60, 0.45, 0.52,
  0.345, 0.55, 0.17, 0.69 and 0.43 V, 2 us each, and clkgen's two input
  inverters as the load (``build/design/model3/firstcut_lag/lagload``,
  schematic, 0.5 ns largest step). The lag is not one pole. After a step
  down F fell fast at first and then ever more slowly, and after a step
  up from a low F it rose slowly at first. The F edges fit

  .. math:: \frac{dF}{dt} = \frac{F_{target} - F}{\tau(F)}, \qquad
            \tau(F) = \tau_{10} \left(\frac{10\ \mathrm{MHz}}{F}\right)^{n}

  with tau_10 = 61 ns and n = 1.0, within 0.004 cycles rms over 2.8 to
  13.8 MHz. The gm's unit mirror node moved the same way in that run,
  fast up and slowly down, between 0.07 and 0.21 V, so its diode runs in
  weak inversion.
  The same deck with a 2 ns step gave 64 ns and n = 1.25
  (``lagload2n``). With the whole clkgen and the bridge as the load the
  deck stopped with "timestep too small" at 3.7 us (2 ns step, ``lag2n``)
  and 0.76 us (0.5 ns step, ``lag05n``).
- In the same run the ring did not stop as soon as VINT fell below its
  stop level. After the step from 0.52 to 0.345 V its half periods grew
  from 90 to 250 ns within 0.25 us, and it stopped 0.74 us after the
  step, after a last whole period at 2.0 MHz (0.67 us and 2.1 MHz after
  the step to 0.17 V). Held in 10 mV steps of 1.5 us down from 0.43 V, it
  ran at 4.13 MHz at 0.40 V and 1.56 MHz at 0.36 V and stopped at 0.35 V
  (``stall``). Stepped up from a stopped ring at 0.17 V, it started again
  at 0.36 V and at every level above (``restart``). The case's stop and
  start levels of 4.5 and 7.0 MHz and its points below 0.43 V, which had
  been extrapolated, were wrong. The case now holds the measured points
  and stops and starts at 1.5 MHz. The 2 ns runs gave the same points
  within 5 % and the same stop and start (``stall2n``, ``restart2n``).
- The model's ring now follows its static target with that law and stops
  and starts on the F of its own lagging current, not on the target.
  Below the lowest F of the fit the lag is held at its value there. The
  bench fits the law to the F edges after each VINT step of the main
  sweep (``loopmodel.ring_lag``), and to the short sweeps for band hold
  and the supply step, which fall back to the corner's law where fewer
  than two steps ran four whole periods. The first model search, which
  only picks the code to sweep, runs without a lag.
- With the measured lag the first cut's case is still not reproduced.
  Model runs by hand, 20 us, code 32, LOOP_EN at 24 times from 4.0 to
  4.86 us:

  .. list-table::
     :header-rows: 1
     :widths: 40 60

     * - Case parameters
       - Result
     * - measured lag (0.5 ns step), points and stop level, divide
         pattern of the 2 ns step
       - VINT fell to 0.11 to 0.34 V within 2 us and the ring stopped for
         good at every LOOP_EN time
     * - as above with the 2 ns step's lag (64 ns, n = 1.25), 12 times
       - the same
     * - exact divide by four, 12 times
       - locked at VINT 0.48 V at every time

  In the first row the ring never starts again because no UP current is
  held while it is stopped. At 9 of the 24 times no flip-flop holds and
  VINT stays at 0.29 or 0.34 V. At the other 15 the DN flip-flop waits
  for a VO edge that never comes, and VINT runs down to 0 to 0.04 V. The
  model's record samples VINT only at F edges and pump pulse ends, so the
  test reads the last VINT before such a stop as its lowest. This
  matches the deck's other runs, which stopped for good between 0.03 and
  0.34 V. The documented run restarted, with VINT rising 0.19 V in
  0.5 us while the ring was stopped, so a flip-flop held the UP current
  there. The case stays a listed miss.
- Why the DN flip-flop waited: the model set VO only at a scheduled
  crossing. With the 2 ns divide pattern P sometimes toggles again before
  the bridge crosses, the crossing is dropped, and the next edge's jump
  can carry D across the threshold with no VO edge in the model, where
  the comparator would give one. A scratch copy of the model in which VO
  also follows D's side of the threshold after each jump (not committed,
  because the present design's loop_model rows were not rerun on it)
  gave no DN hold at any of 23 LOOP_EN times from 4.0 to 4.88 us. VINT
  then rose once to 0.64 to 0.68 V at 19 of them, the ring stalled at
  VINT 0.283 V with nothing held, and it stayed stopped. So that copy is
  closer to the documented run but does not restart the ring or reach
  0.89 V, and the case stays listed. In normal running the jump never
  carries D across the threshold, so the change should leave the present
  design's figures alone, which the next loop_model run must show.
- On the present design the lag at the main sweep's code was 330 to
  600 ns at 10 MHz with n = 0.84 to 1.16, five to ten times the first
  cut's, and the short sweeps gave 250 to 780 ns. The fit steps tau_10 by
  about 4 % and n by 1/32 in its last round, so equal figures recur. The
  loop model locked at every corner and end on these laws (loop_model,
  ``build/design/model3/<corner>_<temp>``, schematic blocks and the
  model, C_INT as widened to 41 um):

  .. list-table::
     :header-rows: 1
     :widths: 16 14 14 14 14 14 14

     * - Corner
       - tau_10, n
       - lock time (40 us)
       - overshoot (25 %)
       - VINT at lock (0.4 to 0.7 V)
       - per-update gain (0.1)
       - code
     * - tt, -40 C
       - 359 ns, 0.97
       - 27.6 us
       - 0 %
       - 0.531 V
       - 0.073
       - 21
     * - tt, 125 C
       - 603 ns, 1.16
       - 27.5 us
       - 0.005 %
       - 0.451 V
       - 0.087
       - 32
     * - slow, -40 C
       - 330 ns, 0.84
       - 30.4 us
       - 0 %
       - 0.502 V
       - 0.045
       - 39
     * - slow, 125 C
       - 603 ns, 1.06
       - 22.9 us
       - 0 %
       - 0.453 V
       - 0.064
       - 35
     * - fast, -40 C
       - 359 ns, 0.97
       - 24.1 us
       - 0 %
       - 0.563 V
       - 0.077
       - 12
     * - fast, 125 C
       - 553 ns, 1.06
       - 31.8 us
       - 0 %
       - 0.480 V
       - 0.093
       - 3

  The divider, all eight release phases, re-enable, recovery, band hold
  and the supply step locked at every one. C_INT read 4.58 to 5.59 pF.
  Each bench took 390 to 582 s of wall time with three simulations at a
  time on the shared machine (582 s at typical at -40 C).
- Mismatch sample 5 at the slow corner at -40 C found no operating point
  in the search deck with any option set ("initial timepoint: trouble
  with node en"), as before. The tuning decks now start from zero where
  that happens. Run by hand with that sample's header (seed 5) and the
  present netlist (``build/design/model3/slow_-40_s5``, 338 s), the
  search deck ran from zero in 87 CPU s with four F edges in its P period
  and F at the preset of 9.20, 6.44 and 3.29 MHz at codes 63, 32 and 0,
  against 9.64, 6.82 and 3.45 MHz on the nominal die. The loop locked in
  33.0 us, at VINT 0.504 V and code 41, with a per-update gain of 0.040.
  The bench at the slow corner at -40 C with ten samples
  (``build/design/model3/slow_-40_mc``, 1279 s of wall time at three
  simulations at a time) took the zero start on sample 5 alone and gave
  the same figures there. All ten samples and the nominal die locked, in
  25.7 to 33.0 us, at VINT 0.486 to 0.513 V, with per-update gains of
  0.040 to 0.066.
  At the slow corner at 125 C (``slow_125_mc``, 1085 s) no sample needed
  the zero start, and all ten and the nominal die locked in 22.6 to
  29.6 us, at VINT 0.451 to 0.464 V, with gains of 0.056 to 0.064.
- The tuning points are still the means over the second half of each
  window, so after a step down the low points read high while the ring
  still lags (0.42 V read 3.77 MHz at typical at -40 C). The model now
  adds the lag on top of that curve. The fitted F_target of each window
  would give the settled point, but was not put in the table. Open.
- The bench takes a stopped ring's start level as the static F at the
  VINT where it started, which the lagging F only reaches in the limit
  (5.90 MHz at typical at -40 C). The recovery case starts from the floor
  ring and is not affected. Open.

- The case's divide pattern had been measured at VINT 0.52 V only, and the
  model used it at every F. We tested whether the 2 ns step's miscount
  depends on F, so that the counter would count right on a slow ring and
  wrong on a fast one and drive the swing. It does not. The first cut's
  gm, cco and clkgen with the bridge and detector as load, VINT held at
  eleven levels from 0.38 to 0.90 V, ``tran 2n`` on the restoring build,
  advanced 1.74 to 2.42 states a rising F edge at every level from 2.46 to
  17.6 MHz, with no trend (Benches, design runs). The same deck at 0.2 ns
  divided by four exactly at 0.38, 0.52 and 0.80 V. The case now holds the
  eleven patterns, and the model takes the pattern of the level nearest
  the ring's present F (``divide_band`` lines).
- A scratch model in which VO also follows D at each drive edge's jump
  (the idea of the entry above) was tried again with the new patterns. The
  rerun below gives it no support. The first cut's VO kept its level for
  400 ns after LOOP_EN through four drive edges, one of them after a 49 ns
  half period, and the rerun shows DN held for a VO edge that never came,
  which is exactly what that rule removes. The rule was dropped and the
  model keeps VO to the scheduled crossings.
- The first cut's closed-loop deck was rerun on the restoring build with
  LOOP_EN at 4.0, 4.1 and 4.2 us (146 to 162 CPU s each, all loop signals
  saved). No run repeats the documented swing to 0.89 V. With LOOP_EN at
  4.0 us VINT went 0.46, 0.31 (ring read as stopped), 0.46, 0.36 (stopped),
  0.46 and 0.15 V at 0.5 us intervals from 4.5 us, and the ring stopped
  for good at 7.2 us with VINT at 0.031 V. With LOOP_EN at 4.2 us it
  stopped once, restarted, and stopped for good at 6.2 us with VINT at
  0.301 V. With LOOP_EN at 4.1 us VINT rose to 0.63 V first, and the ring
  stopped for good at 6.0 us with DN held and VINT run down to 0 V. These
  match the deck's other runs, which stopped for good between 0.03 and
  0.34 V. The saved signals show each mechanism that the model carries:

  - a QR edge whose VO partner never comes in its PM half period holds
    DN to the end of that half period (137 ns at 4.17 us, VINT 0.467 to
    0.311 V);
  - a ring slowed by a low VINT leaves a VO edge waiting for its QR
    partner, and that UP pulse lifts VINT back (187 ns at 4.41 us, 0.33 to
    0.57 V, and 189 ns at 5.07 us), which is how the ring restarts;
  - the last DN hold (157 ns from 7.23 us) takes VINT from 0.150 to
    0.031 V and ends when VO's edge comes, so both flip-flops of that
    half period are set, nothing is held, and the ring stays stopped.

  The same runs show the first cut's counter dividing by one to three, and
  about half of the PFD pulses started by a flip-flop that set on the
  wrong edge of its clock when it was armed with that clock high. The
  model has neither, and the second cut's PFD has other flip-flops.

- On the model with the eleven patterns, LOOP_EN at 4.0 us gave VINT 0.46,
  0.41, 0.48, 0.46 and 0.35 V at the same times and a ring stopped for
  good at 6.6 us with VINT at 0.142 V, and LOOP_EN at 4.2 us one stop and
  restart, then a stop for good at 5.7 us with VINT at 0.104 V, and
  LOOP_EN at 4.1 us the same end after one restart, where the rerun had
  none (both read on the rerun table's 0.5 us grid). Over 24
  LOOP_EN times from 4.0 to 4.92 us no run settled, in 13 the ring fell
  below its 1.5 MHz stop level and started again one to four times, and
  in every one it stopped for good by 20 us with VINT between 0 and
  0.28 V (model runs by hand). The model therefore reproduces the
  deck's course as the rerun shows it, except that at 4.0 us its ring
  slows to 4.6 MHz without being read as stopped. The documented run
  stays a listed miss, and the rerun at 4.0 us is a second listed miss
  for its two restarts.
- The model record now samples VINT every 50 ns while EN is high, since a
  stopped ring gives no F edge to sample it, and a DN hold that ran VINT
  down to 0 V was read at its last value before the stop.

Loop simulation
---------------

- The first loop run took 9.5 CPU minutes for 4 us. ``tran 0.2n`` limits the
  internal step to 0.2 ns, so every point was spent on the step limit.
- With the step limit raised to 0.5, 1, 2 or 5 ns, every whole-loop run so far
  stopped with "timestep too small" 2 to 5.5 us after the start, naming IBIAS,
  EN, ICTRL or VDD. Runs of gm and cco alone, and of gm, cco and clkgen, went
  5 us cleanly. Adding the core failed even with ideal resistors and capacitors
  in the filter and with the detector and charge pump removed. In the runs
  that were dumped, the failure came while the CCO restorer was switching,
  just after the accepted step had doubled to about 1 ns.
- ``cshunt=1e-16`` (in the sign-off's ngspice options) moved the failure later
  but did not remove it. Larger values (1e-14 and up) ran 10 us but slowed
  the CCO by 32 %, so they change the circuit and were not used.
- Before each failure the accepted step doubled eight times in a row, from
  9 ps to 0.95 ns, while the CCO restorer was switching, and Newton then
  failed at every step size. The default ``chgtol`` of 1e-14 C is larger than
  any node charge here (a few fF at about 1 V), so the truncation check hardly
  limits the step on these microamp nodes. ``chgtol=1e-16`` ran 10 us cleanly
  at the typical and fast corners, but still failed at 14.7 us at typical and
  9.9 us at the slow corner, before the search had finished, at about
  70 CPU seconds per simulated microsecond. PSP103 rebuilt without its SOA
  check, pivoting changes and a sine REF_CLK did not remove the failure.
  The loop rows stay open until the cause is found and a run fits its budget.
- The bench's 2 uA bias source, with 20 Mohm in parallel, drove IBIAS to
  4.8 V while EN was low, because power-down opened the reference diode's path.
  gm now sinks the host current at power-down.
- On the restoring build (a design run, not sign-off) the present design's
  loop deck at typical, 27 C, locked 16.48 us after EN at 8.048 MHz, within
  0.06 % of the lock point, but drew 75.2 uA against the 70 uA allowed. The
  earlier design drew 48 to 63 uA in the same deck. Since then the Q-side
  replica copies all three preamplifier stages and the comparator, its
  ramps charge rsil and cap_cmim from the driver copies, and the detector's
  later pairs are larger. The extra current has not been traced block by
  block, and the supply_current row stays open.
- Read back from the sign-off run: the model's main run at the slow
  corner at -40 C (``loop_model``, ``main.rec``) closes the loop at
  13.98 us on code 39 with VINT at the 0.449 V preset, then VINT rises
  as a first-order settle (0.466 V at 15 us, 0.492 at 18, 0.502 at 22,
  0.5048 at 31) to 0.505 V with no overshoot, and F settles at
  14.02 MHz. The lock-point bench puts the transistor lock at that
  corner at 12.837 MHz. The model's locked F is 7 to 9 % above the
  transistor lock point at every corner and end of that run (10.91
  against 10.142 MHz at typical at -40 C, 5.355 against 5.000 MHz at the
  fast corner at 125 C), so the model's bridge and detection-path
  figures do not yet place the lock where the circuit does. Its
  dynamics rows are judged near its own lock, where the tuning slope and
  so the update gain differ from the circuit's. This is the first thing
  the model's agreement row will have to close.
