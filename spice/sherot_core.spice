.subckt sherot_core vdda vbp vbpc outp outn gp_top0 gp_top1 gp_top2 gp_top3 gp_top4 gp_top5 gp_top6 gn_top0 gn_top1 gn_top2 gn_top3 gn_top4 gn_top5 gn_top6 gp_mid0 gp_mid1 gp_mid2 gp_mid3 gp_mid4 gp_mid5 gp_mid6 gn_mid0 gn_mid1 gn_mid2 gn_mid3 gn_mid4 gn_mid5 gn_mid6

* top unit 0
xtop0_0 vdda vbp vbpc source_top0 sherot_core_finger
xtop0_1 vdda vbp vbpc source_top0 sherot_core_finger
xtop0_2 vdda vbp vbpc source_top0 sherot_core_finger
xtop0_3 vdda vbp vbpc source_top0 sherot_core_finger
xtop0_4 vdda vbp vbpc source_top0 sherot_core_finger
xtop0_5 vdda vbp vbpc source_top0 sherot_core_finger
xtop0_6 vdda vbp vbpc source_top0 sherot_core_finger
xtop0_7 vdda vbp vbpc source_top0 sherot_core_finger
xswitch_top0_p outp gp_top0 source_top0 source_top0 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow
xswitch_top0_n outn gn_top0 source_top0 source_top0 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow

* top unit 1
xtop1_0 vdda vbp vbpc source_top1 sherot_core_finger
xtop1_1 vdda vbp vbpc source_top1 sherot_core_finger
xtop1_2 vdda vbp vbpc source_top1 sherot_core_finger
xtop1_3 vdda vbp vbpc source_top1 sherot_core_finger
xtop1_4 vdda vbp vbpc source_top1 sherot_core_finger
xtop1_5 vdda vbp vbpc source_top1 sherot_core_finger
xtop1_6 vdda vbp vbpc source_top1 sherot_core_finger
xtop1_7 vdda vbp vbpc source_top1 sherot_core_finger
xswitch_top1_p outp gp_top1 source_top1 source_top1 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow
xswitch_top1_n outn gn_top1 source_top1 source_top1 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow

* top unit 2
xtop2_0 vdda vbp vbpc source_top2 sherot_core_finger
xtop2_1 vdda vbp vbpc source_top2 sherot_core_finger
xtop2_2 vdda vbp vbpc source_top2 sherot_core_finger
xtop2_3 vdda vbp vbpc source_top2 sherot_core_finger
xtop2_4 vdda vbp vbpc source_top2 sherot_core_finger
xtop2_5 vdda vbp vbpc source_top2 sherot_core_finger
xtop2_6 vdda vbp vbpc source_top2 sherot_core_finger
xtop2_7 vdda vbp vbpc source_top2 sherot_core_finger
xswitch_top2_p outp gp_top2 source_top2 source_top2 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow
xswitch_top2_n outn gn_top2 source_top2 source_top2 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow

* top unit 3
xtop3_0 vdda vbp vbpc source_top3 sherot_core_finger
xtop3_1 vdda vbp vbpc source_top3 sherot_core_finger
xtop3_2 vdda vbp vbpc source_top3 sherot_core_finger
xtop3_3 vdda vbp vbpc source_top3 sherot_core_finger
xtop3_4 vdda vbp vbpc source_top3 sherot_core_finger
xtop3_5 vdda vbp vbpc source_top3 sherot_core_finger
xtop3_6 vdda vbp vbpc source_top3 sherot_core_finger
xtop3_7 vdda vbp vbpc source_top3 sherot_core_finger
xswitch_top3_p outp gp_top3 source_top3 source_top3 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow
xswitch_top3_n outn gn_top3 source_top3 source_top3 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow

* top unit 4
xtop4_0 vdda vbp vbpc source_top4 sherot_core_finger
xtop4_1 vdda vbp vbpc source_top4 sherot_core_finger
xtop4_2 vdda vbp vbpc source_top4 sherot_core_finger
xtop4_3 vdda vbp vbpc source_top4 sherot_core_finger
xtop4_4 vdda vbp vbpc source_top4 sherot_core_finger
xtop4_5 vdda vbp vbpc source_top4 sherot_core_finger
xtop4_6 vdda vbp vbpc source_top4 sherot_core_finger
xtop4_7 vdda vbp vbpc source_top4 sherot_core_finger
xswitch_top4_p outp gp_top4 source_top4 source_top4 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow
xswitch_top4_n outn gn_top4 source_top4 source_top4 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow

