.subckt gm VINT C0 C1 C2 C3 C4 C5 EN IBIAS VBN ICTRL VDD VSS

* BIAS REFERENCE
xref IBIAS VBN VSS VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xienp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xienn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* The diode is closed through a pass switch, which carries no DC current and opens at power-down.
xpass IBIAS EN VBN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xoff VBN enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* The host current is sunk at power-down, so the IBIAS pin stays near VSS instead of rising to the source's compliance.
xsink IBIAS enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* PMOS BIAS, 1 uA
xnb vbp VBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpb vbp vbp VDD VDD sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* THRESHOLD REPLICA
* The replica draws VGS/R from a fixed current, and its remainder is subtracted from the input branch,
* to leave I = (VINT - R*Ix)/R. With R*Ix about 0.37 V, below the input device's VGS, the replica diode
* is nearly off, so the threshold does not cancel yet and the output stays close to (VINT - VGS)/R.
xpx gr vbp VDD VDD sg13_lv_pmos w=2.5u l=4u as=0.75p ad=0.75p ps=5.6u pd=5.6u
xrr gr VSS VSS rppd w=0.5u l=568u
xnr gr gr VSS VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* The cascode holds the copy near the diode's own drain voltage to avoid a DIBL error of about 30 %.
xnr2 cr gr VSS VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnc dr VBN cr VSS sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpr dr dr VDD VDD sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xps dfine dr VDD VDD sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* INPUT BRANCH
xn1 dfine VINT s1 VSS sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xen1 s1 EN s2 VSS sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xr1 s2 VSS VSS rppd w=0.5u l=568u
xpd dfine dfine VDD VDD sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* UNIT MIRROR
xpo vu dfine VDD VDD sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xnu vu vu VSS VSS sg13_lv_nmos w=1u l=2u m=12 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xuoff vu enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* CODE MIRROR
* Thirty-two fixed units plus the code keep one step between 1/95 and 1/32 of the current.
xm0 ICTRL EN t0 VSS sg13_lv_nmos w=1u l=0.13u m=32 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu0 t0 vu VSS VSS sg13_lv_nmos w=1u l=2u m=32 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xs1 ICTRL C0 t1 VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu1 t1 vu VSS VSS sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xs2 ICTRL C1 t2 VSS sg13_lv_nmos w=1u l=0.13u m=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu2 t2 vu VSS VSS sg13_lv_nmos w=1u l=2u m=2 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xs3 ICTRL C2 t3 VSS sg13_lv_nmos w=1u l=0.13u m=4 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu3 t3 vu VSS VSS sg13_lv_nmos w=1u l=2u m=4 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xs4 ICTRL C3 t4 VSS sg13_lv_nmos w=1u l=0.13u m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu4 t4 vu VSS VSS sg13_lv_nmos w=1u l=2u m=8 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xs5 ICTRL C4 t5 VSS sg13_lv_nmos w=1u l=0.13u m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu5 t5 vu VSS VSS sg13_lv_nmos w=1u l=2u m=16 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xs6 ICTRL C5 t6 VSS sg13_lv_nmos w=1u l=0.13u m=32 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xu6 t6 vu VSS VSS sg13_lv_nmos w=1u l=2u m=32 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends gm
