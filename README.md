# Vigmet

Vigmet is a thermal-monitor IP for the power-management chips of a 1.2 V IHP SG13G2 product. It turns die temperature into the frequency of a frequency-locked loop. The loop holds an RC polyphase filter at 90 degrees, so the locked frequency follows 1/(RC), and the silicided poly resistor (rsil, +0.31 %/K) makes that frequency the temperature reading. The host counts FOUT against its own clock, trims once at 27 C and applies a fixed fifth-order fit. The target is -40 to 125 C within 2.0 C (3 sigma).

The detector uses dual zero-crossing detection. A rising-edge and a falling-edge phase detector compare the filter output with the quadrature phase Q, and their UP and DN outputs are merged. A detector offset moves the two crossings in opposite directions, so it cancels to first order.

This is the second cut. Every block is on transistors and the lock of the loop is shown on transistors by the lock-point bench, which finds where the held pump current changes sign against a bench clock, at every corner, both temperature ends and over mismatch. The loop's dynamics from EN (band search, lock time, overshoot, release, re-enable, recovery, band hold, supply step) are shown on a real-number model whose figures come from transistor runs of the blocks. ngspice-45 still stops every whole-loop transient before the loop closes, so the specification's whole-loop rows stay open with reasons that start with 'tool:'. The table below and `signoff/pending` say what is met.

## Block diagram

