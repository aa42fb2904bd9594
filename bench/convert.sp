sherot convert: 128-sample coded sine through the whole converter, rotation active
.param vdd=1.2 vddd=1.2
.include whole.inc
.include convert_codes.inc

* The charge tolerance is loosened from its default, because the truncation error of tiny
* device charges forced most time steps. At 1e-12 alone one step crossed the trip of several
* drivers' sense inverters and the run stopped, so vbreak ends a step 5, 8, 11, 14 and 17 ns
* after each rising clock edge, where the drivers switch at every corner.
.option chgtol=1e-12

* breakpoints over the drivers' switching
vbreak break 0 pwl(0 0 5n 0 8n 1 11n 0 14n 1 17n 0 250n 0) r=0

.control
save outp outn vdda vdda#branch
* steps of up to 50 ns between the edges' transients
tran 5n 32.75u 0 50n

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
