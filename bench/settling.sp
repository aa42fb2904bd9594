sherot settling: full-scale steps up and down, error 100 ns after each clock edge
.param vdd=1.2 vddd=1.2
.include whole.inc
.include steps.inc

.save v(outp) v(outn)

.control
tran 5n 3u

* step up at the 1500 ns edge, down at the 2250 ns edge, each settled 740 ns later
let difference = v(outp) - v(outn)
meas tran v_up find difference at=1600.1n
meas tran v_full find difference at=2240n
meas tran v_down find difference at=2350.1n
meas tran v_zero find difference at=2990n
let error_lsb = max(abs(v_up - v_full), abs(v_down - v_zero))*511/(v_full - v_zero)
print error_lsb

* both steps for the datasheet's plot
wrdata steps.txt difference

rusage time
.endc
.end
