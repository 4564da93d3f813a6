.subckt cp UP DN LOOP_EN VBN VINT VDD VSS

* LOGIC
xiup upb UP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xiun upb UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xilp lenb LOOP_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xiln lenb LOOP_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* PMOS BIAS
* The sink is a copy of this branch, so up and down currents share one NMOS ratio.
xnb cb VBN VSS VSS sg13_lv_nmos w=3.25u l=4u as=0.98p ad=0.98p ps=7.1u pd=7.1u
xnbc vbp vcn cb VSS sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xpb pbd vbp VDD VDD sg13_lv_pmos w=8u l=4u as=2.4p ad=2.4p ps=17.6u pd=17.6u
xpbc vbp vcp pbd VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=17.6u pd=17.6u

* CASCODE BIAS
* The weak diodes set about 0.12 V across each mirror, enough for weak inversion at both ends of VINT.
* Both cascode biases hang off VBN alone. Fed from vbp they formed a loop with a zero-current state.
xpcb vcn vcp VDD VDD sg13_lv_pmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xncb vcn vcn VSS VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnpb vcp VBN VSS VSS sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xppb vcp vcp VDD VDD sg13_lv_pmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* PUMP
* Long, wide mirrors sit in weak inversion, so each side keeps its current with under 0.15 V across it.
xpu cu vbp VDD VDD sg13_lv_pmos w=8u l=4u as=2.4p ad=2.4p ps=17.6u pd=17.6u
xpuc su vcp cu VDD sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=17.6u pd=17.6u
xsu VINT upb su VDD sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsd VINT DN sd VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xndc sd vcn cd VSS sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xnd cd VBN VSS VSS sg13_lv_nmos w=3.25u l=4u as=0.98p ad=0.98p ps=7.1u pd=7.1u

* INTEGRATOR
xcint VINT VSS cap_cmim w=36u l=36u

* PRESET REFERENCE
* 2 uA into 250 kohm of rppd gives 0.50 V. It runs only while the loop is open.
xpr sr vbp VDD VDD sg13_lv_pmos w=8u l=4u as=2.4p ad=2.4p ps=17.6u pd=17.6u
xpre vref LOOP_EN sr VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrref vref VSS VSS rppd w=0.5u l=473u
xtgn VINT lenb vref VSS sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtgp VINT LOOP_EN vref VDD sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends cp
