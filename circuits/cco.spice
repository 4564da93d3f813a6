.subckt cco ICTRL EN F VDD VSS

* ENABLE
xienp enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xienn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xoffp ICTRL EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xoffn vbn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* CONTROL MIRROR
xdiode ICTRL ICTRL VDD VDD sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpn vbn ICTRL VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnd vbn vbn VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* RING
xs0 a8 b8 a0 b0 ICTRL vbn VDD VSS ccostage
xs1 a0 b0 a1 b1 ICTRL vbn VDD VSS ccostage
xs2 a1 b1 a2 b2 ICTRL vbn VDD VSS ccostage
xs3 a2 b2 a3 b3 ICTRL vbn VDD VSS ccostage
xs4 a3 b3 a4 b4 ICTRL vbn VDD VSS ccostage
xs5 a4 b4 a5 b5 ICTRL vbn VDD VSS ccostage
xs6 a5 b5 a6 b6 ICTRL vbn VDD VSS ccostage
xs7 a6 b6 a7 b7 ICTRL vbn VDD VSS ccostage
xs8 a7 b7 a8 b8 ICTRL vbn VDD VSS ccostage

* Hold one stage in a known state while disabled so the ring always restarts the same way.
xrsta a0 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xrstb b0 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* OUTPUT RESTORER
* Long first inverters limit the crowbar current from the slow ring edges.
xr1pa sa a8 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xr1na sa a8 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xr1pb sb b8 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xr1nb sb b8 VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* set-reset latch squares the duty cycle from the two halves
xl1p q sa VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xl1n q sa VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xl2p qb sb VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xl2n qb sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xk1p q qb VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xk1n q qb VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xk2p qb q VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xk2n qb q VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xobp F qb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xobn F qb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends cco

.subckt ccostage ina inb outa outb vpg vng VDD VSS
* STARVED RAILS
xpa pa vpg VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xna na vng VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xpb pb vpg VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnb nb vng VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* INVERTERS
xia outa ina pa VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xja outa ina na VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xib outb inb pb VDD sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xjb outb inb nb VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* KEEPERS
* The keepers have their own weak starved rails. On the inverter rails they took the whole rail current and
* stalled the edge, and one rail shared by every stage let the keepers latch the ring. The MOS capacitors hold
* each rail during an edge, which the transient solver needs as well.
xpk pk vpg VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnk nk vng VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xcpk VDD pk VDD VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcnk VSS nk VSS VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xka outa outb pk VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xla outa outb nk VSS sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xkb outb outa pk VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xlb outb outa nk VSS sg13_lv_nmos w=0.3u l=0.26u as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends ccostage
