sherot core: full-scale current of the core alone
.param vdd=1.2
.include ../spice/sherot_bias.spice
.include ../spice/sherot_load.spice

vdda vdda 0 {vdd}

* reference pin: 2 uA source, 100 Meg and 2 pF at the pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p
xbias vdda 0 iref vbp vbpc sherot_bias

* switch gates, one 1 kohm driver for each side
vgate_p drive_p 0 0
rgate_p drive_p gate_p 1k
vgate_n drive_n 0 {vdd}
rgate_n drive_n gate_n 1k

xcore vdda vbp vbpc outp outn
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p
+ gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ gate_p gate_p gate_p gate_p gate_p gate_p gate_p
+ gate_n gate_n gate_n gate_n gate_n gate_n gate_n
+ sherot_core
xload 0 outp outn sherot_load

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

.probe i(xload,2)

.control
* every unit to outp, then every unit to outn
op
let high = v(vdda)
let to_outp = i(xload:outp)
alter vgate_p dc = $&high
alter vgate_n dc = 0
op
let core_ua = 1e6 * (op1.to_outp - i(xload:outp))
print core_ua
.endc

.end
