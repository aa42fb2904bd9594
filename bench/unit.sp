sherot unit finger current

.param vdd=1.2

vdda vdda 0 {vdd}
iref iref 0 2u

xbias vdda 0 iref vbp vbpc sherot_bias
xcore vdda vbp vbpc outp outn
+ high high high high high high high low low low low low low low
+ low high high high high high high high low low low low low low
+ sherot_core
xload 0 outp outn sherot_load

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

* middle unit 0 to outp, every other unit to outn
rhigh vdda high 1k
rlow 0 low 1k

.probe i(xload,2)

.control
op
let finger_ua = 1e6 * i(xload:outp)
print finger_ua
rusage time
.endc

.end
