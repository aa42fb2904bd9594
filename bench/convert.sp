sherot convert: 128-sample coded sine through the whole converter, rotation active
.param vdd=1.2 vddd=1.2
.include whole.inc
.include convert_codes.inc

* power over the 128 samples
.meas tran p_analog_uw avg par('-1e6*v(vdda)*i(vdda)') from=750n to=32750n

.control
save outp outn vdda vdda#branch
tran 0.5n 32.75u

* settled samples, 240 ns after each rising edge that applies one
let difference = v(outp) - v(outn)
let sample_time = vector(128)
let sample_value = vector(128)
let k = 0
while k < 128
  let t = 990n + 250n*k
  meas tran settled find difference at=$&t
  let sample_time[k] = t
  let sample_value[k] = settled
  let k = k + 1
end
setplot new
let time = tran1.sample_time
let value = tran1.sample_value
setscale time
wrdata samples.txt value
rusage cputime
.endc
.end
