sherot convert_iq: 64-sample coded cosine on i and sine on q through the pair, rotation active
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_retiming.spice
.include ../spice/sherot_channel.spice
.include ../spice/sherot_analog_wires.spice
.include ../spice/sherot_iq.spice
.include iq_logic.inc
.include convert_iq_codes.inc

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bench reference: 2 uA with 100 Mohm of source impedance and 2 pF of pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* clock, reset and rotation pins, shared by both channels
vclk clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n 124.8n 250n)
rclk clock_source clk 50
vreset reset_source 0 pwl(0 0 60n 0 61n {vddd})
rreset reset_source rst_n 50
vdem dem_source 0 {vddd}
rdem dem_source dem_en 50
vacc acc_source 0 0
racc acc_source dem_acc 50

* logic of both channels
xlogic vddd clk rst_n dem_en dem_acc
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_i7 code_i8
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 code_q7 code_q8
+ sel_top0_i sel_top1_i sel_top2_i sel_top3_i sel_top4_i sel_top5_i sel_top6_i
+ sel_mid0_i sel_mid1_i sel_mid2_i sel_mid3_i sel_mid4_i sel_mid5_i sel_mid6_i
+ sel_lsb0_i sel_lsb1_i sel_lsb2_i
+ sel_top0_q sel_top1_q sel_top2_q sel_top3_q sel_top4_q sel_top5_q sel_top6_q
+ sel_mid0_q sel_mid1_q sel_mid2_q sel_mid3_q sel_mid4_q sel_mid5_q sel_mid6_q
+ sel_lsb0_q sel_lsb1_q sel_lsb2_q sherot_iq_logic_cosim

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
save outp_i outn_i outp_q outn_q vdda vdda#branch
tran 5n 16.75u 0 50n

* power of the pair over the 64 samples
let supply_power = -v(vdda)*i(vdda)
meas tran supply_average avg supply_power from=750n to=16750n
let p_analog_uw = 1e6*supply_average
print p_analog_uw

* settled samples, 240 ns after each rising edge that applies one
let difference_i = v(outp_i) - v(outn_i)
let difference_q = v(outp_q) - v(outn_q)
let sample_time = vector(64)
let sample_i = vector(64)
let sample_q = vector(64)
let k = 0
while k < 64
  let t = 990n + 250n*k
  meas tran settled_i find difference_i at=$&t
  meas tran settled_q find difference_q at=$&t
  let sample_time[k] = t
  let sample_i[k] = settled_i
  let sample_q[k] = settled_q
  let k = k + 1
end
setplot new
let time = tran1.sample_time
let value_i = tran1.sample_i
let value_q = tran1.sample_q
setscale time
wrdata samples.txt value_i value_q
rusage time
.endc
.end
