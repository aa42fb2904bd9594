sherot iq macro lsb: both channels' differential LSB on the extracted pair, codes 0 and 511
.param vdd=1.2 vddd=1.2

* supplies
vdda vdda 0 {vdd}

* bench reference: 2 uA with 100 Mohm of source impedance and 2 pF of pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* clock pin, rising edges at k 250 ns
vclk clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 124.8n 250n)
rclk clock_source clk 50

* code 0 on both channels, then 511 from the rising edge at 500 ns; the select lines move 0.5 ns after the
* falling edge before, through a cell's drive
vcode code_source 0 pwl(0 0 375.5n 0 375.7n {vddd})
rsel_top0_i code_source sel_top0_i 2k
rsel_top1_i code_source sel_top1_i 2k
rsel_top2_i code_source sel_top2_i 2k
rsel_top3_i code_source sel_top3_i 2k
rsel_top4_i code_source sel_top4_i 2k
rsel_top5_i code_source sel_top5_i 2k
rsel_top6_i code_source sel_top6_i 2k
rsel_mid0_i code_source sel_mid0_i 2k
rsel_mid1_i code_source sel_mid1_i 2k
rsel_mid2_i code_source sel_mid2_i 2k
rsel_mid3_i code_source sel_mid3_i 2k
rsel_mid4_i code_source sel_mid4_i 2k
rsel_mid5_i code_source sel_mid5_i 2k
rsel_mid6_i code_source sel_mid6_i 2k
rsel_lsb0_i code_source sel_lsb0_i 2k
rsel_lsb1_i code_source sel_lsb1_i 2k
rsel_lsb2_i code_source sel_lsb2_i 2k
rsel_top0_q code_source sel_top0_q 2k
rsel_top1_q code_source sel_top1_q 2k
rsel_top2_q code_source sel_top2_q 2k
rsel_top3_q code_source sel_top3_q 2k
rsel_top4_q code_source sel_top4_q 2k
rsel_top5_q code_source sel_top5_q 2k
rsel_top6_q code_source sel_top6_q 2k
rsel_mid0_q code_source sel_mid0_q 2k
rsel_mid1_q code_source sel_mid1_q 2k
rsel_mid2_q code_source sel_mid2_q 2k
rsel_mid3_q code_source sel_mid3_q 2k
rsel_mid4_q code_source sel_mid4_q 2k
rsel_mid5_q code_source sel_mid5_q 2k
rsel_mid6_q code_source sel_mid6_q 2k
rsel_lsb0_q code_source sel_lsb0_q 2k
rsel_lsb1_q code_source sel_lsb1_q 2k
rsel_lsb2_q code_source sel_lsb2_q 2k

* pair and next stages
xdut vdda 0 iref clk
+ sel_top0_i sel_top1_i sel_top2_i sel_top3_i sel_top4_i sel_top5_i sel_top6_i
+ sel_mid0_i sel_mid1_i sel_mid2_i sel_mid3_i sel_mid4_i sel_mid5_i sel_mid6_i
+ sel_lsb0_i sel_lsb1_i sel_lsb2_i
+ sel_top0_q sel_top1_q sel_top2_q sel_top3_q sel_top4_q sel_top5_q sel_top6_q
+ sel_mid0_q sel_mid1_q sel_mid2_q sel_mid3_q sel_mid4_q sel_mid5_q sel_mid6_q
+ sel_lsb0_q sel_lsb1_q sel_lsb2_q
+ outp_i outn_i outp_q outn_q sherot_iq_macro
xnext_p_i outp_i 0 cap_cmim w=25.8u l=25.8u
xnext_n_i outn_i 0 cap_cmim w=25.8u l=25.8u
xnext_p_q outp_q 0 cap_cmim w=25.8u l=25.8u
xnext_n_q outn_q 0 cap_cmim w=25.8u l=25.8u

.save v(outp_i) v(outn_i) v(outp_q) v(outn_q)

.control
* The levels are read settled, so steps of up to 10 ns serve: at slow the figures agreed to ten digits with
* 2 ns steps, which took 151 s of analysis against 110 s.
tran 2n 1u 0 10n
let difference_i = v(outp_i) - v(outn_i)
let difference_q = v(outp_q) - v(outn_q)

* each code settled at the end of its second period
meas tran zero_i find difference_i at=490n
meas tran zero_q find difference_q at=490n
meas tran full_i find difference_i at=990n
meas tran full_q find difference_q at=990n
let lsb_i_mv = 1e3*(full_i - zero_i)/511
let lsb_q_mv = 1e3*(full_q - zero_q)/511
print lsb_i_mv lsb_q_mv
rusage time
.endc
.end
