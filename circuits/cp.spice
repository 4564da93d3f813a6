.subckt cp UP DN LOOP_EN VBN VREF VINT VDD VSS

* LOGIC
* The switch drivers are minimum size. Each switch turns on near the end of its gate edge, because
* VINT sits mid-rail, and stronger drivers moved that point with VDD and with it the charge per pulse.
xiup upb UP VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xiun upb UP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xidp dnb DN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xidn dnb DN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xilp lenb LOOP_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xiln lenb LOOP_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* PMOS BIAS
* The sink is a copy of this branch, so up and down currents share one NMOS ratio.
xnb cb VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; a quarter of the 2 uA reference
xnbc vbp vcn cb VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpb pbd vbp VDD VDD sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; narrow, so its VSG keeps the cascode saturated when hot
xpbc vbp vcp pbd VDD sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* CASCODE BIAS
* The weak diodes set about 0.12 V across each mirror, enough for weak inversion at both ends of VINT.
* Both cascode biases hang off VBN alone. Fed from vbp they formed a loop with a zero-current state.
xpcb vcn vcp VDD VDD sg13_lv_pmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xncb vcn vcn VSS VSS sg13_lv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnpb vcp VBN VSS VSS sg13_lv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xppb vcp vcp VDD VDD sg13_lv_pmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* UP SOURCE
xpu cu vbp VDD VDD sg13_lv_pmos w=2u l=8u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xpuc su vcp cu VDD sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u  ; narrow, because this node's charge reaches VINT at each UP pulse (0.34 fC at 4 um, 0.09 fC at 1 um, fast, 1.08 V, with the earlier switch drivers)

* DN SINK
xnd cd VBN VSS VSS sg13_lv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xndc sd vcn cd VSS sg13_lv_nmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; narrow, so the sink stays saturated down to VINT = 0.4 V when hot

* STEERING
* Each current runs all the time and is only steered, so its cascode drain never leaves VINT by more
* than the follower's error and dumps no stored charge at turn-on.
xsu VINT upb su VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsui idle UP su VDD sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsd VINT DN sd VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u  ; narrow, since the DN charge per pulse rose with VDD less at 0.15 and 0.2 um than at 0.3 um
xsdi idle dnb sd VSS sg13_lv_nmos w=0.2u l=0.13u as=0.06p ad=0.06p ps=1.0u pd=1.0u

* IDLE FOLLOWER
* A single-stage amplifier in unity gain holds the idle branch at VINT. While the loop is open its input
* is VREF and it drives VINT through the preset switch, so it also sets the preset.
xft ft VBN VSS VSS sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; 2 uA. At 1 uA the idle node sagged 42 mV in a 20 ns UP pulse
xfa fa fin ft VSS sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xfb idle idle ft VSS sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* The loads are cascoded so both mirror halves keep one drain voltage. Without it the offset
* followed VDD by about 40 mV/V, and the UP cascode's drain carried that into VINT at each pulse.
xfca fa vcp fsa VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xfcb idle vcp fsb VDD sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xfla fsa fa VDD VDD sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xflb fsb fa VDD VDD sg13_lv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xfc idle VSS cap_cmim w=10u l=10u  ; dominant pole, 0.15 pF

* FOLLOWER INPUT
xmln fin LOOP_EN VINT VSS sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmlp fin lenb VINT VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmrn fin lenb VREF VSS sg13_lv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmrp fin LOOP_EN VREF VDD sg13_lv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* PRESET SWITCH
xtgn VINT lenb idle VSS sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtgp VINT LOOP_EN idle VDD sg13_lv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* INTEGRATOR
* About 0.58 uA into 5.0 pF. At 4.8 pF the model's per-update gain reached 0.1005 at the fast corner hot, at 5.0 pF 0.085.
xcint1 VINT VSS cap_cmim w=41u l=41u
xcint2 VINT VSS cap_cmim w=41u l=41u
.ends cp
