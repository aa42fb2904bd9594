sherot linearity: every code at rotation zero, latches held transparent
.param vdd=1.2 vddd=1.2
.include ../spice/sherot_analog.spice

* supplies, reference, clock held high
vdda vdda 0 {vdd}
iref iref 0 2u
vclk clock_source 0 {vdd}
rclk clock_source clk 50

* code bits: the sweep runs through the codes in Gray order, so one bit moves at each step
* and the operating point follows with fewer restarts; 0.25 keeps floor off the integer edges
.func gray_bit(index, weight) {floor((index + 0.25 + weight)/(2*weight)) - 2*floor((index + 0.25 + weight)/(4*weight))}
vindex index 0 0
bbit0 bit0 0 v={vddd}*gray_bit(v(index), 1)
bbit1 bit1 0 v={vddd}*gray_bit(v(index), 2)
bbit2 bit2 0 v={vddd}*gray_bit(v(index), 4)
bbit3 bit3 0 v={vddd}*gray_bit(v(index), 8)
bbit4 bit4 0 v={vddd}*gray_bit(v(index), 16)
bbit5 bit5 0 v={vddd}*gray_bit(v(index), 32)
bbit6 bit6 0 v={vddd}*gray_bit(v(index), 64)
bbit7 bit7 0 v={vddd}*gray_bit(v(index), 128)
bbit8 bit8 0 v={vddd}*gray_bit(v(index), 256)
bcode code 0 v=(1*v(bit0) + 2*v(bit1) + 4*v(bit2) + 8*v(bit3) + 16*v(bit4) + 32*v(bit5) + 64*v(bit6) + 128*v(bit7) + 256*v(bit8))/{vddd}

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

.control
save outp outn code
dc vindex 0 511 1
let code_value = v(code)
let difference = v(outp) - v(outn)
setplot new
let code = dc1.code_value
let value = dc1.difference
setscale code
wrdata transfer.txt value
rusage time
.endc
.end
