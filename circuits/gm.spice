.subckt gm VINT C0 C1 C2 C3 C4 C5 EN IBIAS VBN VREF ICTRL VDD VSS

* BIAS REFERENCE
xref IBIAS VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xienp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xienn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* The diode is closed through a pass switch, which carries no DC current and opens at power-down.
xpass IBIAS EN VBN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xoff VBN enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* The host current is sunk at power-down, so the IBIAS pin stays near VSS instead of rising to the source's compliance.
xsink IBIAS enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* PRESET REFERENCE
* VREF is a fixed share of VDD, 0.50 V at 1.2 V. Taken as a copy of IBIAS into rppd it followed the
* resistor's spread and fell with temperature (0.433 to 0.581 V over the corners).
xpren top enb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrtop top VREF VSS rppd w=0.5u l=1008u
xrref VREF VSS VSS rppd w=0.5u l=720u

* PAIR
* The VREF side is nine times wider and has nine times the tail, so at VINT = VREF the output
* branch carries a tenth of the whole tail at every corner. With a 1:5 split the current at
* 0.7 V was only 2.7 times that at 0.5 V at the slow corner at 125 C.
xta sa VBN VSS VSS sg13_lv_nmos w=0.6u l=4u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xtb sb VBN VSS VSS sg13_lv_nmos w=5.4u l=4u as=1.62p ad=1.62p ps=11.4u pd=11.4u
xma dp VINT sa VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb1 VDD VREF sb VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb2 VDD VREF sb VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb3 VDD VREF sb VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb4 VDD VREF sb VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb5 VDD VREF sb VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb6 VDD VREF sb VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb7 VDD VREF sb VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb8 VDD VREF sb VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmb9 VDD VREF sb VSS sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrd sa sb VSS rppd w=0.5u l=60u
xpd dp dp VDD VDD sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* UNIT MIRROR
xpo vu dp VDD VDD sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnu vu vu VSS VSS sg13_lv_nmos w=0.3u l=12u m=13 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xuoff vu enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* CODE MIRROR
* Sixteen fixed units against a diode of thirteen. The floor and the units' leak do not scale with
* the code, so the span must be this wide for code 0 to sit 10 % below the search target at the
* fast corner at 125 C while code 63 sits 10 % above it at the slow corner at -40 C.
* The code switches are long and narrow. At the fast corner at 125 C the units run at a VGS
* of about 0.09 V, and 1u/0.5u switches leaked as much as the units carried, so code 0 gave
* two thirds of the current of code 63. Units of 0.3/12 um leak about 0.6 times as much as 0.5/8 um
* with their gates at 0 V at the fast corner at 125 C, where that leak set F(0.4 V).
xm0 ICTRL EN t0 VSS sg13_lv_nmos w=1u l=0.5u m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu0 t0 vu VSS VSS sg13_lv_nmos w=0.3u l=12u m=16 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs1 ICTRL C0 t1 VSS sg13_lv_nmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xu1 t1 vu VSS VSS sg13_lv_nmos w=0.3u l=12u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs2 ICTRL C1 t2 VSS sg13_lv_nmos w=0.3u l=4u m=2 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xu2 t2 vu VSS VSS sg13_lv_nmos w=0.3u l=12u m=2 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs3 ICTRL C2 t3 VSS sg13_lv_nmos w=0.3u l=4u m=4 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xu3 t3 vu VSS VSS sg13_lv_nmos w=0.3u l=12u m=4 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs4 ICTRL C3 t4 VSS sg13_lv_nmos w=0.3u l=4u m=8 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xu4 t4 vu VSS VSS sg13_lv_nmos w=0.3u l=12u m=8 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs5 ICTRL C4 t5 VSS sg13_lv_nmos w=0.3u l=4u m=16 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xu5 t5 vu VSS VSS sg13_lv_nmos w=0.3u l=12u m=16 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xs6 ICTRL C5 t6 VSS sg13_lv_nmos w=0.3u l=4u m=32 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xu6 t6 vu VSS VSS sg13_lv_nmos w=0.3u l=12u m=32 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* FLOOR
* The floor is drawn at ICTRL, after the code mirror, so the ring starts at once at VINT = 0 V.
* Taken at the unit mirror it had to charge the mirror gates with about 70 nA and took over 10 us.
* About 0.17 uA. At 0.08 uA the ring ran at 0.2 MHz at the slow corner at -40 C.
xfl1 ICTRL VBN fl1 VSS sg13_lv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xfl2 fl1 VBN fl2 VSS sg13_lv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xfl3 fl2 VBN fl3 VSS sg13_lv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xfl4 fl3 VBN VSS VSS sg13_lv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends gm
