.subckt sherot_iq vdda vssa iref clk
+ sel_top0_i sel_top1_i sel_top2_i sel_top3_i sel_top4_i sel_top5_i sel_top6_i
+ sel_mid0_i sel_mid1_i sel_mid2_i sel_mid3_i sel_mid4_i sel_mid5_i sel_mid6_i
+ sel_lsb0_i sel_lsb1_i sel_lsb2_i
+ sel_top0_q sel_top1_q sel_top2_q sel_top3_q sel_top4_q sel_top5_q sel_top6_q
+ sel_mid0_q sel_mid1_q sel_mid2_q sel_mid3_q sel_mid4_q sel_mid5_q sel_mid6_q
+ sel_lsb0_q sel_lsb1_q sel_lsb2_q
+ outp_i outn_i outp_q outn_q

* one bias for both channels
xbias vdda vssa iref vbp vbpc sherot_bias

* channel i
xchannel_i vdda vssa clk vbp vbpc
+ sel_top0_i sel_top1_i sel_top2_i sel_top3_i sel_top4_i sel_top5_i sel_top6_i
+ sel_mid0_i sel_mid1_i sel_mid2_i sel_mid3_i sel_mid4_i sel_mid5_i sel_mid6_i
+ sel_lsb0_i sel_lsb1_i sel_lsb2_i
+ outp_i outn_i sherot_channel

* channel q
xchannel_q vdda vssa clk vbp vbpc
+ sel_top0_q sel_top1_q sel_top2_q sel_top3_q sel_top4_q sel_top5_q sel_top6_q
+ sel_mid0_q sel_mid1_q sel_mid2_q sel_mid3_q sel_mid4_q sel_mid5_q sel_mid6_q
+ sel_lsb0_q sel_lsb1_q sel_lsb2_q
+ outp_q outn_q sherot_channel

* wiring between the leaves, one channel's estimate each
xwires_i vdda vssa vbp vbpc outp_i outn_i sherot_analog_wires
xwires_q vdda vssa vbp vbpc outp_q outn_q sherot_analog_wires

.ends sherot_iq
