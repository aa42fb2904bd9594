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
xchannel_i vdda vssa clk vbp_i vbpc_i
+ sel_top0_i sel_top1_i sel_top2_i sel_top3_i sel_top4_i sel_top5_i sel_top6_i
+ sel_mid0_i sel_mid1_i sel_mid2_i sel_mid3_i sel_mid4_i sel_mid5_i sel_mid6_i
+ sel_lsb0_i sel_lsb1_i sel_lsb2_i
+ outp_i outn_i sherot_channel

* channel q
xchannel_q vdda vssa clk vbp_q vbpc_q
+ sel_top0_q sel_top1_q sel_top2_q sel_top3_q sel_top4_q sel_top5_q sel_top6_q
+ sel_mid0_q sel_mid1_q sel_mid2_q sel_mid3_q sel_mid4_q sel_mid5_q sel_mid6_q
+ sel_lsb0_q sel_lsb1_q sel_lsb2_q
+ outp_q outn_q sherot_channel

* A channel stepping between mid-scale and either end pushes charge into its own bias lines, and a shared
* line passes it at once to the other channel, which reads it at full weight when held at 0 or 511. Each
* channel takes vbp and vbpc through its own 500 kohm, so that the kick is spread over microseconds on its
* own gates before it reaches the other channel. Only gate current flows in them.
xisolate_vbp_i0 vbp vbp_i1 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm, a quarter of i's vbp isolation
xisolate_vbp_i1 vbp_i1 vbp_i2 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm
xisolate_vbp_i2 vbp_i2 vbp_i3 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm
xisolate_vbp_i3 vbp_i3 vbp_i vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm, 4.5 us with i's finger gates
xisolate_vbpc_i0 vbpc vbpc_i1 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm, a quarter of i's vbpc isolation
xisolate_vbpc_i1 vbpc_i1 vbpc_i2 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm
xisolate_vbpc_i2 vbpc_i2 vbpc_i3 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm
xisolate_vbpc_i3 vbpc_i3 vbpc_i vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm, 1.2 us with i's cascode gates
xisolate_vbp_q0 vbp vbp_q1 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm, a quarter of q's vbp isolation
xisolate_vbp_q1 vbp_q1 vbp_q2 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm
xisolate_vbp_q2 vbp_q2 vbp_q3 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm
xisolate_vbp_q3 vbp_q3 vbp_q vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm, 4.5 us with q's finger gates
xisolate_vbpc_q0 vbpc vbpc_q1 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm, a quarter of q's vbpc isolation
xisolate_vbpc_q1 vbpc_q1 vbpc_q2 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm
xisolate_vbpc_q2 vbpc_q2 vbpc_q3 vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm
xisolate_vbpc_q3 vbpc_q3 vbpc_q vssa rhigh w=0.5u l=38.5u b=0 $ 125 kohm, 1.2 us with q's cascode gates

* wiring between the leaves, one channel's estimate each
xwires_i vdda vssa vbp_i vbpc_i outp_i outn_i sherot_analog_wires
xwires_q vdda vssa vbp_q vbpc_q outp_q outn_q sherot_analog_wires

.ends sherot_iq
