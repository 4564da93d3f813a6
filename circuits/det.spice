.subckt det X Y QR PM LOOP_EN VBN UP DN VDD VSS

* BIAS
* The tails are long, because their drains move with VDD and a few percent of current change already
* moves the crossing-to-VO delay by tens of picoseconds. Wide devices are split into fingers of at most
* 9 um. The kit model gave a single 72 um finger only a small part of the current its W/L asks for.
xmbn vbp VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.5 uA from the 2u/2u reference
xmbp vbp vbp VDD VDD sg13_lv_pmos w=12u l=6u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* INPUT FILTER
* The Q-side replica reaches its crossing about 20 ns after Q, because its input ramp must start well below
* its crossing to stay linear through the preamplifier's delay. The same kinds of rsil and cap_cmim delay X and
* Y here by about as much, and the two delays track over corner and temperature. The filter also loads the bridge,
* which lowered every lock point by 5 to 6.5 % before the bridge capacitors were cut.
* A ramp passes a single pole delayed but with its slope kept.
xrfxa X rfx1 VSS rsil w=0.5u l=52.1u b=9
xrfxb rfx1 rfx2 VSS rsil w=0.5u l=52.1u b=9
xrfxc rfx2 rfx3 VSS rsil w=0.5u l=52.1u b=9
xrfxd rfx3 rfx4 VSS rsil w=0.5u l=52.1u b=9
xrfxe rfx4 rfx5 VSS rsil w=0.5u l=52.1u b=9
xrfxf rfx5 rfx6 VSS rsil w=0.5u l=52.1u b=9
xrfxg rfx6 rfx7 VSS rsil w=0.5u l=52.1u b=9
xrfxh rfx7 xf VSS rsil w=0.5u l=52.1u b=9
xrfya Y rfy1 VSS rsil w=0.5u l=52.1u b=9
xrfyb rfy1 rfy2 VSS rsil w=0.5u l=52.1u b=9
xrfyc rfy2 rfy3 VSS rsil w=0.5u l=52.1u b=9
xrfyd rfy3 rfy4 VSS rsil w=0.5u l=52.1u b=9
xrfye rfy4 rfy5 VSS rsil w=0.5u l=52.1u b=9
xrfyf rfy5 rfy6 VSS rsil w=0.5u l=52.1u b=9
xrfyg rfy6 rfy7 VSS rsil w=0.5u l=52.1u b=9
xrfyh rfy7 yf VSS rsil w=0.5u l=52.1u b=9
xcfx xf VSS cap_cmim w=9.6u l=9.6u
xcfy yf VSS cap_cmim w=9.6u l=9.6u

* PREAMPLIFIER
* Three resistor-loaded PMOS stages. The loads fix the swing, so no stage has to recover from a rail,
* and their delay is set by bias currents and resistors rather than by VDD. The input common mode is
* VDD/2, which leaves the first tail little headroom at 1.08 V, so the input pair runs in weak inversion.
xmt1 t1 vbp VDD VDD sg13_lv_pmos w=72u l=6u ng=8 as=24.5p ad=24.5p ps=144.7u pd=144.7u  ; 3 uA
xm1 a xf t1 t1 sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; area for offset
xm2 b yf t1 t1 sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1a a VSS VSS rhigh w=0.5u l=40u  ; 120 kohm
xr1b b VSS VSS rhigh w=0.5u l=40u

* The later pairs and the comparator's mirrors are sized for offset too. At 1u/0.2u and 0.3u/0.5u they
* gave as much offset as the input pair, because the first stage's gain is only about 3.5 at -40 C.
xmt2 t2 vbp VDD VDD sg13_lv_pmos w=36u l=6u ng=4 as=12.2p ad=12.2p ps=72.7u pd=72.7u  ; 1.5 uA
xm9 c2 a t2 t2 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 d2 b t2 t2 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2a c2 VSS VSS rhigh w=0.5u l=40u
xr2b d2 VSS VSS rhigh w=0.5u l=40u

