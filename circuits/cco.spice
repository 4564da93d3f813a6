.subckt cco ICTRL EN F VDD VSS

* ENABLE
xenbp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xenbn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xoff ICTRL EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* RING SUPPLY
* The ring runs from one current-fed rail, so its frequency follows the control current and
* every ring node is driven by a gate, with no starved internal node left floating.
xdiode ICTRL ICTRL VDD VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrail rail ICTRL VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xdecouple VSS rail VSS VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xdrain rail enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* RING
xs0 a8 b8 a0 b0 rail VSS ccostage
xs1 a0 b0 a1 b1 rail VSS ccostage
xs2 a1 b1 a2 b2 rail VSS ccostage
xs3 a2 b2 a3 b3 rail VSS ccostage
xs4 a3 b3 a4 b4 rail VSS ccostage
xs5 a4 b4 a5 b5 rail VSS ccostage
xs6 a5 b5 a6 b6 rail VSS ccostage
xs7 a6 b6 a7 b7 rail VSS ccostage
xs8 a7 b7 a8 b8 rail VSS ccostage

* START HOLD
* a0 and b1 are held low until the rail has come up, so the halves start apart. Below the NMOS
* threshold every ring node sits near the rail, and a hold released at EN with the rail still
* at 0 V let both halves start equal, which at -40 C ran in step for microseconds. The hold ends
* when a copy of the rail current has discharged the hold node, so it tracks the rail's own
* charging at every current.
xhpre hold EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xhcopy hn ICTRL VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xhdiode hn hn VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xhsink hold hn VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xhcap hold VSS cap_cmim w=8u l=8u
xholda a0 hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xholdb b1 hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* OUTPUT COMPARATOR
* The ring halves swing only up to the rail, so a PMOS pair reads them and its two branch currents
* are mirrored into one output that swings from VSS to VDD. A plain five-transistor comparator
* stopped below 0.6 V at the fast corner at 125 C and never crossed the buffer threshold.
xct ctail ICTRL VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xca da a8 ctail ctail sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcb db b8 ctail ctail sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcda da da VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcdb db db VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcna pa da VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcpa pa pa VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcpo dc pa VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcno dc db VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcoff dc enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* OUTPUT BUFFER
xo1p sc dc VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xo1n sc dc VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xo2p F sc VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xo2n F sc VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends cco

.subckt ccostage ina inb outa outb rail VSS
* INVERTERS
* The NMOS are narrow and long. With NMOS as wide as the PMOS, their leakage held every ring
* node low at a 0.13 V rail at the fast corner at 125 C, and the ring needed 0.8 uA to start.
xpa outa ina rail rail sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xna outa ina VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpb outb inb rail rail sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnb outb inb VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* COUPLING
* Weak cross-coupled PMOS keep the two halves complementary.
xka outa outb rail rail sg13_lv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xkb outb outa rail rail sg13_lv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends ccostage
