sherot linearity: every code at rotation zero, switch gates driven from the bench, each code held until settled
.param vdd=1.2
.include ../spice/sherot_bias.spice
.include ../spice/sherot_core.spice
.include ../spice/sherot_lsb.spice
.include ../spice/sherot_load.spice
.include ../spice/sherot_analog_wires.spice

* supply
vdda vdda 0 {vdd}

* bench reference: 2 uA with 100 Mohm of source impedance and 2 pF of pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* code bits and their complements, gray order, each held until settled (python3 -m sherot.staircase)
.include linearity_codes.inc

* switch gates at rotation zero, each through 2 kohm
* A static transfer needs only the gates' levels, so the bench drives them in place of the latches and
* drivers, whose stiff nodes made each time step about ten times as costly.
rgp_top0 bitb6 gp_top0 2k
rgn_top0 bit6 gn_top0 2k
rgp_top1 bitb7 gp_top1 2k
rgn_top1 bit7 gn_top1 2k
rgp_top2 bitb7 gp_top2 2k
rgn_top2 bit7 gn_top2 2k
rgp_top3 bitb8 gp_top3 2k
rgn_top3 bit8 gn_top3 2k
rgp_top4 bitb8 gp_top4 2k
rgn_top4 bit8 gn_top4 2k
rgp_top5 bitb8 gp_top5 2k
rgn_top5 bit8 gn_top5 2k
rgp_top6 bitb8 gp_top6 2k
rgn_top6 bit8 gn_top6 2k
rgp_mid0 bitb3 gp_mid0 2k
rgn_mid0 bit3 gn_mid0 2k
rgp_mid1 bitb4 gp_mid1 2k
rgn_mid1 bit4 gn_mid1 2k
rgp_mid2 bitb4 gp_mid2 2k
rgn_mid2 bit4 gn_mid2 2k
rgp_mid3 bitb5 gp_mid3 2k
rgn_mid3 bit5 gn_mid3 2k
rgp_mid4 bitb5 gp_mid4 2k
rgn_mid4 bit5 gn_mid4 2k
rgp_mid5 bitb5 gp_mid5 2k
rgn_mid5 bit5 gn_mid5 2k
rgp_mid6 bitb5 gp_mid6 2k
rgn_mid6 bit5 gn_mid6 2k
rgp_lsb0 bitb0 gp_lsb0 2k
rgn_lsb0 bit0 gn_lsb0 2k
rgp_lsb1 bitb1 gp_lsb1 2k
rgn_lsb1 bit1 gn_lsb1 2k
rgp_lsb2 bitb2 gp_lsb2 2k
rgn_lsb2 bit2 gn_lsb2 2k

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

* load and next stage
xload 0 outp outn sherot_load
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

* The charge tolerance is loosened from its default, because the truncation error of tiny
* device charges forced most time steps.
.option chgtol=1e-12

.control
save outp outn
tran 2n 30675n
let difference = v(outp) - v(outn)
wrdata wave.txt difference
rusage time
.endc
.end
