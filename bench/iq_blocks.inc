* one die's pair with its loads, for the pair's model bench; the select lines and the clock are written into
* the run folder by python3 -m sherot.iq_bench

.include ../spice/sherot_retiming.spice
.include ../spice/sherot_channel.spice
.include ../spice/sherot_analog_wires.spice
.include ../spice/sherot_iq.spice

* supply
vdda vdda 0 {vdd}

* bench reference, 100 Mohm and 2 pF pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* pair
xdut vdda 0 iref clk
+ sel_top0_i sel_top1_i sel_top2_i sel_top3_i sel_top4_i sel_top5_i sel_top6_i
+ sel_mid0_i sel_mid1_i sel_mid2_i sel_mid3_i sel_mid4_i sel_mid5_i sel_mid6_i
+ sel_lsb0_i sel_lsb1_i sel_lsb2_i
+ sel_top0_q sel_top1_q sel_top2_q sel_top3_q sel_top4_q sel_top5_q sel_top6_q
+ sel_mid0_q sel_mid1_q sel_mid2_q sel_mid3_q sel_mid4_q sel_mid5_q sel_mid6_q
+ sel_lsb0_q sel_lsb1_q sel_lsb2_q
+ outp_i outn_i outp_q outn_q sherot_iq

* loads, each read through a source in series
vsense_p_i outp_i outp_i_load 0
vsense_n_i outn_i outn_i_load 0
xload_i 0 outp_i_load outn_i_load sherot_load
vsense_p_q outp_q outp_q_load 0
vsense_n_q outn_q outn_q_load 0
xload_q 0 outp_q_load outn_q_load sherot_load

* next stage
xnext_p_i outp_i 0 cap_cmim w=25.8u l=25.8u
xnext_n_i outn_i 0 cap_cmim w=25.8u l=25.8u
xnext_p_q outp_q 0 cap_cmim w=25.8u l=25.8u
xnext_n_q outn_q 0 cap_cmim w=25.8u l=25.8u