* The third stage takes its inputs crossed, so the comparator keeps the polarity of two inverting stages.
xmt4 t4 vbp VDD VDD sg13_lv_pmos w=36u l=6u ng=4 as=12.2p ad=12.2p ps=72.7u pd=72.7u  ; 1.5 uA
xm13 c3 d2 t4 t4 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm14 d3 c2 t4 t4 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr3a c3 VSS VSS rhigh w=0.5u l=40u
xr3b d3 VSS VSS rhigh w=0.5u l=40u

* COMPARATOR
xmt3 t3 vbp VDD VDD sg13_lv_pmos w=72u l=6u ng=8 as=24.5p ad=24.5p ps=144.7u pd=144.7u  ; 3 uA
xm11 a3 c3 t3 t3 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm12 b3 d3 t3 t3 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 a3 a3 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm4 b3 b3 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Standing currents keep the mirrors out of cut-off between crossings.
xbla a3 vbp VDD VDD sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 0.12 uA
xblb b3 vbp VDD VDD sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm5 c a3 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm6 d b3 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm7 c c VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 d c VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LATCH
* Only the half that drives d towards the state expected in the present PM half period is enabled, and it stays
* off until e has moved. It speeds the edge and holds the new state but never the old one, so it adds no hysteresis.
xkn d e kn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkne kn PM VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u  ; rising VO, PM high
xkp d e kp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xkpe kp PM VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; falling VO, PM low

* BUFFER
* The first inverter is minimum size, because d is slewed by the comparator current alone.
xbuf1n e d VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xbuf1p e d VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbuf2 e vob VDD VSS det_inv
xbuf3 vob vo VDD VSS det_inv

* INPUT INVERTERS
* VO passes through its own inverter, as QR does, so both falling-edge flip-flops are clocked one
* inverter after their edge. Clocked from vob, the UP side fired two inverter delays early on falling
* edges, and that lead shrank with VDD.
xiqr QR qrb VDD VSS det_inv
xivo vo vol VDD VSS det_inv
xipm PM pmb VDD VSS det_inv
xien LOOP_EN enb VDD VSS det_inv

* RELEASE FLIP-FLOPS
xrelr PM pmb enb relr relrb VDD VSS det_flop
xrelf pmb PM enb relf relfb VDD VSS det_flop

* RISING-EDGE PFD
* Each flip-flop fires once and holds until the phase reset, so a slow or repeated edge cannot fire it twice.
xrstr relr PM rstr VDD VSS det_nand2
xupr vo vol rstr upr uprb VDD VSS det_flop
xdnr QR qrb rstr dnr dnrb VDD VSS det_flop

* FALLING-EDGE PFD
xrstf relf pmb rstf VDD VSS det_nand2
xupf vol vo rstf upf upfb VDD VSS det_flop
xdnf qrb QR rstf dnf dnfb VDD VSS det_flop

* OUTPUT MERGE
* UP starts at the VO edge and DN at the QR edge, and both end one delay after the later of the two. The pump
* then sees at least that delay on each side, so the difference stays linear down to zero error. Pulses under
* about 0.3 ns never reached the pump and left a dead band around the lock.
xbothr upr dnr bothr VDD VSS det_nand2
xdelr bothr bothrd VDD VSS det_delay
xbothf upf dnf bothf VDD VSS det_nand2
xdelf bothf bothfd VDD VSS det_delay
xmup upr bothrd upf bothfd upb VDD VSS det_aoi22
xupo upb UP VDD VSS det_inv
xmdn dnr bothrd dnf bothfd dnb VDD VSS det_aoi22
xdno dnb DN VDD VSS det_inv
.ends det

* Four long-channel inverters, 0.35 to 0.8 ns over the corners, supplies and temperatures. With the gates
* around them, UP and DN end 0.46 to 1.24 ns after the later edge (loop_model).
.subckt det_delay A Y VDD VSS
xn1 a1 A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xp1 a1 A VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn2 a2 a1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xp2 a2 a1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn3 a3 a2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xp3 a3 a2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn4 Y a3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xp4 Y a3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends det_delay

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
