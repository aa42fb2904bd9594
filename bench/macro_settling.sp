sherot macro settling: full-scale and carry steps on the extracted macro, error 100 ns after each clock edge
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

* codes 0, 511, 0, 255, 256, 255, each from the rising edge at 1000, 1500, 2000, 2500 and 3000 ns;
* the select lines move 0.5 ns after the falling edge before, through a cell's drive
vcarry carry_source 0 pwl(0 0 875.5n 0 875.7n {vddd} 1375.5n {vddd} 1375.7n 0 1875.5n 0 1875.7n {vddd}
+ 2375.5n {vddd} 2375.7n 0 2875.5n 0 2875.7n {vddd})
vtop top_source 0 pwl(0 0 875.5n 0 875.7n {vddd} 1375.5n {vddd} 1375.7n 0 2375.5n 0 2375.7n {vddd}
+ 2875.5n {vddd} 2875.7n 0)
rsel_top0 carry_source sel_top0 2k
rsel_top1 carry_source sel_top1 2k
rsel_top2 carry_source sel_top2 2k
rsel_top3 top_source sel_top3 2k
rsel_top4 top_source sel_top4 2k
rsel_top5 top_source sel_top5 2k
rsel_top6 top_source sel_top6 2k
rsel_mid0 carry_source sel_mid0 2k
rsel_mid1 carry_source sel_mid1 2k
rsel_mid2 carry_source sel_mid2 2k
rsel_mid3 carry_source sel_mid3 2k
rsel_mid4 carry_source sel_mid4 2k
rsel_mid5 carry_source sel_mid5 2k
rsel_mid6 carry_source sel_mid6 2k
rsel_lsb0 carry_source sel_lsb0 2k
rsel_lsb1 carry_source sel_lsb1 2k
rsel_lsb2 carry_source sel_lsb2 2k

* macro and next stage
xdut vdda 0 iref clk
+ sel_top0 sel_top1 sel_top2 sel_top3 sel_top4 sel_top5 sel_top6
+ sel_mid0 sel_mid1 sel_mid2 sel_mid3 sel_mid4 sel_mid5 sel_mid6
+ sel_lsb0 sel_lsb1 sel_lsb2 outp outn sherot_macro
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)

.control
tran 2n 3.5u
let difference = v(outp) - v(outn)

* settled levels at the end of each hold, and each step 100 ns after its edge
meas tran v_zero find difference at=990n
meas tran v_full find difference at=1490n
meas tran v_empty find difference at=1990n
meas tran v_low find difference at=2490n
meas tran v_high find difference at=2990n
meas tran v_back find difference at=3490n
meas tran e_up find difference at=1100.1n
meas tran e_down find difference at=1600.1n
meas tran e_setup find difference at=2100.1n
meas tran e_carry_up find difference at=2600.1n
meas tran e_carry_down find difference at=3100.1n

let lsb = (v_full - v_empty)/511
let lsb_mv = 1e3*lsb
let error_lsb = max(max(abs(e_up - v_full), abs(e_down - v_empty)), max(abs(e_carry_up - v_high), abs(e_carry_down - v_back)))/lsb
let setup_error_lsb = abs(e_setup - v_low)/lsb
let carry_lsb = (v_high - v_low)/lsb
print error_lsb lsb_mv setup_error_lsb carry_lsb
rusage time
.endc
.end
