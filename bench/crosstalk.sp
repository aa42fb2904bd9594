sherot crosstalk: one channel held at full scale while the other steps 0 and 511 in turn, both ways
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_retiming.spice
.include ../spice/sherot_channel.spice
.include ../spice/sherot_analog_wires.spice
.include ../spice/sherot_iq.spice

* run picked by q_steps: 0 steps i with q held at 511, 1 steps q with i held at 0; the stepping channel rests at
* 256 (i) or 255 (q) for two periods, steps 0 and 511 in turn for 16 and rests again for the last
.param q_steps=0
.include crosstalk_codes.inc

* supplies
vdda vdda 0 {vdd}

* bench reference: 2 uA with 100 Mohm of source impedance and 2 pF of pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* Clock pin, rising edges at k 250 ns. The clock starts high, so that the operating point finds the latches
* open and every switch at its first code; from clk low the switches start at code 511, and the bias then
* recovers from that step for over ten periods.
vclk clock_source 0 pulse({vdd} 0 125n 0.2n 0.2n 124.8n 250n)
rclk clock_source clk 50

* pair, loads and next stage
xdut vdda 0 iref clk
+ sel_top0_i sel_top1_i sel_top2_i sel_top3_i sel_top4_i sel_top5_i sel_top6_i
+ sel_mid0_i sel_mid1_i sel_mid2_i sel_mid3_i sel_mid4_i sel_mid5_i sel_mid6_i
+ sel_lsb0_i sel_lsb1_i sel_lsb2_i
+ sel_top0_q sel_top1_q sel_top2_q sel_top3_q sel_top4_q sel_top5_q sel_top6_q
+ sel_mid0_q sel_mid1_q sel_mid2_q sel_mid3_q sel_mid4_q sel_mid5_q sel_mid6_q
+ sel_lsb0_q sel_lsb1_q sel_lsb2_q
+ outp_i outn_i outp_q outn_q sherot_iq
xload_i 0 outp_i outn_i sherot_load
xload_q 0 outp_q outn_q sherot_load
xnext_pi outp_i 0 cap_cmim w=25.8u l=25.8u
xnext_ni outn_i 0 cap_cmim w=25.8u l=25.8u
xnext_pq outp_q 0 cap_cmim w=25.8u l=25.8u
xnext_nq outn_q 0 cap_cmim w=25.8u l=25.8u

* charge tolerance and breakpoints of the convert deck
.option chgtol=1e-12
vbreak break 0 pwl(0 0 5n 0 8n 1 11n 0 14n 1 17n 0 250n 0) r=0

.control
save outp_i outn_i outp_q outn_q

* i steps, q held
tran 5n 4.75u 0 50n
let difference_i = v(outp_i) - v(outn_i)
let difference_q = v(outp_q) - v(outn_q)
wrdata i_steps.txt difference_i difference_q
rusage time

* q steps, i held
alterparam q_steps=1
reset
tran 5n 4.75u 0 50n
let difference_i = v(outp_i) - v(outn_i)
let difference_q = v(outp_q) - v(outn_q)
wrdata q_steps.txt difference_i difference_q
rusage time
.endc
.end
