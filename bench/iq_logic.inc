.subckt sherot_iq_logic_cosim vddd clk rst_n dem_en dem_acc
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_i7 code_i8
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 code_q7 code_q8
+ sel_top0_i sel_top1_i sel_top2_i sel_top3_i sel_top4_i sel_top5_i sel_top6_i
+ sel_mid0_i sel_mid1_i sel_mid2_i sel_mid3_i sel_mid4_i sel_mid5_i sel_mid6_i
+ sel_lsb0_i sel_lsb1_i sel_lsb2_i
+ sel_top0_q sel_top1_q sel_top2_q sel_top3_q sel_top4_q sel_top5_q sel_top6_q
+ sel_mid0_q sel_mid1_q sel_mid2_q sel_mid3_q sel_mid4_q sel_mid5_q sel_mid6_q
+ sel_lsb0_q sel_lsb1_q sel_lsb2_q

* input thresholds
* 1 ps is the least delay the bridge accepts.
a_in [clk rst_n dem_en dem_acc code_i8 code_i7 code_i6 code_i5 code_i4 code_i3 code_i2 code_i1 code_i0
+ code_q8 code_q7 code_q6 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0]
+ [d_clk d_rst_n d_dem_en d_dem_acc d_code_i8 d_code_i7 d_code_i6 d_code_i5 d_code_i4 d_code_i3 d_code_i2 d_code_i1 d_code_i0
+ d_code_q8 d_code_q7 d_code_q6 d_code_q5 d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0]
+ logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1e-12 fall_delay=1e-12

* verilated logic of both channels
* the nodes follow the wrapper's vectors msb first, in = {clk, rst_n, dem_en, dem_acc, code_i, code_q},
* then out_i and out_q, each {sel_top, sel_mid, sel_lsb}, in the order of the shim's outputs.h. the outputs
* move 0.5 ns after the falling clk edge at every corner, so the latches keep their hold margin.
a_logic [d_clk d_rst_n d_dem_en d_dem_acc d_code_i8 d_code_i7 d_code_i6 d_code_i5 d_code_i4 d_code_i3 d_code_i2 d_code_i1 d_code_i0
+ d_code_q8 d_code_q7 d_code_q6 d_code_q5 d_code_q4 d_code_q3 d_code_q2 d_code_q1 d_code_q0]
+ [d_top6_i d_top5_i d_top4_i d_top3_i d_top2_i d_top1_i d_top0_i
+ d_mid6_i d_mid5_i d_mid4_i d_mid3_i d_mid2_i d_mid1_i d_mid0_i d_lsb2_i d_lsb1_i d_lsb0_i
+ d_top6_q d_top5_q d_top4_q d_top3_q d_top2_q d_top1_q d_top0_q
+ d_mid6_q d_mid5_q d_mid4_q d_mid3_q d_mid2_q d_mid1_q d_mid0_q d_lsb2_q d_lsb1_q d_lsb0_q]
+ logic_sim
.model logic_sim d_cosim simulation="$ROOT/build/logic_iq/sherot_iq_cosim.so" delay=0.5n

* output stage
a_out [d_top6_i d_top5_i d_top4_i d_top3_i d_top2_i d_top1_i d_top0_i d_mid6_i d_mid5_i d_mid4_i d_mid3_i d_mid2_i d_mid1_i d_mid0_i d_lsb2_i d_lsb1_i d_lsb0_i
+ d_top6_q d_top5_q d_top4_q d_top3_q d_top2_q d_top1_q d_top0_q d_mid6_q d_mid5_q d_mid4_q d_mid3_q d_mid2_q d_mid1_q d_mid0_q d_lsb2_q d_lsb1_q d_lsb0_q]
+ [o_top6_i o_top5_i o_top4_i o_top3_i o_top2_i o_top1_i o_top0_i o_mid6_i o_mid5_i o_mid4_i o_mid3_i o_mid2_i o_mid1_i o_mid0_i o_lsb2_i o_lsb1_i o_lsb0_i
+ o_top6_q o_top5_q o_top4_q o_top3_q o_top2_q o_top1_q o_top0_q o_mid6_q o_mid5_q o_mid4_q o_mid3_q o_mid2_q o_mid1_q o_mid0_q o_lsb2_q o_lsb1_q o_lsb0_q]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=0
+ t_rise=0.2n t_fall=0.2n

* cell drive
r_top0_i o_top0_i sel_top0_i 2k
r_top1_i o_top1_i sel_top1_i 2k
r_top2_i o_top2_i sel_top2_i 2k
r_top3_i o_top3_i sel_top3_i 2k
r_top4_i o_top4_i sel_top4_i 2k
r_top5_i o_top5_i sel_top5_i 2k
r_top6_i o_top6_i sel_top6_i 2k
r_mid0_i o_mid0_i sel_mid0_i 2k
r_mid1_i o_mid1_i sel_mid1_i 2k
r_mid2_i o_mid2_i sel_mid2_i 2k
r_mid3_i o_mid3_i sel_mid3_i 2k
r_mid4_i o_mid4_i sel_mid4_i 2k
r_mid5_i o_mid5_i sel_mid5_i 2k
r_mid6_i o_mid6_i sel_mid6_i 2k
r_lsb0_i o_lsb0_i sel_lsb0_i 2k
r_lsb1_i o_lsb1_i sel_lsb1_i 2k
r_lsb2_i o_lsb2_i sel_lsb2_i 2k
r_top0_q o_top0_q sel_top0_q 2k
r_top1_q o_top1_q sel_top1_q 2k
r_top2_q o_top2_q sel_top2_q 2k
r_top3_q o_top3_q sel_top3_q 2k
r_top4_q o_top4_q sel_top4_q 2k
r_top5_q o_top5_q sel_top5_q 2k
r_top6_q o_top6_q sel_top6_q 2k
r_mid0_q o_mid0_q sel_mid0_q 2k
r_mid1_q o_mid1_q sel_mid1_q 2k
r_mid2_q o_mid2_q sel_mid2_q 2k
r_mid3_q o_mid3_q sel_mid3_q 2k
r_mid4_q o_mid4_q sel_mid4_q 2k
r_mid5_q o_mid5_q sel_mid5_q 2k
r_mid6_q o_mid6_q sel_mid6_q 2k
r_lsb0_q o_lsb0_q sel_lsb0_q 2k
r_lsb1_q o_lsb1_q sel_lsb1_q 2k
r_lsb2_q o_lsb2_q sel_lsb2_q 2k

.ends
