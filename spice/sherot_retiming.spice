.subckt sherot_retiming vdda vssa clk
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2
+ gp_top0 gp_top1 gp_top2 gp_top3 gp_top4 gp_top5 gp_top6
+ gn_top0 gn_top1 gn_top2 gn_top3 gn_top4 gn_top5 gn_top6
+ gp_mid0 gp_mid1 gp_mid2 gp_mid3 gp_mid4 gp_mid5 gp_mid6
+ gn_mid0 gn_mid1 gn_mid2 gn_mid3 gn_mid4 gn_mid5 gn_mid6
+ gp_lsb0 gp_lsb1 gp_lsb2 gn_lsb0 gn_lsb1 gn_lsb2

* clock
xclkbuf vdda vssa clk ck ckb sherot_clkbuf
cw_ck ck vssa 0.65f $ buffer to the latches' track, macro extraction
cw_ckb ckb vssa 0.65f $ buffer to the latches' track, macro extraction

* top retiming
xlatch_top0 vdda vssa ck ckb sel_top0 q_top0 qb_top0 sherot_latch
xlatch_top1 vdda vssa ck ckb sel_top1 q_top1 qb_top1 sherot_latch
xlatch_top2 vdda vssa ck ckb sel_top2 q_top2 qb_top2 sherot_latch
xlatch_top3 vdda vssa ck ckb sel_top3 q_top3 qb_top3 sherot_latch
xlatch_top4 vdda vssa ck ckb sel_top4 q_top4 qb_top4 sherot_latch
xlatch_top5 vdda vssa ck ckb sel_top5 q_top5 qb_top5 sherot_latch
xlatch_top6 vdda vssa ck ckb sel_top6 q_top6 qb_top6 sherot_latch
xdriver_top0 vdda vssa q_top0 qb_top0 gp_top0 gn_top0 sherot_driver
xdriver_top1 vdda vssa q_top1 qb_top1 gp_top1 gn_top1 sherot_driver
xdriver_top2 vdda vssa q_top2 qb_top2 gp_top2 gn_top2 sherot_driver
xdriver_top3 vdda vssa q_top3 qb_top3 gp_top3 gn_top3 sherot_driver
xdriver_top4 vdda vssa q_top4 qb_top4 gp_top4 gn_top4 sherot_driver
xdriver_top5 vdda vssa q_top5 qb_top5 gp_top5 gn_top5 sherot_driver
xdriver_top6 vdda vssa q_top6 qb_top6 gp_top6 gn_top6 sherot_driver

* mid retiming
xlatch_mid0 vdda vssa ck ckb sel_mid0 q_mid0 qb_mid0 sherot_latch
xlatch_mid1 vdda vssa ck ckb sel_mid1 q_mid1 qb_mid1 sherot_latch
xlatch_mid2 vdda vssa ck ckb sel_mid2 q_mid2 qb_mid2 sherot_latch
xlatch_mid3 vdda vssa ck ckb sel_mid3 q_mid3 qb_mid3 sherot_latch
xlatch_mid4 vdda vssa ck ckb sel_mid4 q_mid4 qb_mid4 sherot_latch
xlatch_mid5 vdda vssa ck ckb sel_mid5 q_mid5 qb_mid5 sherot_latch
xlatch_mid6 vdda vssa ck ckb sel_mid6 q_mid6 qb_mid6 sherot_latch
xdriver_mid0 vdda vssa q_mid0 qb_mid0 gp_mid0 gn_mid0 sherot_driver
xdriver_mid1 vdda vssa q_mid1 qb_mid1 gp_mid1 gn_mid1 sherot_driver
xdriver_mid2 vdda vssa q_mid2 qb_mid2 gp_mid2 gn_mid2 sherot_driver
xdriver_mid3 vdda vssa q_mid3 qb_mid3 gp_mid3 gn_mid3 sherot_driver
xdriver_mid4 vdda vssa q_mid4 qb_mid4 gp_mid4 gn_mid4 sherot_driver
xdriver_mid5 vdda vssa q_mid5 qb_mid5 gp_mid5 gn_mid5 sherot_driver
xdriver_mid6 vdda vssa q_mid6 qb_mid6 gp_mid6 gn_mid6 sherot_driver

* lsb retiming
xlatch_lsb0 vdda vssa ck ckb sel_lsb0 q_lsb0 qb_lsb0 sherot_latch
xlatch_lsb1 vdda vssa ck ckb sel_lsb1 q_lsb1 qb_lsb1 sherot_latch
xlatch_lsb2 vdda vssa ck ckb sel_lsb2 q_lsb2 qb_lsb2 sherot_latch
xdriver_lsb0 vdda vssa q_lsb0 qb_lsb0 gp_lsb0 gn_lsb0 sherot_driver
xdriver_lsb1 vdda vssa q_lsb1 qb_lsb1 gp_lsb1 gn_lsb1 sherot_driver
xdriver_lsb2 vdda vssa q_lsb2 qb_lsb2 gp_lsb2 gn_lsb2 sherot_driver

* The slices abut the switch row, so the gate lines add only 0.3 to 0.8 fF beyond the drivers' and the
* switches' own extraction (the macro's extraction at tt, no coupling over 1 fF).
cw_gp_top0 gp_top0 vssa 0.7f
cw_gn_top0 gn_top0 vssa 0.7f
cw_gp_top1 gp_top1 vssa 0.7f
cw_gn_top1 gn_top1 vssa 0.7f
cw_gp_top2 gp_top2 vssa 0.7f
cw_gn_top2 gn_top2 vssa 0.7f
cw_gp_top3 gp_top3 vssa 0.7f
cw_gn_top3 gn_top3 vssa 0.7f
cw_gp_top4 gp_top4 vssa 0.7f
cw_gn_top4 gn_top4 vssa 0.7f
cw_gp_top5 gp_top5 vssa 0.7f
cw_gn_top5 gn_top5 vssa 0.7f
cw_gp_top6 gp_top6 vssa 0.7f
cw_gn_top6 gn_top6 vssa 0.7f
cw_gp_mid0 gp_mid0 vssa 0.7f
cw_gn_mid0 gn_mid0 vssa 0.7f
cw_gp_mid1 gp_mid1 vssa 0.7f
cw_gn_mid1 gn_mid1 vssa 0.7f
cw_gp_mid2 gp_mid2 vssa 0.7f
cw_gn_mid2 gn_mid2 vssa 0.7f
cw_gp_mid3 gp_mid3 vssa 0.7f
cw_gn_mid3 gn_mid3 vssa 0.7f
cw_gp_mid4 gp_mid4 vssa 0.7f
cw_gn_mid4 gn_mid4 vssa 0.7f
cw_gp_mid5 gp_mid5 vssa 0.7f
cw_gn_mid5 gn_mid5 vssa 0.7f
cw_gp_mid6 gp_mid6 vssa 0.7f
cw_gn_mid6 gn_mid6 vssa 0.7f
cw_gp_lsb0 gp_lsb0 vssa 0.7f
cw_gn_lsb0 gn_lsb0 vssa 0.7f
cw_gp_lsb1 gp_lsb1 vssa 0.7f
cw_gn_lsb1 gn_lsb1 vssa 0.7f
cw_gp_lsb2 gp_lsb2 vssa 0.7f
cw_gn_lsb2 gn_lsb2 vssa 0.7f
.ends sherot_retiming
