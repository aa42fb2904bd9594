sherot convert: 128-sample coded sine through the whole converter, rotation active
.param vdd=1.2 vddd=1.2
.include whole.inc
.include convert_codes.inc

* The charge tolerance is loosened from its default, because the truncation error of tiny
* device charges forced most time steps. At 1e-12 the step no longer followed the 40 fF gate
* lines, and with every leaf drawn one step across a driver's switching could not be followed.
.option chgtol=1e-13

.control
save outp outn vdda vdda#branch
tran 5n 32.75u

* power over the 128 samples
let supply_power = -v(vdda)*i(vdda)
meas tran supply_average avg supply_power from=750n to=32750n
let p_analog_uw = 1e6*supply_average
print p_analog_uw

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
rusage time
.endc
.end
