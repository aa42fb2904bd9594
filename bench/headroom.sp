sherot headroom: saturation margin of every unit finger, every low cell's stack and the reference pair at code 511 and over the full-scale steps
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_retiming.spice

* supplies
vdda vdda 0 {vdd}

* bench reference: 2 uA with 100 Mohm of source impedance and 2 pF of pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* clock pin, falling edges at 125 ns + k 250 ns
vclk clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 124.8n 250n)
rclk clock_source clk 50

* every select line 0.5 ns after a falling edge through a cell's drive, so the
* switches move on the rising edges at 500 ns (code 511) and 1000 ns (code 0)
vsel sel_source 0 pwl(0 0 375.5n 0 375.7n {vddd} 875.5n {vddd} 875.7n 0)
rsel_top0 sel_source sel_top0 2k
rsel_top1 sel_source sel_top1 2k
rsel_top2 sel_source sel_top2 2k
rsel_top3 sel_source sel_top3 2k
rsel_top4 sel_source sel_top4 2k
rsel_top5 sel_source sel_top5 2k
rsel_top6 sel_source sel_top6 2k
rsel_mid0 sel_source sel_mid0 2k
rsel_mid1 sel_source sel_mid1 2k
rsel_mid2 sel_source sel_mid2 2k
rsel_mid3 sel_source sel_mid3 2k
rsel_mid4 sel_source sel_mid4 2k
rsel_mid5 sel_source sel_mid5 2k
rsel_mid6 sel_source sel_mid6 2k
rsel_lsb0 sel_source sel_lsb0 2k
rsel_lsb1 sel_source sel_lsb1 2k
rsel_lsb2 sel_source sel_lsb2 2k

* converter with the core at the top level, so its nets keep their names after extraction
xretiming vdda 0 clk
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2
+ gp_top0 gp_top1 gp_top2 gp_top3 gp_top4 gp_top5 gp_top6
+ gn_top0 gn_top1 gn_top2 gn_top3 gn_top4 gn_top5 gn_top6
+ gp_mid0 gp_mid1 gp_mid2 gp_mid3 gp_mid4 gp_mid5 gp_mid6
+ gn_mid0 gn_mid1 gn_mid2 gn_mid3 gn_mid4 gn_mid5 gn_mid6
+ gp_lsb0 gp_lsb1 gp_lsb2 gn_lsb0 gn_lsb1 gn_lsb2 sherot_retiming
xbias vdda 0 iref vbp vbpc sherot_bias
xcore vdda vbp vbpc outp outn
+ gp_top0 gp_top1 gp_top2 gp_top3 gp_top4 gp_top5 gp_top6
+ gn_top0 gn_top1 gn_top2 gn_top3 gn_top4 gn_top5 gn_top6
+ gp_mid0 gp_mid1 gp_mid2 gp_mid3 gp_mid4 gp_mid5 gp_mid6
+ gn_mid0 gn_mid1 gn_mid2 gn_mid3 gn_mid4 gn_mid5 gn_mid6 sherot_core
xlsb vdda vbp vbpc outp outn gp_lsb0 gp_lsb1 gp_lsb2 gn_lsb0 gn_lsb1 gn_lsb2 sherot_lsb
xload 0 outp outn sherot_load

* wire loads, low cells to the core's outputs, 100 um
cw_outp outp vdda 10f
cw_outn outn vdda 10f

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

* Every drawn block is extracted, so the saturation voltages come from this replica of a unit finger. It takes
* the core's bias and the drain voltage of top unit 0, and so carries a finger's current.
xreplica_source replica_mid vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreplica_cascode replica_drain vbpc replica_mid vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
breplica replica_drain 0 v=v(xcore.source_top0)

