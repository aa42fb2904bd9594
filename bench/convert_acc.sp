sherot convert_acc: 64-sample coded sine through the whole converter, accumulated rotation
.param vdd=1.2 vddd=1.2
.include whole.inc
.include convert_acc_codes.inc

* charge tolerance and breakpoints of the convert deck
.option chgtol=1e-12
vbreak break 0 pwl(0 0 5n 0 8n 1 11n 0 14n 1 17n 0 250n 0) r=0

* whole.inc holds dem_acc low for every other bench, so its source is raised to vddd here, before the run
.csparam acc_level={vddd}

.control
alter vacc dc = $&acc_level

save outp outn
tran 5n 16.75u 0 50n

* settled samples, 240 ns after each rising edge that applies one
let difference = v(outp) - v(outn)
let sample_time = vector(64)
let sample_value = vector(64)
let k = 0
while k < 64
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
