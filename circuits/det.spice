.subckt det X Y QR PM LOOP_EN VBN UP DN VDD VSS

* BIAS
* The 1u/2u mirror takes 1 uA from the 2u/2u, 2 uA reference diode at VBN.
xmbn vbp VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbp vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PREAMPLIFIER
* The tail runs in weak inversion. At 1.08 V and -40 C it is left with well under 0.1 V and falls into triode, which the input common mode of VDD/2 forces on a PMOS pair.
xmt tail vbp VDD VDD sg13_lv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.7u pd=48.7u
xm1 a X tail tail sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm2 b Y tail tail sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm3 a a VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 b b VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* A quarter microampere into each load keeps the off side from collapsing to VSS, which otherwise costs several ns at every crossing.
xbla a vbp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xblb b vbp VDD VDD sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SECOND STAGE
xm5 c a VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 d b VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 c c VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 d c VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BUFFER
xbn1 e d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 e d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn2 vob e VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp2 vob e VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn3 vo vob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp3 vo vob VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT INVERTERS
xiqr QR qrb VDD VSS det_inv
xipm PM pmb VDD VSS det_inv
xien LOOP_EN enb VDD VSS det_inv

* RELEASE FLIP-FLOPS
xrelr PM pmb enb relr VDD VSS det_flop
xrelf pmb PM enb relf VDD VSS det_flop

* RISING-EDGE PFD
xupr vo vob rstr upr VDD VSS det_flop
xdnr QR qrb rstr dnr VDD VSS det_flop
xbothr upr dnr bothr VDD VSS det_nand2
* Two inverters stretch the reset so the master latches settle before it ends.
xdelr1 bothr bothr1 VDD VSS det_inv
xdelr2 bothr1 bothr2 VDD VSS det_inv
xrstr relr PM bothr2 rstr VDD VSS det_nand3

* FALLING-EDGE PFD
xupf vob vo rstf upf VDD VSS det_flop
xdnf qrb QR rstf dnf VDD VSS det_flop
xbothf upf dnf bothf VDD VSS det_nand2
xdelf1 bothf bothf1 VDD VSS det_inv
xdelf2 bothf1 bothf2 VDD VSS det_inv
xrstf relf pmb bothf2 rstf VDD VSS det_nand3

* OUTPUT MERGE
xorup upr upf upb VDD VSS det_nor2
xupo upb UP VDD VSS det_inv
xordn dnr dnf dnb VDD VSS det_nor2
xdno dnb DN VDD VSS det_inv
.ends det

.subckt det_inv A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends det_inv

.subckt det_nand2 A B Y VDD VSS
xna Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends det_nand2

.subckt det_nand3 A B C Y VDD VSS
xna Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb n1 B n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnc n2 C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc Y C VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends det_nand3

.subckt det_nor2 A B Y VDD VSS
xna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa p1 A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb Y B p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends det_nor2

* Edge-triggered set, asynchronous clear: Q rises on a CLK rising edge and only RST clears it.
* The master latch arms while CLK is low, so an edge seen during reset is never counted.
.subckt det_flop CLK CLKB RST Q VDD VSS
xmn1 m RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 m mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 m1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 m mb m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn3 mb CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn4 mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 m3 CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4 mb m m3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn1 Q RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn2 Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqp1 q1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp2 Q qb q1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 qb CLK q2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn2 q2 m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn3 qb Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 q3 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 q3 m VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp3 qb Q q3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends det_flop
