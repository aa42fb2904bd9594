sherot settling: full-scale and half-scale steps up and down, error 100 ns after each clock edge
.param vdd=1.2 vddd=1.2
.include whole.inc

* code 0, 511, 0, 256, 0, each held for three periods; the switches move on the rising edges at
* 1500, 2250, 3000 and 3750 ns
vlow low_source 0 pwl(0 0 1260n 0 1261n {vddd} 2010n {vddd} 2011n 0)
vhigh high_source 0 pwl(0 0 1260n 0 1261n {vddd} 2010n {vddd} 2011n 0 2760n 0 2761n {vddd} 3510n {vddd} 3511n 0)
rcode0 low_source code0 50
rcode1 low_source code1 50
rcode2 low_source code2 50
rcode3 low_source code3 50
rcode4 low_source code4 50
rcode5 low_source code5 50
rcode6 low_source code6 50
rcode7 low_source code7 50
rcode8 high_source code8 50

.save v(outp) v(outn)

.control
* The overshoot and the settling times need a step of 1 ns, within 0.07 LSB and 1.2 ns of a 0.2 ns step;
* a 5 ns step read an overshoot of 0.72 LSB where 0.2 ns reads 0.20.
tran 1n 4.5u
let difference = v(outp) - v(outn)

* full-scale steps, each settled 740 ns after its edge
meas tran v_up find difference at=1600.1n
meas tran v_full find difference at=2240n
meas tran v_down find difference at=2350.1n
meas tran v_zero find difference at=2990n
let lsb = (v_full - v_zero)/511
let error_lsb = max(abs(v_up - v_full), abs(v_down - v_zero))/lsb

* half-scale steps
meas tran v_half_up find difference at=3100.1n
meas tran v_half find difference at=3740n
meas tran v_half_down find difference at=3850.1n
meas tran v_rest find difference at=4490n
let half_error_lsb = max(abs(v_half_up - v_half), abs(v_half_down - v_rest))/lsb

* time to stay within 0.5 LSB, from the last crossing of the band after each edge
let band = lsb/2
let miss_up = abs(difference - v_full)
let miss_down = abs(difference - v_zero)
let miss_half_up = abs(difference - v_half)
let miss_half_down = abs(difference - v_rest)
meas tran inside_up when miss_up=$&band cross=last from=1500n to=2240n
meas tran inside_down when miss_down=$&band cross=last from=2250n to=2990n
meas tran inside_half_up when miss_half_up=$&band cross=last from=3000n to=3740n
meas tran inside_half_down when miss_half_down=$&band cross=last from=3750n to=4490n
let settle_up_ns = 1e9*(inside_up - 1500.1n)
let settle_down_ns = 1e9*(inside_down - 2250.1n)
let settle_half_up_ns = 1e9*(inside_half_up - 3000.1n)
let settle_half_down_ns = 1e9*(inside_half_down - 3750.1n)

* overshoot past the final value, worst of the four steps
meas tran peak_up max difference from=1500n to=2240n
meas tran peak_down min difference from=2250n to=2990n
meas tran peak_half_up max difference from=3000n to=3740n
meas tran peak_half_down min difference from=3750n to=4490n
let overshoot_lsb = max(max(peak_up - v_full, v_zero - peak_down), max(peak_half_up - v_half, v_rest - peak_half_down))/lsb

print error_lsb half_error_lsb settle_up_ns settle_down_ns settle_half_up_ns settle_half_down_ns overshoot_lsb

* every step for the datasheet's plot
wrdata steps.txt difference

rusage time
.endc
.end
