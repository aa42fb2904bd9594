sherot slice: gate crossing, delay from the clock pin and clock skew of a top unit's slice, and the delays of a middle and a low slice
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_clkbuf.spice
.include ../spice/sherot_latch.spice
.include ../spice/sherot_driver.spice

* supplies
vdda vdda 0 {vdd}
vhalf half 0 {vdd/2}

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

* switch pair of a top unit, fed with its 8 uA, into a low-impedance output near 0.15 V
isource 0 source 8u
vout out 0 0.15
xswitch_p out gp source source sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xswitch_n out gn source source sg13_lv_pmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* slices of a middle unit and of the 125 nA low cell, on the same clock and data
rdata_mid data_source d_mid 2k
xlatch_mid vdda 0 ck ckb d_mid q_mid qb_mid sherot_latch
xdriver_mid vdda 0 q_mid qb_mid gp_mid gn_mid sherot_driver
cw_gp_mid gp_mid 0 0.7f
cw_gn_mid gn_mid 0 0.7f
isource_mid 0 source_mid 1u
xswitch_mid_p out gp_mid source_mid source_mid sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_mid_n out gn_mid source_mid source_mid sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rdata_lsb data_source d_lsb 2k
xlatch_lsb vdda 0 ck ckb d_lsb q_lsb qb_lsb sherot_latch
xdriver_lsb vdda 0 q_lsb qb_lsb gp_lsb gn_lsb sherot_driver
cw_gp_lsb gp_lsb 0 0.7f
cw_gn_lsb gn_lsb 0 0.7f
isource_lsb 0 source_lsb 125n
xswitch_lsb_p out gp_lsb source_lsb source_lsb sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswitch_lsb_n out gn_lsb source_lsb source_lsb sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* the other 14 latches as clock load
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

.save v(clk) v(ck) v(ckb) v(gp) v(gn) v(gp_mid) v(gn_mid) v(gp_lsb) v(gn_lsb) v(half)
.tran 0.1n 620n

* crossing level of each switching edge
.meas tran cross_rise find v(gp) when v(gp)=v(gn) cross=1 from=250n to=350n
.meas tran cross_fall find v(gp) when v(gp)=v(gn) cross=1 from=500n to=600n
.meas tran crossing_v param='max(cross_rise, cross_fall)'

* delay from the clock pin's rising edge at mid-swing to the crossing, data rising then falling
.meas tran clk_rise1 when v(clk)=v(half) rise=1 from=249n to=252n
.meas tran clk_rise2 when v(clk)=v(half) rise=1 from=499n to=502n
.meas tran gate_cross1 when v(gp)=v(gn) cross=1 from=250n to=350n
.meas tran gate_cross2 when v(gp)=v(gn) cross=1 from=500n to=600n
.meas tran delay_ns param='1e9*max(gate_cross1 - clk_rise1, gate_cross2 - clk_rise2)'

* the same for the middle and low slices, and the largest spread of the three crossings on each edge
.meas tran mid_cross1 when v(gp_mid)=v(gn_mid) cross=1 from=250n to=350n
.meas tran mid_cross2 when v(gp_mid)=v(gn_mid) cross=1 from=500n to=600n
.meas tran lsb_cross1 when v(gp_lsb)=v(gn_lsb) cross=1 from=250n to=350n
.meas tran lsb_cross2 when v(gp_lsb)=v(gn_lsb) cross=1 from=500n to=600n
.meas tran delay_mid_ns param='1e9*max(mid_cross1 - clk_rise1, mid_cross2 - clk_rise2)'
.meas tran delay_lsb_ns param='1e9*max(lsb_cross1 - clk_rise1, lsb_cross2 - clk_rise2)'
.meas tran segment_skew1_ps param='1e12*(max(gate_cross1, max(mid_cross1, lsb_cross1)) - min(gate_cross1, min(mid_cross1, lsb_cross1)))'
.meas tran segment_skew2_ps param='1e12*(max(gate_cross2, max(mid_cross2, lsb_cross2)) - min(gate_cross2, min(mid_cross2, lsb_cross2)))'
.meas tran segment_skew_ps param='max(segment_skew1_ps, segment_skew2_ps)'

* ck against ckb at mid-swing, on a rising and a falling clock edge
.meas tran ck_rise when v(ck)=v(half) rise=1 from=249n to=260n
.meas tran ckb_fall when v(ckb)=v(half) fall=1 from=249n to=260n
.meas tran ck_fall when v(ck)=v(half) fall=1 from=374n to=385n
.meas tran ckb_rise when v(ckb)=v(half) rise=1 from=374n to=385n
.meas tran skew_ps param='1e12*max(abs(ck_rise - ckb_fall), abs(ck_fall - ckb_rise))'

.end
