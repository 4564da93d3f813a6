.subckt clkgen F EN VBN P PB PM QR VDD VSS

* CLOCK AND RESET
xif F fb VDD VSS clkgen_inv
xifc fb fc VDD VSS clkgen_inv
xien EN rst VDD VSS clkgen_inv

* JOHNSON COUNTER
xffa qbb fc fb rst qa qab VDD VSS clkgen_flop
xffb qa fc fb rst qbq qbb VDD VSS clkgen_flop

* BRIDGE DRIVERS
* The P side starts with an always-on transmission gate in place of the inverter on the PB side, so both edges see one stage of delay.
xtgn qa VDD p1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtgp qa VSS p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xib0 qa pb1 VDD VSS clkgen_inv
xip1 p1 p2 VDD VSS clkgen_inv
xib1 pb1 pb2 VDD VSS clkgen_inv
xcc1 p2 pb2 VDD VSS clkgen_inv  ; weak cross-coupling pulls the two edges together
xcc2 pb2 p2 VDD VSS clkgen_inv
xnp2 p3 p2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp2 p3 p2 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xnb2 pb3 pb2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb2 pb3 pb2 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xnp3 p4 p3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.6p ad=1.6p ps=12u pd=12u
xpp3 p4 p3 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4p ad=4p ps=28u pd=28u
xnb3 pb4 pb3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.6p ad=1.6p ps=12u pd=12u
xpb3 pb4 pb3 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4p ad=4p ps=28u pd=28u
* Final stage sized for at most 57 ohm (0.1 % of R) at 1.08 V in the slow corner.
xnp4 P p4 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6p ad=6p ps=44u pd=44u
xpp4 P p4 VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 as=15p ad=15p ps=100u pd=100u
xnb4 PB pb4 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6p ad=6p ps=44u pd=44u
xpb4 PB pb4 VDD VDD sg13_lv_pmos w=80u l=0.13u ng=16 as=15p ad=15p ps=100u pd=100u

* LOGIC COPY OF P
xipm1 qa pm1 VDD VSS clkgen_inv
xipm2 pm1 PM VDD VSS clkgen_inv

* Q DRIVER COPY
* Q passes through a copy of the P and PB drivers, so the driver delay that sets the bridge phase, and its supply
* dependence, appear on both sides. The last two stages are a quarter of the P driver's.
xqtgn qbq VDD q1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqtgp qbq VSS q1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb0 qbq qb1 VDD VSS clkgen_inv
xqdum qbq qdum VDD VSS clkgen_inv  ; matches the PM inverter on qa
xiq1 q1 q2 VDD VSS clkgen_inv
xqb1 qb1 qb2 VDD VSS clkgen_inv
xqcc1 q2 qb2 VDD VSS clkgen_inv
xqcc2 qb2 q2 VDD VSS clkgen_inv
xnq2 q3 q2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpq2 q3 q2 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xnqb2 qb3 qb2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpqb2 qb3 qb2 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xnq3 q4 q3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpq3 q4 q3 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xnqb3 qb4 qb3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpqb3 qb4 qb3 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xnq4 qd q4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.6p ad=1.6p ps=12u pd=12u
xpq4 qd q4 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4p ad=4p ps=28u pd=28u
xnqb4 qdb qb4 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.6p ad=1.6p ps=12u pd=12u
xpqb4 qdb qb4 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=4p ad=4p ps=28u pd=28u
* Set by simulation so that the copy's delay matches the P driver's at 1.08 V, not by the bridge's capacitance alone.
xcqd qd VSS cap_cmim w=15u l=15u
xcqdb qdb VSS cap_cmim w=15u l=15u

* REPLICA INPUT RAMPS
* The bridge crosses at about VDD/(150 ns), too slow to copy with a full-swing RC ramp without adding most of a
* quarter period to the Q path. Each copied drive therefore charges five segments of the bridge's rsil into a
* compensated divider, so the replica input swings about a sixth of VDD around VDD/2 with a slope near
* VDD/(R CG). The slope and the crossing time then follow the bridge's R and C over supply, corner and temperature.
* With eight segments into 13.6 um and 33.6 um capacitors, the rsil's own capacitance, which does not follow the
* cap_cmim corner, was a third of the ramp's, so the replica's slope against the bridge's rose by 6 % from the
* slow to the fast corner. Five segments into about twice the cap_cmim hold it within 1 %.
xrqa qd rq1 VSS rsil w=0.5u l=52.1u b=9
xrqb rq1 rq2 VSS rsil w=0.5u l=52.1u b=9
xrqc rq2 rq3 VSS rsil w=0.5u l=52.1u b=9
xrqd rq3 rq4 VSS rsil w=0.5u l=52.1u b=9
xrqe rq4 rq VSS rsil w=0.5u l=52.1u b=9
xrqba qdb rqb1 VSS rsil w=0.5u l=52.1u b=9
xrqbb rqb1 rqb2 VSS rsil w=0.5u l=52.1u b=9
xrqbc rqb2 rqb3 VSS rsil w=0.5u l=52.1u b=9
xrqbd rqb3 rqb4 VSS rsil w=0.5u l=52.1u b=9
xrqbe rqb4 rqb VSS rsil w=0.5u l=52.1u b=9

