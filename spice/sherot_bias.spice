.subckt sherot_bias vdda vssa iref vbp vbpc

* reference, two finger replicas
xref_source0 ref_mid0 iref vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source replica
xref_source1 ref_mid1 iref vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source replica
xref_cascode0 iref vbpc_ref ref_mid0 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode replica
xref_cascode1 iref vbpc_ref ref_mid1 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode replica
xiso iref vbp vssa rppd w=0.5u l=4u b=0 $ 2.2 kohm, pin isolation

* cascode gate
xcopy ncopy vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA copy of a finger
xsink_diode ncopy ncopy vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, small current error
xsink vbpc ncopy vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirrors 1 uA
* The reference cascode drains sit at the source gates, so the reference pair shares one Vsg between
* source and cascode. Its cascode takes a gate 47 mV above the core's, which splits that Vsg so both
* stay saturated at ff 85 C.
xcascode_diode vbpc_ref vbpc_ref vdda vdda sg13_lv_pmos w=1u l=3.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the reference split
xlift vbpc_ref vbpc vssa rppd w=0.5u l=90u b=0 $ 47 kohm, core margin 60 to 85 mV

.ends
