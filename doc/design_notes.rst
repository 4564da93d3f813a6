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
  width holds the reading anywhere inside it. Open.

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

Loop model
----------

- With the first cut's block figures the model settles, so it does not
  reproduce the first cut's closed-loop run on the restoring build, and the
  validation test stands as a listed miss. In that run P toggled 183 to
  331 ns apart against 435 ns, on most F rising edges, even before LOOP_EN.
  A scratch run of the first cut's gm, cco and clkgen at code 32 gave
  1, 1, 2, 1, 1, 0, 3, 0, 2, 2, 2, 1 F edges per P period, so the first
  cut's clkgen did not divide its own CCO's output by four, which the
  model's ideal divider cannot show. The model bench therefore counts F
  edges per P period on transistors (``divider_ok``) and prints no loop
  figure where the divider fails. The dead state does reproduce: the first
  cut's ring never starts from VINT = 0.3 V on the model.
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

- On the present blocks, clkgen driven by the ring gives 4, 3, 4 and 2 F
  edges per P period at the fast corner at 125 C, where the ring runs slowest
  at the preset, so the model bench prints no loop figure there. Open.
- The model locks in 22.9 to 37.4 us from EN at the other corners and ends,
  so the 40 us lock time leaves little room. Six of the ten mismatch samples
  at the slow corner at -40 C miss it or do not start at the preset.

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