.control
save v(vdda) v(iref) v(xbias.ref_mid0) v(xbias.ref_mid1) v(outp) v(outn) v(xcore.xtop0_0.mid) v(xcore.xtop0_1.mid) v(xcore.xtop0_2.mid) v(xcore.xtop0_3.mid) v(xcore.xtop0_4.mid)
+ v(xcore.xtop0_5.mid) v(xcore.xtop0_6.mid) v(xcore.xtop0_7.mid) v(xcore.xtop1_0.mid) v(xcore.xtop1_1.mid)
+ v(xcore.xtop1_2.mid) v(xcore.xtop1_3.mid) v(xcore.xtop1_4.mid) v(xcore.xtop1_5.mid) v(xcore.xtop1_6.mid)
+ v(xcore.xtop1_7.mid) v(xcore.xtop2_0.mid) v(xcore.xtop2_1.mid) v(xcore.xtop2_2.mid) v(xcore.xtop2_3.mid)
+ v(xcore.xtop2_4.mid) v(xcore.xtop2_5.mid) v(xcore.xtop2_6.mid) v(xcore.xtop2_7.mid) v(xcore.xtop3_0.mid)
+ v(xcore.xtop3_1.mid) v(xcore.xtop3_2.mid) v(xcore.xtop3_3.mid) v(xcore.xtop3_4.mid) v(xcore.xtop3_5.mid)
+ v(xcore.xtop3_6.mid) v(xcore.xtop3_7.mid) v(xcore.xtop4_0.mid) v(xcore.xtop4_1.mid) v(xcore.xtop4_2.mid)
+ v(xcore.xtop4_3.mid) v(xcore.xtop4_4.mid) v(xcore.xtop4_5.mid) v(xcore.xtop4_6.mid) v(xcore.xtop4_7.mid)
+ v(xcore.xtop5_0.mid) v(xcore.xtop5_1.mid) v(xcore.xtop5_2.mid) v(xcore.xtop5_3.mid) v(xcore.xtop5_4.mid)
+ v(xcore.xtop5_5.mid) v(xcore.xtop5_6.mid) v(xcore.xtop5_7.mid) v(xcore.xtop6_0.mid) v(xcore.xtop6_1.mid)
+ v(xcore.xtop6_2.mid) v(xcore.xtop6_3.mid) v(xcore.xtop6_4.mid) v(xcore.xtop6_5.mid) v(xcore.xtop6_6.mid)
+ v(xcore.xtop6_7.mid) v(xcore.xmid0.mid) v(xcore.xmid1.mid) v(xcore.xmid2.mid) v(xcore.xmid3.mid)
+ v(xcore.xmid4.mid) v(xcore.xmid5.mid) v(xcore.xmid6.mid) v(xcore.source_top0) v(xcore.source_top1)
+ v(xcore.source_top2) v(xcore.source_top3) v(xcore.source_top4) v(xcore.source_top5) v(xcore.source_top6)
+ v(xcore.source_mid0) v(xcore.source_mid1) v(xcore.source_mid2) v(xcore.source_mid3) v(xcore.source_mid4)
+ v(xcore.source_mid5) v(xcore.source_mid6)
save v(xlsb.cell0_mid) v(xlsb.cell1_mid) v(xlsb.cell2_mid) v(xlsb.source_lsb0) v(xlsb.source_lsb1) v(xlsb.source_lsb2)
save @n.xreplica_source.nsg13_lv_pmos[vdss] @n.xreplica_cascode.nsg13_lv_pmos[vdss]
tran 0.5n 1250n

* saturation voltages of the replica finger
let source_sat = @n.xreplica_source.nsg13_lv_pmos[vdss]
let cascode_sat = @n.xreplica_cascode.nsg13_lv_pmos[vdss]

* reference pair; lower(a, b) is the pointwise least of two waves
define lower(a, b) (a + b)/2 - abs(a - b)/2
let reference_margin = lower(v(vdda) - v(xbias.ref_mid0) - source_sat, v(vdda) - v(xbias.ref_mid1) - source_sat)
let reference_margin = lower(reference_margin, v(xbias.ref_mid0) - v(iref) - cascode_sat)
let reference_margin = lower(reference_margin, v(xbias.ref_mid1) - v(iref) - cascode_sat)
meas tran reference_least min reference_margin from=400n to=1250n

