sherot driver: switch gate crossing and source node excursion of top unit 0
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_clkbuf.spice
.include ../spice/sherot_latch.spice
.include ../spice/sherot_driver.spice
.include ../spice/sherot_core.spice
.include ../spice/sherot_bias.spice
.include ../spice/sherot_load.spice

* supplies and reference
vdda vdda 0 {vdd}
iref iref 0 2u

* clock pin, high at the start so the latches are transparent
vclk clock_source 0 pulse({vdd} 0 125n 0.2n 0.2n 124.8n 250n)
rclk clock_source clk 50
xclkbuf vdda 0 clk ck ckb sherot_clkbuf

* data pin moves 0.5 ns after each falling edge, so q rises at 250 ns and falls at 500 ns
vdata data_source 0 pwl(0 0 125.6n 0 125.8n {vddd} 375.6n {vddd} 375.8n 0)
rdata data_source d 2k
xlatch vdda 0 ck ckb d q qb sherot_latch
xdriver vdda 0 q qb gp gn sherot_driver
cw_gp gp 0 10f
cw_gn gn 0 10f

* the other 16 latches as clock load
xload_latch1 vdda 0 ck ckb 0 q1 qb1 sherot_latch
xload_latch2 vdda 0 ck ckb 0 q2 qb2 sherot_latch
xload_latch3 vdda 0 ck ckb 0 q3 qb3 sherot_latch
xload_latch4 vdda 0 ck ckb 0 q4 qb4 sherot_latch
xload_latch5 vdda 0 ck ckb 0 q5 qb5 sherot_latch
xload_latch6 vdda 0 ck ckb 0 q6 qb6 sherot_latch
xload_latch7 vdda 0 ck ckb 0 q7 qb7 sherot_latch
xload_latch8 vdda 0 ck ckb 0 q8 qb8 sherot_latch
xload_latch9 vdda 0 ck ckb 0 q9 qb9 sherot_latch
xload_latch10 vdda 0 ck ckb 0 q10 qb10 sherot_latch
xload_latch11 vdda 0 ck ckb 0 q11 qb11 sherot_latch
xload_latch12 vdda 0 ck ckb 0 q12 qb12 sherot_latch
xload_latch13 vdda 0 ck ckb 0 q13 qb13 sherot_latch
xload_latch14 vdda 0 ck ckb 0 q14 qb14 sherot_latch
xload_latch15 vdda 0 ck ckb 0 q15 qb15 sherot_latch
xload_latch16 vdda 0 ck ckb 0 q16 qb16 sherot_latch

* top unit 0 switches, every other unit steered to outn
xbias vdda 0 iref vbp vbpc sherot_bias
xcore vdda vbp vbpc outp outn
+ gp vdda vdda vdda vdda vdda vdda gn 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda 0 0 0 0 0 0 0
+ sherot_core
xload 0 outp outn sherot_load

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

.save v(gp) v(gn) v(xcore.source_top0)
.tran 0.5n 620n

* crossing level of each edge
.meas tran cross_rise find v(gp) when v(gp)=v(gn) cross=1 from=250n to=350n
.meas tran cross_fall find v(gp) when v(gp)=v(gn) cross=1 from=500n to=600n
.meas tran crossing_v param='max(cross_rise, cross_fall)'

* source node against its settled levels before and after each edge
.meas tran node_start find v(xcore.source_top0) at=249n
.meas tran node_mid find v(xcore.source_top0) at=499n
.meas tran node_end find v(xcore.source_top0) at=620n
.meas tran node_max_rise max v(xcore.source_top0) from=250n to=350n
.meas tran node_min_rise min v(xcore.source_top0) from=250n to=350n
.meas tran node_max_fall max v(xcore.source_top0) from=500n to=600n
.meas tran node_min_fall min v(xcore.source_top0) from=500n to=600n
.meas tran node_dv_rise param='max(node_max_rise - max(node_start, node_mid), min(node_start, node_mid) - node_min_rise)'
.meas tran node_dv_fall param='max(node_max_fall - max(node_mid, node_end), min(node_mid, node_end) - node_min_fall)'
.meas tran node_dv_mv param='1e3*max(node_dv_rise, node_dv_fall)'

.end
