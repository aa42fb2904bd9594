* one die's current cells with their loads, for the model bench; the switch gates are written into the run
* folder by python3 -m sherot.model_bench

.include ../spice/sherot_analog_wires.spice

* supply
vdda vdda 0 {vdd}

* bench reference, 100 Mohm and 2 pF pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* current cells
xbias vdda 0 iref vbp vbpc sherot_bias
xcore vdda vbp vbpc outp outn
+ gp_top0 gp_top1 gp_top2 gp_top3 gp_top4 gp_top5 gp_top6
+ gn_top0 gn_top1 gn_top2 gn_top3 gn_top4 gn_top5 gn_top6
+ gp_mid0 gp_mid1 gp_mid2 gp_mid3 gp_mid4 gp_mid5 gp_mid6
+ gn_mid0 gn_mid1 gn_mid2 gn_mid3 gn_mid4 gn_mid5 gn_mid6 sherot_core
xlsb vdda vbp vbpc outp outn gp_lsb0 gp_lsb1 gp_lsb2 gn_lsb0 gn_lsb1 gn_lsb2 sherot_lsb

* wiring between the leaves
xwires vdda 0 vbp vbpc outp outn sherot_analog_wires

* loads, each read through a source in series
vsense_p outp outp_load 0
vsense_n outn outn_load 0
xload 0 outp_load outn_load sherot_load

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u
