sherot headroom: saturation margin of every unit finger, every low cell's stack and the reference pair over the full-scale steps, and of the output path at codes 0 and 511
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_retiming.spice
.include ../spice/sherot_analog_wires.spice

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

* wiring between the leaves
xwires vdda 0 vbp vbpc outp outn sherot_analog_wires

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

* Every drawn block is extracted, so the saturation voltages come from this replica of a unit finger. It takes
* the core's bias and the drain voltage of top unit 0, and so carries a finger's current.
xreplica_source replica_mid vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xreplica_cascode replica_drain vbpc replica_mid vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
breplica replica_drain 0 v=v(xcore.source_top0)

* The core's and low cells' switches are extracted as well. Each replica switch is on, with its well on its
* source, and takes the source node of its unit and one output, so it carries the unit's current at its bias.
breplica_outp switch_outp 0 v=v(outp)
breplica_outn switch_outn 0 v=v(outn)
breplica_top switch_source_top 0 v=v(xcore.source_top0)
breplica_mid switch_source_mid 0 v=v(xcore.source_mid0)
breplica_lsb0 switch_source_lsb0 0 v=v(xlsb.source_lsb0)
breplica_lsb1 switch_source_lsb1 0 v=v(xlsb.source_lsb1)
breplica_lsb2 switch_source_lsb2 0 v=v(xlsb.source_lsb2)
xreplica_top_p switch_outp 0 switch_source_top switch_source_top sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xreplica_top_n switch_outn 0 switch_source_top switch_source_top sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xreplica_mid_p switch_outp 0 switch_source_mid switch_source_mid sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplica_mid_n switch_outn 0 switch_source_mid switch_source_mid sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplica_lsb0_p switch_outp 0 switch_source_lsb0 switch_source_lsb0 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreplica_lsb0_n switch_outn 0 switch_source_lsb0 switch_source_lsb0 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreplica_lsb1_p switch_outp 0 switch_source_lsb1 switch_source_lsb1 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreplica_lsb1_n switch_outn 0 switch_source_lsb1 switch_source_lsb1 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreplica_lsb2_p switch_outp 0 switch_source_lsb2 switch_source_lsb2 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xreplica_lsb2_n switch_outn 0 switch_source_lsb2 switch_source_lsb2 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
save @n.xreplica_top_p.nsg13_lv_pmos[vdss] @n.xreplica_top_n.nsg13_lv_pmos[vdss] @n.xreplica_mid_p.nsg13_lv_pmos[vdss]
+ @n.xreplica_mid_n.nsg13_lv_pmos[vdss] @n.xreplica_lsb0_p.nsg13_lv_pmos[vdss] @n.xreplica_lsb0_n.nsg13_lv_pmos[vdss]
+ @n.xreplica_lsb1_p.nsg13_lv_pmos[vdss] @n.xreplica_lsb1_n.nsg13_lv_pmos[vdss] @n.xreplica_lsb2_p.nsg13_lv_pmos[vdss]
+ @n.xreplica_lsb2_n.nsg13_lv_pmos[vdss]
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

* Code 511 puts every unit on outp and code 0 every unit on outn, so each output is read at its full-scale
* level on the switch that conducts into it. Each code is read once settled: 0 from 400 to 500 ns and from
* 1100 ns on, 511 from 600 to 1000 ns. The switches are printed and left out of headroom_mv.

