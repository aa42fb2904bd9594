sherot linearity: every code at rotation zero, latches held transparent, each code held until settled
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_retiming.spice
.include ../spice/sherot_analog.spice

* supplies, clock held high
vdda vdda 0 {vdd}
vclk clock_source 0 {vdd}
rclk clock_source clk 50

* bench reference: 2 uA with 100 Mohm of source impedance and 2 pF of pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* code bits, gray order, each held until settled (python3 -m sherot.staircase)
.include linearity_codes.inc

* selection at rotation zero, each line through a cell's drive
rsel_top0 bit6 sel_top0 2k
rsel_top1 bit7 sel_top1 2k
rsel_top2 bit7 sel_top2 2k
rsel_top3 bit8 sel_top3 2k
rsel_top4 bit8 sel_top4 2k
rsel_top5 bit8 sel_top5 2k
rsel_top6 bit8 sel_top6 2k
rsel_mid0 bit3 sel_mid0 2k
rsel_mid1 bit4 sel_mid1 2k
rsel_mid2 bit4 sel_mid2 2k
rsel_mid3 bit5 sel_mid3 2k
rsel_mid4 bit5 sel_mid4 2k
rsel_mid5 bit5 sel_mid5 2k
rsel_mid6 bit5 sel_mid6 2k
rsel_lsb0 bit0 sel_lsb0 2k
rsel_lsb1 bit1 sel_lsb1 2k
rsel_lsb2 bit2 sel_lsb2 2k

* converter and next stage
xdut vdda 0 iref clk
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2 outp outn sherot_analog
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
