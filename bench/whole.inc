* the whole converter as the benches load it: the code pins code0..code8 are the deck's own

.include ../spice/sherot_retiming.spice
.include ../spice/sherot_channel.spice
.include ../spice/sherot_analog.spice
.include ../spice/sherot_analog_wires.spice
.include logic.inc

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bench reference: 2 uA with 100 Mohm of source impedance and 2 pF of pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* clock, reset and rotation pins
vclk clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 124.8n 250n)
rclk clock_source clk 50
vreset reset_source 0 pwl(0 0 60n 0 61n {vddd})
rreset reset_source rst_n 50
vdem dem_source 0 {vddd}
rdem dem_source dem_en 50
* accumulated rotation, off unless a deck alters vacc
vacc acc_source 0 0
racc acc_source dem_acc 50

* converter
xlogic vddd clk rst_n dem_en dem_acc code0 code1 code2 code3 code4 code5 code6 code7 code8
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2 sherot_logic_cosim
xdut vdda 0 iref clk
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2 outp outn sherot_analog
xload 0 outp outn sherot_load

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u