* output path of top unit 0
let top_finger = v(vdda) - v(xcore.xtop0_0.mid) - source_sat
let top_finger = lower(top_finger, v(vdda) - v(xcore.xtop0_1.mid) - source_sat)
let top_finger = lower(top_finger, v(vdda) - v(xcore.xtop0_2.mid) - source_sat)
let top_finger = lower(top_finger, v(vdda) - v(xcore.xtop0_3.mid) - source_sat)
let top_finger = lower(top_finger, v(vdda) - v(xcore.xtop0_4.mid) - source_sat)
let top_finger = lower(top_finger, v(vdda) - v(xcore.xtop0_5.mid) - source_sat)
let top_finger = lower(top_finger, v(vdda) - v(xcore.xtop0_6.mid) - source_sat)
let top_finger = lower(top_finger, v(vdda) - v(xcore.xtop0_7.mid) - source_sat)
let top_cascode = v(xcore.xtop0_0.mid) - v(xcore.source_top0) - cascode_sat
let top_cascode = lower(top_cascode, v(xcore.xtop0_1.mid) - v(xcore.source_top0) - cascode_sat)
let top_cascode = lower(top_cascode, v(xcore.xtop0_2.mid) - v(xcore.source_top0) - cascode_sat)
let top_cascode = lower(top_cascode, v(xcore.xtop0_3.mid) - v(xcore.source_top0) - cascode_sat)
let top_cascode = lower(top_cascode, v(xcore.xtop0_4.mid) - v(xcore.source_top0) - cascode_sat)
let top_cascode = lower(top_cascode, v(xcore.xtop0_5.mid) - v(xcore.source_top0) - cascode_sat)
let top_cascode = lower(top_cascode, v(xcore.xtop0_6.mid) - v(xcore.source_top0) - cascode_sat)
let top_cascode = lower(top_cascode, v(xcore.xtop0_7.mid) - v(xcore.source_top0) - cascode_sat)
let top_switch_p = v(xcore.source_top0) - v(outp) - @n.xreplica_top_p.nsg13_lv_pmos[vdss]
let top_switch_n = v(xcore.source_top0) - v(outn) - @n.xreplica_top_n.nsg13_lv_pmos[vdss]

* middle unit 0
let mid_finger = v(vdda) - v(xcore.xmid0.mid) - source_sat
let mid_cascode = v(xcore.xmid0.mid) - v(xcore.source_mid0) - cascode_sat
let mid_switch_p = v(xcore.source_mid0) - v(outp) - @n.xreplica_mid_p.nsg13_lv_pmos[vdss]
let mid_switch_n = v(xcore.source_mid0) - v(outn) - @n.xreplica_mid_n.nsg13_lv_pmos[vdss]

* low cells, least of the three for the stacks
let lsb_finger = lower(lower(v(vdda) - v(xlsb.cell0_mid), v(vdda) - v(xlsb.cell1_mid)), v(vdda) - v(xlsb.cell2_mid)) - source_sat
let lsb_cascode = lower(v(xlsb.cell0_mid) - v(xlsb.source_lsb0), v(xlsb.cell1_mid) - v(xlsb.source_lsb1))
let lsb_cascode = lower(lsb_cascode, v(xlsb.cell2_mid) - v(xlsb.source_lsb2)) - cascode_sat
let lsb0_switch_p = v(xlsb.source_lsb0) - v(outp) - @n.xreplica_lsb0_p.nsg13_lv_pmos[vdss]
let lsb0_switch_n = v(xlsb.source_lsb0) - v(outn) - @n.xreplica_lsb0_n.nsg13_lv_pmos[vdss]
let lsb1_switch_p = v(xlsb.source_lsb1) - v(outp) - @n.xreplica_lsb1_p.nsg13_lv_pmos[vdss]
let lsb1_switch_n = v(xlsb.source_lsb1) - v(outn) - @n.xreplica_lsb1_n.nsg13_lv_pmos[vdss]
let lsb2_switch_p = v(xlsb.source_lsb2) - v(outp) - @n.xreplica_lsb2_p.nsg13_lv_pmos[vdss]
let lsb2_switch_n = v(xlsb.source_lsb2) - v(outn) - @n.xreplica_lsb2_n.nsg13_lv_pmos[vdss]

* code 511, switches into outp
meas tran switch_top_511 min top_switch_p from=600n to=1000n
meas tran switch_mid_511 min mid_switch_p from=600n to=1000n
meas tran switch_lsb0_511 min lsb0_switch_p from=600n to=1000n
meas tran switch_lsb1_511 min lsb1_switch_p from=600n to=1000n
meas tran switch_lsb2_511 min lsb2_switch_p from=600n to=1000n
meas tran cascode_top_511 min top_cascode from=600n to=1000n
meas tran cascode_mid_511 min mid_cascode from=600n to=1000n
meas tran cascode_lsb_511 min lsb_cascode from=600n to=1000n
meas tran finger_top_511 min top_finger from=600n to=1000n
meas tran finger_mid_511 min mid_finger from=600n to=1000n
meas tran finger_lsb_511 min lsb_finger from=600n to=1000n

