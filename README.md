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

Every figure below comes from the schematic (no layout is drawn yet), simulated by `signoff sim signoff/vigmet.toml BENCH --corner tt --samples 0`, at 1.2 V. The corner runs are in `doc/benches.rst`.

| Row | Limit | Figure (typical) | State |
|---|---|---|---|
| Loop locks at typical (function_typical) | locked | transient stops with "timestep too small" before the loop closes | open |
| Charge-pump mismatch over 0.4 to 0.7 V | 1.6 % | 0.48 % at -40 C, 1.04 % at 125 C | met at typical |
| Detector offset (tt, no mismatch) | 15 mV at 3 sigma | 1.79 mV | see `doc/benches.rst` for mismatch |
| Detector hysteresis | 1 mV | 0.23 mV | met at typical |
| PFD polarity, four cases | all right | right | met at typical |
| CCO top, highest code, VINT 0.7 V | 16 MHz at slow, -40 C | 17.6 MHz at typical | see corners |
| Tuning F(0.4 V)/F(0.5 V) | at most 0.55 | 0.46 at -40 C, 0.59 at 125 C | missed at 125 C |
| Tuning F(0.7 V)/F(0.5 V) | at least 1.9 | 1.70 at -40 C, 1.53 at 125 C | missed |

## Commands

The project needs the sign-off command `signoff`, which is installed on the project's machines. It runs the benches at the specification's corners and judges every row. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine of the project's kind, from the project root:

```
make loop    # installs the Python packages, builds the logic, runs the loop at typical and prints the locked FOUT
make test    # installs the Python packages and runs the logic and measurement tests
```

`make signoff` runs `signoff run signoff/vigmet.toml` whole, as CI does.
