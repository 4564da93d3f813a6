* Band search co-simulated in Icarus from build/rtl/search.vvp (make rtl).
* Expects the analog nets REF_CLK, EN and F, and drives COARSE_L0 to COARSE_L5,
* LOOP_EN_L and READY_L, which must reach the analog blocks through kit buffers.
* d_cosim concatenates the ports in declaration order with every vector MSB
* first, so the input list is [ref_clk en f] and the output list is
* [coarse[5] .. coarse[0] loop_en ready].

* THRESHOLD BRIDGES
.model search_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p
asearch_in [REF_CLK EN F] [search_ref_clk search_en search_f] search_adc

* SEARCH LOGIC
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search.vvp"]
+ delay=100p
asearch [search_ref_clk search_en search_f]
+ [search_c5 search_c4 search_c3 search_c2 search_c1 search_c0 search_loop_en search_ready]
+ search_logic

* LEVEL BRIDGES
.model search_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
asearch_out
+ [search_c5 search_c4 search_c3 search_c2 search_c1 search_c0 search_loop_en search_ready]
+ [COARSE_L5 COARSE_L4 COARSE_L3 COARSE_L2 COARSE_L1 COARSE_L0 LOOP_EN_L READY_L]
+ search_dac