* code 0, switches into outn, before the first step and after the second
meas tran switch_top_start min top_switch_n from=400n to=500n
meas tran switch_mid_start min mid_switch_n from=400n to=500n
meas tran switch_lsb0_start min lsb0_switch_n from=400n to=500n
meas tran switch_lsb1_start min lsb1_switch_n from=400n to=500n
meas tran switch_lsb2_start min lsb2_switch_n from=400n to=500n
meas tran cascode_top_start min top_cascode from=400n to=500n
meas tran cascode_mid_start min mid_cascode from=400n to=500n
meas tran cascode_lsb_start min lsb_cascode from=400n to=500n
meas tran finger_top_start min top_finger from=400n to=500n
meas tran finger_mid_start min mid_finger from=400n to=500n
meas tran finger_lsb_start min lsb_finger from=400n to=500n
meas tran switch_top_end min top_switch_n from=1100n to=1250n
meas tran switch_mid_end min mid_switch_n from=1100n to=1250n
meas tran switch_lsb0_end min lsb0_switch_n from=1100n to=1250n
meas tran switch_lsb1_end min lsb1_switch_n from=1100n to=1250n
meas tran switch_lsb2_end min lsb2_switch_n from=1100n to=1250n
meas tran cascode_top_end min top_cascode from=1100n to=1250n
meas tran cascode_mid_end min mid_cascode from=1100n to=1250n
meas tran cascode_lsb_end min lsb_cascode from=1100n to=1250n
meas tran finger_top_end min top_finger from=1100n to=1250n
meas tran finger_mid_end min mid_finger from=1100n to=1250n
meas tran finger_lsb_end min lsb_finger from=1100n to=1250n

* in mV, the low cells' switches also as the least of the three
let switch_top_511_mv = 1e3*switch_top_511
let switch_mid_511_mv = 1e3*switch_mid_511
let switch_lsb0_511_mv = 1e3*switch_lsb0_511
let switch_lsb1_511_mv = 1e3*switch_lsb1_511
let switch_lsb2_511_mv = 1e3*switch_lsb2_511
let switch_lsb_511_mv = 1e3*lower(lower(switch_lsb0_511, switch_lsb1_511), switch_lsb2_511)
let cascode_top_511_mv = 1e3*cascode_top_511
let cascode_mid_511_mv = 1e3*cascode_mid_511
let cascode_lsb_511_mv = 1e3*cascode_lsb_511
let finger_top_511_mv = 1e3*finger_top_511
let finger_mid_511_mv = 1e3*finger_mid_511
let finger_lsb_511_mv = 1e3*finger_lsb_511
let switch_top_0_mv = 1e3*lower(switch_top_start, switch_top_end)
let switch_mid_0_mv = 1e3*lower(switch_mid_start, switch_mid_end)
let switch_lsb0_0_mv = 1e3*lower(switch_lsb0_start, switch_lsb0_end)
let switch_lsb1_0_mv = 1e3*lower(switch_lsb1_start, switch_lsb1_end)
let switch_lsb2_0_mv = 1e3*lower(switch_lsb2_start, switch_lsb2_end)
let switch_lsb_0_mv = lower(lower(switch_lsb0_0_mv, switch_lsb1_0_mv), switch_lsb2_0_mv)
let cascode_top_0_mv = 1e3*lower(cascode_top_start, cascode_top_end)
let cascode_mid_0_mv = 1e3*lower(cascode_mid_start, cascode_mid_end)
let cascode_lsb_0_mv = 1e3*lower(cascode_lsb_start, cascode_lsb_end)
let finger_top_0_mv = 1e3*lower(finger_top_start, finger_top_end)
let finger_mid_0_mv = 1e3*lower(finger_mid_start, finger_mid_end)
let finger_lsb_0_mv = 1e3*lower(finger_lsb_start, finger_lsb_end)
print switch_top_511_mv switch_mid_511_mv switch_lsb_511_mv switch_lsb0_511_mv switch_lsb1_511_mv switch_lsb2_511_mv
print cascode_top_511_mv cascode_mid_511_mv cascode_lsb_511_mv finger_top_511_mv finger_mid_511_mv finger_lsb_511_mv
print switch_top_0_mv switch_mid_0_mv switch_lsb_0_mv switch_lsb0_0_mv switch_lsb1_0_mv switch_lsb2_0_mv
print cascode_top_0_mv cascode_mid_0_mv cascode_lsb_0_mv finger_top_0_mv finger_mid_0_mv finger_lsb_0_mv
rusage time
.endc
.end
