.subckt sherot_logic_cosim vddd clk rst_n dem_en dem_acc code0 code1 code2 code3 code4 code5 code6 code7 code8
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2

* input thresholds
* 1 ps is the least delay the bridge accepts.
a_in [clk rst_n dem_en dem_acc code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [d_clk d_rst_n d_dem_en d_dem_acc d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12

* verilated logic
* the nodes follow the wrapper's vectors msb first, in = {clk, rst_n, dem_en, dem_acc, code}
* and out = {sel_top, sel_mid, sel_lsb}. the outputs move 0.5 ns after the
* falling clk edge at every corner, so the latches keep their hold margin.
a_logic [d_clk d_rst_n d_dem_en d_dem_acc d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_top6 d_top5 d_top4 d_top3 d_top2 d_top1 d_top0
+ d_mid6 d_mid5 d_mid4 d_mid3 d_mid2 d_mid1 d_mid0 d_lsb2 d_lsb1 d_lsb0]
+ logic_sim
.model logic_sim d_cosim simulation="$ROOT/build/logic/sherot_cosim.so" delay=0.5n

* output stage
a_out [d_top6 d_top5 d_top4 d_top3 d_top2 d_top1 d_top0
+ d_mid6 d_mid5 d_mid4 d_mid3 d_mid2 d_mid1 d_mid0 d_lsb2 d_lsb1 d_lsb0]
+ [o_top6 o_top5 o_top4 o_top3 o_top2 o_top1 o_top0
+ o_mid6 o_mid5 o_mid4 o_mid3 o_mid2 o_mid1 o_mid0 o_lsb2 o_lsb1 o_lsb0]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=0
+ t_rise=0.2n t_fall=0.2n

* cell drive
r_top0 o_top0 sel_top0 2k
r_top1 o_top1 sel_top1 2k
r_top2 o_top2 sel_top2 2k
r_top3 o_top3 sel_top3 2k
r_top4 o_top4 sel_top4 2k
r_top5 o_top5 sel_top5 2k
r_top6 o_top6 sel_top6 2k
r_mid0 o_mid0 sel_mid0 2k
r_mid1 o_mid1 sel_mid1 2k
r_mid2 o_mid2 sel_mid2 2k
r_mid3 o_mid3 sel_mid3 2k
r_mid4 o_mid4 sel_mid4 2k
r_mid5 o_mid5 sel_mid5 2k
r_mid6 o_mid6 sel_mid6 2k
r_lsb0 o_lsb0 sel_lsb0 2k
r_lsb1 o_lsb1 sel_lsb1 2k
r_lsb2 o_lsb2 sel_lsb2 2k

.ends
