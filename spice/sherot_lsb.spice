.subckt sherot_lsb vdda vbp vbpc outp outn gp0 gp1 gp2 gn0 gn1 gn2

* 125 nA, 8 finger sources in series
xcell0_source0 cell0_source1 vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell0_source1 cell0_source2 vbp cell0_source1 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell0_source2 cell0_source3 vbp cell0_source2 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell0_source3 cell0_source4 vbp cell0_source3 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell0_source4 cell0_source5 vbp cell0_source4 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell0_source5 cell0_source6 vbp cell0_source5 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell0_source6 cell0_source7 vbp cell0_source6 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell0_source7 cell0_mid vbp cell0_source7 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell0_cascode0 cell0_cascode1 vbpc cell0_mid vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell0_cascode1 cell0_cascode2 vbpc cell0_cascode1 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell0_cascode2 cell0_cascode3 vbpc cell0_cascode2 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell0_cascode3 cell0_cascode4 vbpc cell0_cascode3 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell0_cascode4 cell0_cascode5 vbpc cell0_cascode4 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell0_cascode5 cell0_cascode6 vbpc cell0_cascode5 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell0_cascode6 cell0_cascode7 vbpc cell0_cascode6 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell0_cascode7 source_lsb0 vbpc cell0_cascode7 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xswitch0_p outp gp0 source_lsb0 source_lsb0 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, edge kick under 25 mV
xswitch0_n outn gn0 source_lsb0 source_lsb0 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, edge kick under 25 mV

* 250 nA, 4 finger sources in series
xcell1_source0 cell1_source1 vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell1_source1 cell1_source2 vbp cell1_source1 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell1_source2 cell1_source3 vbp cell1_source2 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell1_source3 cell1_mid vbp cell1_source3 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell1_cascode0 cell1_cascode1 vbpc cell1_mid vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell1_cascode1 cell1_cascode2 vbpc cell1_cascode1 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell1_cascode2 cell1_cascode3 vbpc cell1_cascode2 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell1_cascode3 source_lsb1 vbpc cell1_cascode3 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xswitch1_p outp gp1 source_lsb1 source_lsb1 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, edge kick under 25 mV
xswitch1_n outn gn1 source_lsb1 source_lsb1 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, edge kick under 25 mV

* 500 nA, 2 finger sources in series
xcell2_source0 cell2_source1 vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell2_source1 cell2_mid vbp cell2_source1 vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source, in series
xcell2_cascode0 cell2_cascode1 vbpc cell2_mid vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xcell2_cascode1 source_lsb2 vbpc cell2_cascode1 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, same vsg
xswitch2_p outp gp2 source_lsb2 source_lsb2 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, edge kick under 25 mV
xswitch2_n outn gn2 source_lsb2 source_lsb2 sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, edge kick under 25 mV

.ends
