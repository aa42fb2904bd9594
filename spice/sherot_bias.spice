.subckt sherot_bias vdda vssa iref vbp vbpc

* reference, two finger replicas
xref_source0 ref_mid0 iref vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source replica
xref_source1 ref_mid1 iref vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source replica
xref_cascode0 iref vbpc_ref ref_mid0 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode replica
xref_cascode1 iref vbpc_ref ref_mid1 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode replica
xiso iref vbp vssa rppd w=0.5u l=4u b=0 $ 2.2 kohm, pin isolation

* cascode gate
xcopy copy_mid vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA copy of a finger
* The copy is drawn as a whole finger so that it sits in the reference's surroundings. Its cascode gate is on
* vssa, so the cascode only passes the copy's current and keeps the copy 0.5 V or more into saturation.
xcopy_cascode ncopy vssa copy_mid vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode, gate on vssa
xsink_diode ncopy ncopy vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, small current error
xsink vbpc ncopy vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirrors 1 uA
* The reference cascode drains sit at the source gates, so the reference pair shares one Vsg between
* source and cascode. Its cascode takes a gate about 50 mV above the core's, which splits that Vsg so both
* stay saturated at ff 85 C.
xcascode_diode vbpc_ref vbpc_ref vdda vdda sg13_lv_pmos w=1u l=3.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the reference split
* The 90 um lift is folded into three segments. Each adds its own contact heads (140 ohm at w=0.5u), so the
* three come to 89.46 um for the 45.8 kohm that one 90 um body gives at tt.
xlift0 vbpc_ref lift0 vssa rppd w=0.5u l=29.82u b=0 $ 15.3 kohm, a third of the lift
xlift1 lift0 lift1 vssa rppd w=0.5u l=29.82u b=0 $ 15.3 kohm, a third of the lift
xlift2 lift1 vbpc vssa rppd w=0.5u l=29.82u b=0 $ 15.3 kohm, a third of the lift, core margin 60 to 85 mV

.ends
