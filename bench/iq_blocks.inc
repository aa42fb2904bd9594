* one die's pair with its loads, for the pair's model bench; the select lines and the clock are written into
* the run folder by python3 -m sherot.iq_bench

.include ../spice/sherot_analog_wires.spice
.include ../spice/sherot_iq.spice

* The retiming stays out of this deck: its own sherot_channel below drives each switch pair from its select
* line through 2 kOhm, so that the pair's wiring is read without the drivers' switching, which set the
* bench's cost and stopped some dies.
.subckt sherot_channel vdda vssa clk vbp vbpc
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2
+ outp outn

* gate drives, on while the select line is high
egp_top0 gp_drive_top0 0 vdda sel_top0 1
rgp_top0 gp_drive_top0 gp_top0 2k
egn_top0 gn_drive_top0 0 sel_top0 0 1
rgn_top0 gn_drive_top0 gn_top0 2k
egp_top1 gp_drive_top1 0 vdda sel_top1 1
rgp_top1 gp_drive_top1 gp_top1 2k
egn_top1 gn_drive_top1 0 sel_top1 0 1
rgn_top1 gn_drive_top1 gn_top1 2k
egp_top2 gp_drive_top2 0 vdda sel_top2 1
rgp_top2 gp_drive_top2 gp_top2 2k
egn_top2 gn_drive_top2 0 sel_top2 0 1
rgn_top2 gn_drive_top2 gn_top2 2k
egp_top3 gp_drive_top3 0 vdda sel_top3 1
rgp_top3 gp_drive_top3 gp_top3 2k
egn_top3 gn_drive_top3 0 sel_top3 0 1
rgn_top3 gn_drive_top3 gn_top3 2k
egp_top4 gp_drive_top4 0 vdda sel_top4 1
rgp_top4 gp_drive_top4 gp_top4 2k
egn_top4 gn_drive_top4 0 sel_top4 0 1
rgn_top4 gn_drive_top4 gn_top4 2k
egp_top5 gp_drive_top5 0 vdda sel_top5 1
rgp_top5 gp_drive_top5 gp_top5 2k
egn_top5 gn_drive_top5 0 sel_top5 0 1
rgn_top5 gn_drive_top5 gn_top5 2k
egp_top6 gp_drive_top6 0 vdda sel_top6 1
rgp_top6 gp_drive_top6 gp_top6 2k
egn_top6 gn_drive_top6 0 sel_top6 0 1
rgn_top6 gn_drive_top6 gn_top6 2k
egp_mid0 gp_drive_mid0 0 vdda sel_mid0 1
rgp_mid0 gp_drive_mid0 gp_mid0 2k
egn_mid0 gn_drive_mid0 0 sel_mid0 0 1
rgn_mid0 gn_drive_mid0 gn_mid0 2k
egp_mid1 gp_drive_mid1 0 vdda sel_mid1 1
rgp_mid1 gp_drive_mid1 gp_mid1 2k
egn_mid1 gn_drive_mid1 0 sel_mid1 0 1
rgn_mid1 gn_drive_mid1 gn_mid1 2k
egp_mid2 gp_drive_mid2 0 vdda sel_mid2 1
rgp_mid2 gp_drive_mid2 gp_mid2 2k
egn_mid2 gn_drive_mid2 0 sel_mid2 0 1
rgn_mid2 gn_drive_mid2 gn_mid2 2k
egp_mid3 gp_drive_mid3 0 vdda sel_mid3 1
rgp_mid3 gp_drive_mid3 gp_mid3 2k
egn_mid3 gn_drive_mid3 0 sel_mid3 0 1
rgn_mid3 gn_drive_mid3 gn_mid3 2k
egp_mid4 gp_drive_mid4 0 vdda sel_mid4 1
rgp_mid4 gp_drive_mid4 gp_mid4 2k
egn_mid4 gn_drive_mid4 0 sel_mid4 0 1
rgn_mid4 gn_drive_mid4 gn_mid4 2k
egp_mid5 gp_drive_mid5 0 vdda sel_mid5 1
rgp_mid5 gp_drive_mid5 gp_mid5 2k
egn_mid5 gn_drive_mid5 0 sel_mid5 0 1
rgn_mid5 gn_drive_mid5 gn_mid5 2k
egp_mid6 gp_drive_mid6 0 vdda sel_mid6 1
rgp_mid6 gp_drive_mid6 gp_mid6 2k
egn_mid6 gn_drive_mid6 0 sel_mid6 0 1
rgn_mid6 gn_drive_mid6 gn_mid6 2k
egp_lsb0 gp_drive_lsb0 0 vdda sel_lsb0 1
rgp_lsb0 gp_drive_lsb0 gp_lsb0 2k
egn_lsb0 gn_drive_lsb0 0 sel_lsb0 0 1
rgn_lsb0 gn_drive_lsb0 gn_lsb0 2k
egp_lsb1 gp_drive_lsb1 0 vdda sel_lsb1 1
rgp_lsb1 gp_drive_lsb1 gp_lsb1 2k
egn_lsb1 gn_drive_lsb1 0 sel_lsb1 0 1
rgn_lsb1 gn_drive_lsb1 gn_lsb1 2k
egp_lsb2 gp_drive_lsb2 0 vdda sel_lsb2 1
rgp_lsb2 gp_drive_lsb2 gp_lsb2 2k
egn_lsb2 gn_drive_lsb2 0 sel_lsb2 0 1
rgn_lsb2 gn_drive_lsb2 gn_lsb2 2k

* current cells
xcore vdda vbp vbpc outp outn
+ gp_top0 gp_top1 gp_top2 gp_top3 gp_top4 gp_top5 gp_top6
+ gn_top0 gn_top1 gn_top2 gn_top3 gn_top4 gn_top5 gn_top6
+ gp_mid0 gp_mid1 gp_mid2 gp_mid3 gp_mid4 gp_mid5 gp_mid6
+ gn_mid0 gn_mid1 gn_mid2 gn_mid3 gn_mid4 gn_mid5 gn_mid6 sherot_core
xlsb vdda vbp vbpc outp outn gp_lsb0 gp_lsb1 gp_lsb2 gn_lsb0 gn_lsb1 gn_lsb2 sherot_lsb

.ends sherot_channel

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
