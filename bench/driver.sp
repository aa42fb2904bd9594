sherot driver: switch gate crossing and source node excursion of top unit 0
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_clkbuf.spice
.include ../spice/sherot_latch.spice
.include ../spice/sherot_driver.spice
.include ../spice/sherot_core.spice
.include ../spice/sherot_bias.spice
.include ../spice/sherot_lsb.spice
.include ../spice/sherot_load.spice
.include ../spice/sherot_analog_wires.spice

* supplies
vdda vdda 0 {vdd}

* bench reference: 2 uA with 100 Mohm of source impedance and 2 pF of pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* clock pin, high at the start so the latches are transparent
vclk clock_source 0 pulse({vdd} 0 125n 0.2n 0.2n 124.8n 250n)
rclk clock_source clk 50
xclkbuf vdda 0 clk ck ckb sherot_clkbuf
cw_ck ck 0 0.65f
cw_ckb ckb 0 0.65f

* data pin moves 0.5 ns after each falling edge, so q rises at 250 ns and falls at 500 ns
vdata data_source 0 pwl(0 0 125.6n 0 125.8n {vddd} 375.6n {vddd} 375.8n 0)
rdata data_source d 2k
xlatch vdda 0 ck ckb d q qb sherot_latch
xdriver vdda 0 q qb gp gn sherot_driver
cw_gp gp 0 0.7f
cw_gn gn 0 0.7f

* the three low cells follow the same data through latches and drivers of their own
rdata_lsb0 data_source d_lsb0 2k
rdata_lsb1 data_source d_lsb1 2k
rdata_lsb2 data_source d_lsb2 2k
xlatch_lsb0 vdda 0 ck ckb d_lsb0 q_lsb0 qb_lsb0 sherot_latch
xlatch_lsb1 vdda 0 ck ckb d_lsb1 q_lsb1 qb_lsb1 sherot_latch
xlatch_lsb2 vdda 0 ck ckb d_lsb2 q_lsb2 qb_lsb2 sherot_latch
xdriver_lsb0 vdda 0 q_lsb0 qb_lsb0 gp_lsb0 gn_lsb0 sherot_driver
xdriver_lsb1 vdda 0 q_lsb1 qb_lsb1 gp_lsb1 gn_lsb1 sherot_driver
xdriver_lsb2 vdda 0 q_lsb2 qb_lsb2 gp_lsb2 gn_lsb2 sherot_driver
cw_gp_lsb0 gp_lsb0 0 0.7f
cw_gn_lsb0 gn_lsb0 0 0.7f
cw_gp_lsb1 gp_lsb1 0 0.7f
cw_gn_lsb1 gn_lsb1 0 0.7f
cw_gp_lsb2 gp_lsb2 0 0.7f
cw_gn_lsb2 gn_lsb2 0 0.7f

* the other 13 latches as clock load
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

* top unit 0 and the low cells switch, every other unit steered to outn
xbias vdda 0 iref vbp vbpc sherot_bias
xcore vdda vbp vbpc outp outn
+ gp vdda vdda vdda vdda vdda vdda gn 0 0 0 0 0 0
+ vdda vdda vdda vdda vdda vdda vdda 0 0 0 0 0 0 0
+ sherot_core
xlsb vdda vbp vbpc outp outn gp_lsb0 gp_lsb1 gp_lsb2 gn_lsb0 gn_lsb1 gn_lsb2 sherot_lsb
xload 0 outp outn sherot_load

* wiring between the leaves
xwires vdda 0 vbp vbpc outp outn sherot_analog_wires

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

.save v(gp) v(gn) v(xcore.source_top0) v(xlsb.source_lsb0) v(xlsb.source_lsb1) v(xlsb.source_lsb2)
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

* the same excursion on each low cell's source node
.meas tran lsb0_start find v(xlsb.source_lsb0) at=249n
.meas tran lsb0_mid find v(xlsb.source_lsb0) at=499n
.meas tran lsb0_end find v(xlsb.source_lsb0) at=620n
.meas tran lsb0_max_rise max v(xlsb.source_lsb0) from=250n to=350n
.meas tran lsb0_min_rise min v(xlsb.source_lsb0) from=250n to=350n
.meas tran lsb0_max_fall max v(xlsb.source_lsb0) from=500n to=600n
.meas tran lsb0_min_fall min v(xlsb.source_lsb0) from=500n to=600n
.meas tran lsb0_dv param='max(max(lsb0_max_rise - max(lsb0_start, lsb0_mid), min(lsb0_start, lsb0_mid) - lsb0_min_rise), max(lsb0_max_fall - max(lsb0_mid, lsb0_end), min(lsb0_mid, lsb0_end) - lsb0_min_fall))'
.meas tran lsb1_start find v(xlsb.source_lsb1) at=249n
.meas tran lsb1_mid find v(xlsb.source_lsb1) at=499n
.meas tran lsb1_end find v(xlsb.source_lsb1) at=620n
.meas tran lsb1_max_rise max v(xlsb.source_lsb1) from=250n to=350n
.meas tran lsb1_min_rise min v(xlsb.source_lsb1) from=250n to=350n
.meas tran lsb1_max_fall max v(xlsb.source_lsb1) from=500n to=600n
.meas tran lsb1_min_fall min v(xlsb.source_lsb1) from=500n to=600n
.meas tran lsb1_dv param='max(max(lsb1_max_rise - max(lsb1_start, lsb1_mid), min(lsb1_start, lsb1_mid) - lsb1_min_rise), max(lsb1_max_fall - max(lsb1_mid, lsb1_end), min(lsb1_mid, lsb1_end) - lsb1_min_fall))'
.meas tran lsb2_start find v(xlsb.source_lsb2) at=249n
.meas tran lsb2_mid find v(xlsb.source_lsb2) at=499n
.meas tran lsb2_end find v(xlsb.source_lsb2) at=620n
.meas tran lsb2_max_rise max v(xlsb.source_lsb2) from=250n to=350n
.meas tran lsb2_min_rise min v(xlsb.source_lsb2) from=250n to=350n
.meas tran lsb2_max_fall max v(xlsb.source_lsb2) from=500n to=600n
.meas tran lsb2_min_fall min v(xlsb.source_lsb2) from=500n to=600n
.meas tran lsb2_dv param='max(max(lsb2_max_rise - max(lsb2_start, lsb2_mid), min(lsb2_start, lsb2_mid) - lsb2_min_rise), max(lsb2_max_fall - max(lsb2_mid, lsb2_end), min(lsb2_mid, lsb2_end) - lsb2_min_fall))'
.meas tran lsb_dv_mv param='1e3*max(lsb0_dv, max(lsb1_dv, lsb2_dv))'

.end
