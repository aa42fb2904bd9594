.subckt sherot_analog vdda vssa iref clk
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2 outp outn

xbias vdda vssa iref vbp vbpc sherot_bias
xchannel vdda vssa clk vbp vbpc
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2 outp outn sherot_channel

* wiring between the leaves
xwires vdda vssa vbp vbpc outp outn sherot_analog_wires

.ends sherot_analog
