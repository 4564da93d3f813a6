.subckt ppf P PB X Y VSS

* BRIDGE RESISTORS
* Eight folded segments of 7.1 kohm each make R = 57 kohm. Both arms use the same segment so they can be interdigitated.
xr1a P n1a VSS rsil w=0.5u l=52.1u b=9
xr1b n1a n1b VSS rsil w=0.5u l=52.1u b=9
xr1c n1b n1c VSS rsil w=0.5u l=52.1u b=9
xr1d n1c n1d VSS rsil w=0.5u l=52.1u b=9
xr1e n1d n1e VSS rsil w=0.5u l=52.1u b=9
xr1f n1e n1f VSS rsil w=0.5u l=52.1u b=9
xr1g n1f n1g VSS rsil w=0.5u l=52.1u b=9
xr1h n1g X VSS rsil w=0.5u l=52.1u b=9

xr2a PB n2a VSS rsil w=0.5u l=52.1u b=9
xr2b n2a n2b VSS rsil w=0.5u l=52.1u b=9
xr2c n2b n2c VSS rsil w=0.5u l=52.1u b=9
xr2d n2c n2d VSS rsil w=0.5u l=52.1u b=9
xr2e n2d n2e VSS rsil w=0.5u l=52.1u b=9
xr2f n2e n2f VSS rsil w=0.5u l=52.1u b=9
xr2g n2f n2g VSS rsil w=0.5u l=52.1u b=9
xr2h n2g Y VSS rsil w=0.5u l=52.1u b=9

* BRIDGE CAPACITORS
* Top plates face the outputs, so the bottom-plate parasitic lands on the low-impedance drive. The 23 um square
* puts the typical lock at 7.85 MHz at 27 C and 1.08 V with the detector's input filter on X and Y.
xc1 X PB cap_cmim w=23u l=23u
xc2 Y P cap_cmim w=23u l=23u

* LOAD CAPACITORS
* C_L = 2C from two unit capacitors per side, which keeps the edge step at X and Y to VDD/3.
xcl1a X VSS cap_cmim w=23u l=23u
xcl1b X VSS cap_cmim w=23u l=23u
xcl2a Y VSS cap_cmim w=23u l=23u
xcl2b Y VSS cap_cmim w=23u l=23u
.ends ppf
