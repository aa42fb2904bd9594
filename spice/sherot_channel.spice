.subckt sherot_channel vdda vssa clk vbp vbpc
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2 outp outn

* retiming
xretiming vdda vssa clk
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2
+ gp_top0 gp_top1 gp_top2 gp_top3 gp_top4 gp_top5 gp_top6
+ gn_top0 gn_top1 gn_top2 gn_top3 gn_top4 gn_top5 gn_top6
+ gp_mid0 gp_mid1 gp_mid2 gp_mid3 gp_mid4 gp_mid5 gp_mid6
+ gn_mid0 gn_mid1 gn_mid2 gn_mid3 gn_mid4 gn_mid5 gn_mid6
+ gp_lsb0 gp_lsb1 gp_lsb2 gn_lsb0 gn_lsb1 gn_lsb2 sherot_retiming

* current cells
xcore vdda vbp vbpc outp outn
+ gp_top0 gp_top1 gp_top2 gp_top3 gp_top4 gp_top5 gp_top6
+ gn_top0 gn_top1 gn_top2 gn_top3 gn_top4 gn_top5 gn_top6
+ gp_mid0 gp_mid1 gp_mid2 gp_mid3 gp_mid4 gp_mid5 gp_mid6
+ gn_mid0 gn_mid1 gn_mid2 gn_mid3 gn_mid4 gn_mid5 gn_mid6 sherot_core
xlsb vdda vbp vbpc outp outn gp_lsb0 gp_lsb1 gp_lsb2 gn_lsb0 gn_lsb1 gn_lsb2 sherot_lsb

.ends sherot_channel
