.subckt sherot_bias vdda vssa iref vbp vbpc

* reference, two finger replicas
xref_source0 ref_mid0 iref vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source replica
xref_source1 ref_mid1 iref vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger source replica
xref_cascode0 iref vbpc ref_mid0 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode replica
xref_cascode1 iref vbpc ref_mid1 vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ finger cascode replica
xiso iref vbp vssa rppd w=0.5u l=4u b=0 $ 2.2 kohm, pin isolation

* cascode gate
xcopy ncopy vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA copy of a finger
xsink_diode ncopy ncopy vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, small current error
xsink vbpc ncopy vssa vssa sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirrors 1 uA
xcascode_diode vbpc vbpc vdda vdda sg13_lv_pmos w=1u l=4.9u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, sets 60 to 95 mV margin

.ends
