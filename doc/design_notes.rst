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