* The divider is capacitive at the edge and resistive at DC, with R1 CS = R2 CG, so it has no slow settling
* and holds its mean at VDD/2 from the first edge. Both ratios are of like devices and track.
xcqs nq rq cap_cmim w=23.7u l=23.7u
xcqg nq vcm cap_cmim w=52.1u l=52.1u  ; CG, sets the replica's slope
xrq1 rq nq VSS rhigh w=0.5u l=618u  ; R1, about 1.9 Mohm
xrq2 nq vcm VSS rhigh w=0.5u l=128u  ; R2
xcqbs nqb rqb cap_cmim w=23.7u l=23.7u
xcqbg nqb vcm cap_cmim w=52.1u l=52.1u
xrqb1 rqb nqb VSS rhigh w=0.5u l=618u
xrqb2 nqb vcm VSS rhigh w=0.5u l=128u
xccm vcm VSS cap_cmim w=10u l=10u  ; vcm is the midpoint of the two dividers

* REPLICA PREAMPLIFIER
* Copies of all three stages, the third with its inputs crossed as in the detector.
xmbn vbp VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp vbp vbp VDD VDD sg13_lv_pmos w=12u l=6u ng=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmt1 t1 vbp VDD VDD sg13_lv_pmos w=72u l=6u ng=8 as=24.5p ad=24.5p ps=144.7u pd=144.7u
xm1 a nq t1 t1 sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 b nqb t1 t1 sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1a a VSS VSS rhigh w=0.5u l=40u
xr1b b VSS VSS rhigh w=0.5u l=40u

xmt2 t2 vbp VDD VDD sg13_lv_pmos w=36u l=6u ng=4 as=12.2p ad=12.2p ps=72.7u pd=72.7u
xm9 c2 a t2 t2 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm10 d2 b t2 t2 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr2a c2 VSS VSS rhigh w=0.5u l=40u
xr2b d2 VSS VSS rhigh w=0.5u l=40u

xmt4 t4 vbp VDD VDD sg13_lv_pmos w=36u l=6u ng=4 as=12.2p ad=12.2p ps=72.7u pd=72.7u
xm13 c3 d2 t4 t4 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm14 d3 c2 t4 t4 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr3a c3 VSS VSS rhigh w=0.5u l=40u
xr3b d3 VSS VSS rhigh w=0.5u l=40u

* REPLICA COMPARATOR, LATCH AND BUFFER
xmt3 t3 vbp VDD VDD sg13_lv_pmos w=72u l=6u ng=8 as=24.5p ad=24.5p ps=144.7u pd=144.7u
xm11 a3 c3 t3 t3 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm12 b3 d3 t3 t3 sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 a3 a3 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm4 b3 b3 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbla a3 vbp VDD VDD sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xblb b3 vbp VDD VDD sg13_lv_pmos w=3u l=6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm5 c a3 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm6 d b3 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm7 c c VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm8 d c VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkn d e kn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkne kn PM VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkp d e kp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xkpe kp PM VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbuf1n e d VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xbuf1p e d VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbuf2 e qrb VDD VSS clkgen_inv
xbuf3 qrb QR VDD VSS clkgen_inv

.ends clkgen

.subckt clkgen_inv A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clkgen_inv

* Static master-slave flip-flop. RST clears the slave, so Q is low while it is held.
.subckt clkgen_flop D CLK CLKB RST Q QB VDD VSS
xt1n D CLKB m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt1p D CLK m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n m2 m1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1p m2 m1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n m3 m2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p m3 m2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2n m3 CLK m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2p m3 CLKB m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt3n m2 CLK s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt3p m2 CLKB s1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1n Q s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2n Q RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1p s2 RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2p Q s1 s2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3n QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3p QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt4n QB CLKB s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt4p QB CLK s1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* STATE CAPACITORS
* About 20 fF on each stored node. Without them ngspice, at a 1 ns step limit, let a Newton
* iterate of the clock edge load D into a closed master, and the counter skipped states.
xcm1 m1 VSS cap_cmim w=3.6u l=3.6u
xcm2 m2 VSS cap_cmim w=3.6u l=3.6u
xcs1 s1 VSS cap_cmim w=3.6u l=3.6u
xcq Q VSS cap_cmim w=3.6u l=3.6u
.ends clkgen_flop
