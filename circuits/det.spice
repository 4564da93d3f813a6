.subckt det X Y QR PM LOOP_EN VBN UP DN VDD VSS

* BIAS
xmbn vbp VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.5 uA from the 2u/2u reference
xmbp vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PREAMPLIFIER
* The tail has under 0.1 V at 1.08 V and -40 C, so the pair is made wide to run in weak inversion with the least gate-source voltage.
xmt tail vbp VDD VDD sg13_lv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; 3 uA
xm1 a X tail tail sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  ; area for offset
xm2 b Y tail tail sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xm3 a a VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm4 b b VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SECOND STAGE
xm5 c a VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the load current
xm6 d b VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm7 c c VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 d c VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BUFFER
xbuf1 d e VDD VSS det_inv
xbuf2 e vob VDD VSS det_inv
xbuf3 vob vo VDD VSS det_inv

* INPUT INVERTERS
xiqr QR qrb VDD VSS det_inv
xipm PM pmb VDD VSS det_inv
xien LOOP_EN enb VDD VSS det_inv

* RELEASE FLIP-FLOPS
xrelr PM pmb enb relr relrb VDD VSS det_flop
xrelf pmb PM enb relf relfb VDD VSS det_flop

* RISING-EDGE PFD
* Each flip-flop fires once and holds until the phase reset, so a slow or repeated edge cannot fire it twice.
xrstr relr PM rstr VDD VSS det_nand2
xupr vo vob rstr upr uprb VDD VSS det_flop
xdnr QR qrb rstr dnr dnrb VDD VSS det_flop

* FALLING-EDGE PFD
xrstf relf pmb rstf VDD VSS det_nand2
xupf vob vo rstf upf upfb VDD VSS det_flop
xdnf qrb QR rstf dnf dnfb VDD VSS det_flop

* OUTPUT MERGE
* UP is the time from the VO edge to the QR edge, and DN the reverse.
xmup upr dnrb upf dnfb upb VDD VSS det_aoi22
xupo upb UP VDD VSS det_inv
xmdn dnr uprb dnf upfb dnb VDD VSS det_aoi22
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

.subckt det_aoi22 A B C D Y VDD VSS
xna Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnc Y C n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnd n2 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa p1 A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb p1 B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc Y C p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd Y D p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends det_aoi22

* Edge-triggered set with asynchronous clear. Q rises on a CLK rising edge and then holds until RST.
* The master arms only while CLK is low, so an edge already past when RST falls is not counted.
.subckt det_flop CLK CLKB RST Q QB VDD VSS
xmn1 m RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 m mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 m1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 m mb m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn3 mb CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn4 mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 m3 CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4 mb m m3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqn1 Q RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqp1 q1 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp2 Q QB q1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbn1 QB CLK q2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn2 q2 m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn3 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 q3 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 q3 m VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp3 QB Q q3 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends det_flop