```
             +--------------------------------------------- FOUT
             |
 +-----+  F  |  +--------+  P, PB  +-----+ X, Y +---------------------+ UP  +----+ VINT +----+ ICTRL
 | cco |-----+->| clkgen |-------->| ppf |----->| det: preamplifier,  |---->| cp |----->| gm |------+
 +-----+        | /4, QR |--PM, QR--------------| latch, RE-PFD,      |---->|    | C_INT|    |      |
    ^           +--------+                      | FE-PFD, merge       | DN  +----+      +----+      |
    |                                           +---------------------+        ^ VREF     ^         |
    |                        COARSE[5:0], LOOP_EN  +--------+<-- REF_CLK        +----------+         |
    |   F ------------------------------------------>| search |---------------------------->|         |
    |                                                +--------+--> READY                            |
    +-----------------------------------------------------------------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| ppf | `circuits/ppf.spice` | two 57 kohm rsil arms, two 0.80 pF cap_cmim bridge capacitors, 2C cap_cmim loads |
| det | `circuits/det.spice` | rsil and cap_cmim input filter on X and Y, three-stage resistor-loaded PMOS preamplifier, comparator, latch armed by PM, rising- and falling-edge PFDs with PM windows, merge with a reset delay |
| cp | `circuits/cp.spice` | cascoded 0.58 uA UP source and DN sink steered between VINT and an idle node held at VINT by a 2 uA follower, 5.0 pF C_INT, preset through the follower |
| gm | `circuits/gm.spice` | bias reference from IBIAS, VREF (720/1728 of VDD from an rppd divider), degenerated pair between VINT and VREF, floor current, 16 + 6-bit multiplying mirror |
| cco | `circuits/cco.spice` | 9-stage pseudo-differential ring on a current-fed rail, start hold until the rail is up, mirrored comparator restorer |
| clkgen | `circuits/clkgen.spice` | Johnson divide-by-4, bridge drivers, Q through a copy of the bridge drivers into rsil ramps, and a Q-side replica of the whole preamplifier, comparator, latch and buffer |
| search | `rtl/search.sv` | 6-bit successive-approximation band search over 8 CCO periods a step, LOOP_EN and READY |

`circuits/core.spice` (ppf, det, cp) and `circuits/vigmet.spice` (the analog top with kit buffers between the logic and the analog blocks) are the levels above. `model/` holds the real-number model of the loop.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | in | high runs the sensor, low powers it down and resets the logic; must stay low until VDD is in range |
| REF_CLK | in | 24 MHz reference for the band search |
| IBIAS | in | 2 uA into the pin |
| FOUT | out | CCO output, about 7.9 MHz at 27 C typical, counted by the host |
| READY | out | band found and loop closed for 256 REF_CLK cycles; the loop can still be settling when READY rises (at the fast corner at 125 C, F was 2 % below its final value at READY: schematic, a design run on the restoring ngspice build, in Benches), so the host counts FOUT from 40 us after EN |

## Results

Each figure names its source: schematic (a block bench on transistors), lock point (the `lockpoint` bench, clkgen and core on transistors from a bench clock with VINT held) or model (the `loop_model` bench, the real-number model with block figures simulated at the same corner and sample). No layout is drawn yet, so nothing is extracted. The figures come from the whole `signoff run` of the last `.ci/run` in a clean clone (`build/signoff/vigmet/spec/values.csv`). That run ended SIGNOFF OPEN, with every failing row on the open list, in 39 minutes. The slow corner is ss, 1.08 V, -40 C with low R and C, and the fast corner ff, 1.32 V, 125 C with high R and C. Each corner is also run at both temperature ends where a row says so. CPU times are in `doc/benches.rst`.

Figures at -40 C and 125 C are given as a pair.

| Row | Limit | tt | slow | fast | Source | State |
|---|---|---|---|---|---|---|
| Lock point found, stable polarity (`lock_point`) | a zero of the held pump current | 10.142 / 6.148 MHz | 12.837 / 7.761 MHz | 8.230 / 5.000 MHz | lock point | met |
| Lock point over 10 mismatch samples (`lock_point_mismatch`) | every sample | | 10 of 10 / 10 of 10 (12.74 to 12.98 / 7.72 to 7.85 MHz) | | lock point | met |
| Supply sensitivity from the lock points at 27 C (`lock_point_supply`) | 1.0 C/V | 0.30 C/V | | | lock point | met |
| Lock time from EN, search included (`model_lock_time`) | 40 us | 28.3 / 28.7 us | 31.1 / 25.2 us | 25.8 / 33.5 us | model | met |
| VINT overshoot (`model_overshoot`) | 25 % | 0.001 / 0 % | 0 / 0 % | 0 / 0 % | model | met |
| VINT at lock (`model_vint_window`) | 0.4 to 0.7 V | 0.533 / 0.455 V | 0.505 / 0.456 V | 0.567 / 0.485 V | model | met |
| Per-update gain (`model_update_gain`) | 0.1 | 0.069 / 0.081 | 0.043 / 0.061 | 0.071 / 0.085 | model | met |
| Release phases, re-enable, recovery from VINT = 0 V, band hold, supply step | all lock | all lock | all lock | all lock | model | met |
| Mismatch samples lock (`model_mismatch`) | every sample | | 10 of 10 / 10 of 10 | | model | met |
| Whole-loop rows (function, lock time, mismatch, supply current and sensitivity, stability, VINT window, release, re-enable) | locked | ngspice stops every run before LOOP_EN | same | same | schematic | open ('tool:'); on the restoring build the loop locked at every corner run (below) |
| Charge-pump mismatch, 0.4 to 0.7 V | 1.6 % | 0.20 / 0.42 % | 0.46 / 1.00 % | 0.27 / 0.75 % | schematic | met |
| Lock shift change from the pump's charge per pulse (`pump_charge_shift`) | 20 ps | 6.6 ps | 50.3 ps | 5.2 ps | schematic | open at the slow corner |
| Detector offset, 30 mismatch samples | 15 mV at 3 sigma | | -9.94 / +10.85 mV | | schematic | met |
| Detector hysteresis | 1 mV | 0.024 mV | 0.077 mV | 0.182 mV | schematic | met |
| PFD polarity and missed edges | right | right | right | right | schematic | met |
| Bridge driver on-resistance | 0.1 % at the slow corner | 0.044 % | 0.081 % | | schematic | met |
| Detection delay change, 1.08 to 1.32 V | 20 ps | 17 ps | 11 ps | 37.5 ps | schematic | open at the fast corner |
| CCO top, code 63, VINT 0.7 V | 16 MHz at the slow corner | | 42.7 MHz | | schematic | met |
| CCO bottom, code 0, VINT 0.4 V | 4.5 MHz at the fast corner | | | 2.64 MHz | schematic | met |
| F(0.4 V)/F(0.5 V) | at most 0.55 | 0.207 / 0.420 | 0.234 / 0.442 | 0.349 / 0.463 | schematic | met |
| F(0.7 V)/F(0.5 V) | at least 1.9 | 3.65 / 2.38 | 2.55 / 2.06 | 6.30 / 2.75 | schematic | met |
| Band step | 3 % | 1.43 / 1.22 % | 1.40 / 1.21 % | 1.52 / 1.11 % | schematic | met |
| Start-up from a supply ramp, and the ring on the floor current alone | started | 1 / 1 | 1 / 1 | 1 / 1 | schematic | met |

On the restoring ngspice build (design runs, never sign-off, `doc/benches.rst`) the loop deck locked at typical at 1.08, 1.2 and 1.32 V, at the slow corner at both temperature ends and at the fast corner at 125 C, 13 to 30 us after EN and within 0.18 % of the lock point where it had settled. The committed deck ends 7 us after LOOP_EN, too early for the slow corner at -40 C and the fast corner at 125 C. At the deck's default tolerances a locked loop took occasional kicks of 7 to 10 mV on VINT, and mismatch sample 1 at the slow corner at 125 C never locked, while at `reltol=1e-4 chgtol=1e-16` the same runs settled with no kick. The supply drew 75.2 uA at typical and 82.4 uA at the slow corner at -40 C against 70 uA (`supply_current`), and a supply step from 1.08 to 1.32 V drops F to 43 % for about 16 us because VREF follows VDD.

The loop model was checked against the first cut's closed loop, a loop that swings hard and stops. On the same build that deck, rerun at three LOOP_EN times, stopped and restarted its ring or not, and then stopped for good 2 to 3 us after LOOP_EN with VINT between 0 and 0.30 V, and the model, given the first cut's block figures, takes the same course, except that at the earlier LOOP_EN time its ring slows without stopping before it stops for good, a listed miss (`tests/test_model_first_cut.py`). A documented earlier run of that deck swung VINT up to 0.89 V, which neither the rerun nor the model repeats, and it stays a listed miss.

## Commands

The project needs the sign-off command `signoff`, which is installed on the project's machines. It runs the benches at the specification's corners and judges every row. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine of the project's kind, from the project root:

```
make loop    # installs the Python packages, builds the logic, finds the lock point at typical and prints the locked FOUT
make test    # installs the Python packages and runs the logic, measurement and model tests
```

`make signoff` runs `signoff run signoff/vigmet.toml` whole, as CI does. `make -j4 crossings` runs each block's shortest bench once at the crossings of the specification's ranges (configuration in `crossings/`), outside CI. Its last results are in `doc/benches.rst`.