* low cells, whose stacks of 2, 4 and 8 fingers in series run at a finger's current density
let lsb_margin = lower(v(vdda) - v(xlsb.cell0_mid) - source_sat, v(xlsb.cell0_mid) - v(xlsb.source_lsb0) - cascode_sat)
let lsb_margin = lower(lsb_margin, lower(v(vdda) - v(xlsb.cell1_mid) - source_sat, v(xlsb.cell1_mid) - v(xlsb.source_lsb1) - cascode_sat))
let lsb_margin = lower(lsb_margin, lower(v(vdda) - v(xlsb.cell2_mid) - source_sat, v(xlsb.cell2_mid) - v(xlsb.source_lsb2) - cascode_sat))
meas tran lsb_least min lsb_margin from=400n to=1250n

* every finger, source then cascode, at code 511 and over both steps
* The probes are written out, because the names of extracted nets are mapped in the deck's text only.
let finger_margin = v(vdda) - v(xcore.xtop0_0.mid) - source_sat
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop0_0.mid) - source_sat, v(xcore.xtop0_0.mid) - v(xcore.source_top0) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop0_1.mid) - source_sat, v(xcore.xtop0_1.mid) - v(xcore.source_top0) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop0_2.mid) - source_sat, v(xcore.xtop0_2.mid) - v(xcore.source_top0) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop0_3.mid) - source_sat, v(xcore.xtop0_3.mid) - v(xcore.source_top0) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop0_4.mid) - source_sat, v(xcore.xtop0_4.mid) - v(xcore.source_top0) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop0_5.mid) - source_sat, v(xcore.xtop0_5.mid) - v(xcore.source_top0) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop0_6.mid) - source_sat, v(xcore.xtop0_6.mid) - v(xcore.source_top0) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop0_7.mid) - source_sat, v(xcore.xtop0_7.mid) - v(xcore.source_top0) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop1_0.mid) - source_sat, v(xcore.xtop1_0.mid) - v(xcore.source_top1) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop1_1.mid) - source_sat, v(xcore.xtop1_1.mid) - v(xcore.source_top1) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop1_2.mid) - source_sat, v(xcore.xtop1_2.mid) - v(xcore.source_top1) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop1_3.mid) - source_sat, v(xcore.xtop1_3.mid) - v(xcore.source_top1) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop1_4.mid) - source_sat, v(xcore.xtop1_4.mid) - v(xcore.source_top1) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop1_5.mid) - source_sat, v(xcore.xtop1_5.mid) - v(xcore.source_top1) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop1_6.mid) - source_sat, v(xcore.xtop1_6.mid) - v(xcore.source_top1) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop1_7.mid) - source_sat, v(xcore.xtop1_7.mid) - v(xcore.source_top1) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop2_0.mid) - source_sat, v(xcore.xtop2_0.mid) - v(xcore.source_top2) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop2_1.mid) - source_sat, v(xcore.xtop2_1.mid) - v(xcore.source_top2) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop2_2.mid) - source_sat, v(xcore.xtop2_2.mid) - v(xcore.source_top2) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop2_3.mid) - source_sat, v(xcore.xtop2_3.mid) - v(xcore.source_top2) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop2_4.mid) - source_sat, v(xcore.xtop2_4.mid) - v(xcore.source_top2) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop2_5.mid) - source_sat, v(xcore.xtop2_5.mid) - v(xcore.source_top2) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop2_6.mid) - source_sat, v(xcore.xtop2_6.mid) - v(xcore.source_top2) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop2_7.mid) - source_sat, v(xcore.xtop2_7.mid) - v(xcore.source_top2) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop3_0.mid) - source_sat, v(xcore.xtop3_0.mid) - v(xcore.source_top3) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop3_1.mid) - source_sat, v(xcore.xtop3_1.mid) - v(xcore.source_top3) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop3_2.mid) - source_sat, v(xcore.xtop3_2.mid) - v(xcore.source_top3) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop3_3.mid) - source_sat, v(xcore.xtop3_3.mid) - v(xcore.source_top3) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop3_4.mid) - source_sat, v(xcore.xtop3_4.mid) - v(xcore.source_top3) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop3_5.mid) - source_sat, v(xcore.xtop3_5.mid) - v(xcore.source_top3) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop3_6.mid) - source_sat, v(xcore.xtop3_6.mid) - v(xcore.source_top3) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop3_7.mid) - source_sat, v(xcore.xtop3_7.mid) - v(xcore.source_top3) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop4_0.mid) - source_sat, v(xcore.xtop4_0.mid) - v(xcore.source_top4) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop4_1.mid) - source_sat, v(xcore.xtop4_1.mid) - v(xcore.source_top4) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop4_2.mid) - source_sat, v(xcore.xtop4_2.mid) - v(xcore.source_top4) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop4_3.mid) - source_sat, v(xcore.xtop4_3.mid) - v(xcore.source_top4) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop4_4.mid) - source_sat, v(xcore.xtop4_4.mid) - v(xcore.source_top4) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop4_5.mid) - source_sat, v(xcore.xtop4_5.mid) - v(xcore.source_top4) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop4_6.mid) - source_sat, v(xcore.xtop4_6.mid) - v(xcore.source_top4) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop4_7.mid) - source_sat, v(xcore.xtop4_7.mid) - v(xcore.source_top4) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop5_0.mid) - source_sat, v(xcore.xtop5_0.mid) - v(xcore.source_top5) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop5_1.mid) - source_sat, v(xcore.xtop5_1.mid) - v(xcore.source_top5) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop5_2.mid) - source_sat, v(xcore.xtop5_2.mid) - v(xcore.source_top5) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop5_3.mid) - source_sat, v(xcore.xtop5_3.mid) - v(xcore.source_top5) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop5_4.mid) - source_sat, v(xcore.xtop5_4.mid) - v(xcore.source_top5) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop5_5.mid) - source_sat, v(xcore.xtop5_5.mid) - v(xcore.source_top5) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop5_6.mid) - source_sat, v(xcore.xtop5_6.mid) - v(xcore.source_top5) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop5_7.mid) - source_sat, v(xcore.xtop5_7.mid) - v(xcore.source_top5) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop6_0.mid) - source_sat, v(xcore.xtop6_0.mid) - v(xcore.source_top6) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop6_1.mid) - source_sat, v(xcore.xtop6_1.mid) - v(xcore.source_top6) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop6_2.mid) - source_sat, v(xcore.xtop6_2.mid) - v(xcore.source_top6) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop6_3.mid) - source_sat, v(xcore.xtop6_3.mid) - v(xcore.source_top6) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop6_4.mid) - source_sat, v(xcore.xtop6_4.mid) - v(xcore.source_top6) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop6_5.mid) - source_sat, v(xcore.xtop6_5.mid) - v(xcore.source_top6) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop6_6.mid) - source_sat, v(xcore.xtop6_6.mid) - v(xcore.source_top6) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xtop6_7.mid) - source_sat, v(xcore.xtop6_7.mid) - v(xcore.source_top6) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xmid0.mid) - source_sat, v(xcore.xmid0.mid) - v(xcore.source_mid0) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xmid1.mid) - source_sat, v(xcore.xmid1.mid) - v(xcore.source_mid1) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xmid2.mid) - source_sat, v(xcore.xmid2.mid) - v(xcore.source_mid2) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xmid3.mid) - source_sat, v(xcore.xmid3.mid) - v(xcore.source_mid3) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xmid4.mid) - source_sat, v(xcore.xmid4.mid) - v(xcore.source_mid4) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xmid5.mid) - source_sat, v(xcore.xmid5.mid) - v(xcore.source_mid5) - cascode_sat))
let finger_margin = lower(finger_margin, lower(v(vdda) - v(xcore.xmid6.mid) - source_sat, v(xcore.xmid6.mid) - v(xcore.source_mid6) - cascode_sat))
meas tran finger_least min finger_margin from=400n to=1250n

let finger_mv = 1e3*finger_least
let reference_mv = 1e3*reference_least
let lsb_mv = 1e3*lsb_least
let headroom_mv = 1e3*lower(lower(finger_least, reference_least), lsb_least)
print finger_mv reference_mv lsb_mv headroom_mv
rusage time
.endc
.end
