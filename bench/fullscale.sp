sherot fullscale: output current at code 0 and at code 511
.param vdd=1.2 vddd=1.2
.include whole.inc
.include steps.inc

* current into the outp load
.probe i(xload,2)
.save i(xload:outp)

.control
tran 5n 2.25u

* settled ends of the code 0 and code 511 periods
meas tran i_zero find i(xload:outp) at=1490n
meas tran i_full find i(xload:outp) at=2240n
let ifs_ua = 1e6*(i_full - i_zero)*512/511
print ifs_ua
rusage time
.endc
.end
