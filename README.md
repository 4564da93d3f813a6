# Vigmet

Vigmet is a thermal-monitor IP for the power-management chips of a 1.2 V IHP SG13G2 product. It turns die temperature into the frequency of a frequency-locked loop. The loop holds an RC polyphase filter at 90 degrees, so the locked frequency follows 1/(RC), and the silicided poly resistor (rsil, +0.31 %/K) makes that frequency the temperature reading. The host counts FOUT against its own clock, trims once at 27 C and applies a fixed fifth-order fit. The target is -40 to 125 C within 2.0 C (3 sigma).

The detector uses dual zero-crossing detection. A rising-edge and a falling-edge phase detector compare the filter output with the quadrature phase Q, and their UP and DN outputs are merged by OR gates. A detector offset moves the two crossings in opposite directions, so it cancels to first order.

This is the first cut. Every block exists at transistor level and every bench of the specification's transistor rows exists, but the whole loop does not yet lock in simulation. The table below and `signoff/pending` say what is met.

## Block diagram

```
             +--------------------------------------------- FOUT
             |
 +-----+  F  |  +--------+  P, PB  +-----+ X, Y +---------------------+ UP  +----+ VINT +----+ ICTRL
 | cco |-----+->| clkgen |-------->| ppf |----->| det: preamplifier,  |---->| cp |----->| gm |------+
 +-----+        | /4, QR |--PM, QR--------------| RE-PFD, FE-PFD, OR  |---->|    | C_INT|    |      |
    ^           +--------+                      +---------------------+ DN  +----+      +----+      |
    |                        COARSE[5:0], LOOP_EN  +--------+<-- REF_CLK               ^            |
    |   F ------------------------------------------>| search |--------------------------+           |
    |                                                +--------+--> READY                            |
    +-----------------------------------------------------------------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| ppf | `circuits/ppf.spice` | two 57 kohm rsil arms, two 0.85 pF cap_cmim bridge capacitors, 2C cap_cmim loads |
| det | `circuits/det.spice` | PMOS preamplifier and comparator, rising- and falling-edge PFDs, OR merge |
| cp | `circuits/cp.spice` | cascoded 2.2 uA UP source and DN sink, 2 pF C_INT, 0.5 V preset |
| gm | `circuits/gm.spice` | bias reference from IBIAS, transconductor, 32 + 6-bit multiplying mirror |
| cco | `circuits/cco.spice` | 9-stage pseudo-differential ring on a current-fed rail, comparator restorer |
| clkgen | `circuits/clkgen.spice` | Johnson divide-by-4, bridge drivers, Q-side replica of the detector |
| search | `rtl/search.sv` | 6-bit successive-approximation band search, LOOP_EN and READY |

`circuits/core.spice` (ppf, det, cp) and `circuits/vigmet.spice` (the analog top with kit buffers between the logic and the analog blocks) are the levels above.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | in | high runs the sensor, low powers it down and resets the logic; must stay low until VDD is in range |
| REF_CLK | in | 24 MHz reference for the band search |
| IBIAS | in | 2 uA into the pin |
| FOUT | out | CCO output, about 8.2 MHz at 27 C, counted by the host |
| READY | out | band found and loop closed for 256 REF_CLK cycles |

## Results

Every figure below comes from the schematic (no layout is drawn yet), from `signoff sim signoff/vigmet.toml BENCH --corner C --samples 0`, which also runs the temperature ends that a row names. The slow corner is ss, 1.08 V, -40 C with low R and C; the fast corner is ff, 1.32 V, 125 C with high R and C. The mismatch row comes from the whole `signoff run` of CI. CPU times are in `doc/benches.rst`.

| Row | Limit | tt | slow | fast | State |
|---|---|---|---|---|---|
| Loop locks (function_typical and the loop rows) | locked | every run stops with "timestep too small" 2 to 14 us after the start, before lock | same | same | open |
| Charge-pump mismatch, 0.4 to 0.7 V | 1.6 % | 0.48 % (-40 C), 1.04 % (125 C) | 0.41 %, 0.46 % | 0.81 %, 0.86 % | met on the schematic |
| Detector offset, no mismatch | 15 mV at 3 sigma | 1.79 mV | 0.54 mV | 3.48 mV | |
| Detector offset, 30 mismatch samples | 15 mV at 3 sigma, slow corner | | -11.3 / +11.6 mV | | met on the schematic (`signoff run`) |
| Detector hysteresis | 1 mV | 0.23 mV | 0.29 mV | 0.21 mV | met |
| PFD polarity, four cases | all right | right | right | right | met |
| Bridge driver on-resistance | 0.1 % of R at the slow corner | 0.044 % | 0.081 % | 0.027 % | met |
| Detection delay change, 1.08 to 1.32 V | 20 ps | 529 ps | 722 ps | 342 ps | open |
| CCO top, highest code, VINT 0.7 V | 16 MHz at the slow corner | 17.6 MHz | 18.5 MHz | | met |
| CCO bottom, lowest code, VINT 0.4 V | 4.5 MHz at the fast corner | 2.4 MHz | 3.3 MHz | ring does not start at 125 C | open |
| F(0.4 V)/F(0.5 V) | at most 0.55 | 0.46, 0.59 | 0.62, 0.70 | 0.94 (-40 C) | open |
| F(0.7 V)/F(0.5 V) | at least 1.9 | 1.70, 1.53 | 1.56, 1.42 | 2.32 (-40 C) | open |
| Start-up from a supply ramp | started | started | started at both ends | started at -40 C only | open |

## Commands

The project needs the sign-off command `signoff`, which is installed on the project's machines. It runs the benches at the specification's corners and judges every row. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine of the project's kind, from the project root:

```
make loop    # installs the Python packages, builds the logic, runs the loop at typical and prints the locked FOUT
make test    # installs the Python packages and runs the logic and measurement tests
```

`make signoff` runs `signoff run signoff/vigmet.toml` whole, as CI does.