* top unit 5
xtop5_0 vdda vbp vbpc source_top5 sherot_core_finger
xtop5_1 vdda vbp vbpc source_top5 sherot_core_finger
xtop5_2 vdda vbp vbpc source_top5 sherot_core_finger
xtop5_3 vdda vbp vbpc source_top5 sherot_core_finger
xtop5_4 vdda vbp vbpc source_top5 sherot_core_finger
xtop5_5 vdda vbp vbpc source_top5 sherot_core_finger
xtop5_6 vdda vbp vbpc source_top5 sherot_core_finger
xtop5_7 vdda vbp vbpc source_top5 sherot_core_finger
xswitch_top5_p outp gp_top5 source_top5 source_top5 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow
xswitch_top5_n outn gn_top5 source_top5 source_top5 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow

* top unit 6
xtop6_0 vdda vbp vbpc source_top6 sherot_core_finger
xtop6_1 vdda vbp vbpc source_top6 sherot_core_finger
xtop6_2 vdda vbp vbpc source_top6 sherot_core_finger
xtop6_3 vdda vbp vbpc source_top6 sherot_core_finger
xtop6_4 vdda vbp vbpc source_top6 sherot_core_finger
xtop6_5 vdda vbp vbpc source_top6 sherot_core_finger
xtop6_6 vdda vbp vbpc source_top6 sherot_core_finger
xtop6_7 vdda vbp vbpc source_top6 sherot_core_finger
xswitch_top6_p outp gp_top6 source_top6 source_top6 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow
xswitch_top6_n outn gn_top6 source_top6 source_top6 sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 0.54 V source node at slow

* middle unit 0
xmid0 vdda vbp vbpc source_mid0 sherot_core_finger
xswitch_mid0_p outp gp_mid0 source_mid0 source_mid0 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow
xswitch_mid0_n outn gn_mid0 source_mid0 source_mid0 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow

* middle unit 1
xmid1 vdda vbp vbpc source_mid1 sherot_core_finger
xswitch_mid1_p outp gp_mid1 source_mid1 source_mid1 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow
xswitch_mid1_n outn gn_mid1 source_mid1 source_mid1 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow

* middle unit 2
xmid2 vdda vbp vbpc source_mid2 sherot_core_finger
xswitch_mid2_p outp gp_mid2 source_mid2 source_mid2 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow
xswitch_mid2_n outn gn_mid2 source_mid2 source_mid2 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow

* middle unit 3
xmid3 vdda vbp vbpc source_mid3 sherot_core_finger
xswitch_mid3_p outp gp_mid3 source_mid3 source_mid3 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow
xswitch_mid3_n outn gn_mid3 source_mid3 source_mid3 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow

* middle unit 4
xmid4 vdda vbp vbpc source_mid4 sherot_core_finger
xswitch_mid4_p outp gp_mid4 source_mid4 source_mid4 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow
xswitch_mid4_n outn gn_mid4 source_mid4 source_mid4 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow

* middle unit 5
xmid5 vdda vbp vbpc source_mid5 sherot_core_finger
xswitch_mid5_p outp gp_mid5 source_mid5 source_mid5 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow
xswitch_mid5_n outn gn_mid5 source_mid5 source_mid5 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow

* middle unit 6
xmid6 vdda vbp vbpc source_mid6 sherot_core_finger
xswitch_mid6_p outp gp_mid6 source_mid6 source_mid6 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow
xswitch_mid6_n outn gn_mid6 source_mid6 source_mid6 sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.52 V source node at slow

.ends

.subckt sherot_core_finger vdda vbp vbpc drain
xsource mid vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/Id 12, 14 um2 for matching
xcascode drain vbpc mid vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm/Id 18, low vdsat
.ends
