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

* Q THROUGH THE DETECTOR REPLICA
xiq1 qbq qr1 VDD VSS clkgen_inv
xiq2 qr1 qr2 VDD VSS clkgen_inv

* The preamplifier copy is scaled to half in width and current, so its outputs reach the same levels.
* The second stage and buffer are full copies with the same loads.
xmbn vbp VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt tail vbp VDD VDD sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; 1.5 uA
xm1 a qr2 tail tail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 b qr1 tail tail sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 a a VSS VSS sg13_lv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
xm4 b b VSS VSS sg13_lv_nmos w=0.25u l=2u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u

xm5 c a VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm6 d b VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm7 c c VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 d c VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf1 d e VDD VSS clkgen_inv
xbuf2 e qrb VDD VSS clkgen_inv
xbuf3 qrb QR VDD VSS clkgen_inv
* Stands in for the two PFD flip-flops that load the detector's own vob.
xlq1 qrb ql1 VDD VSS clkgen_inv
xlq2 qrb ql2 VDD VSS clkgen_inv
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
.ends clkgen_flop
