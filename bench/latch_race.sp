sherot latch race: hold margin of a latch whose data moves 0.2 ns after the falling clock edge
.param vdd=1.2
.include ../spice/sherot_clkbuf.spice
.include ../spice/sherot_latch.spice
.include ../spice/sherot_driver.spice

* The data swings to 1.32 V, the top of the vddd range, at every corner, because the largest swing leaves the
* least hold margin. It is set by vdata, not by vddd, which each corner sets to its own level.
.param vdata=1.32
.param delay=0.2n

* supplies
vdda vdda 0 {vdd}

* clock pin, high at the start so the latches are transparent, mid-swing of its falls at 1.5 ns and 7.5 ns
vclk clock_source 0 pwl(0 {vdd} 1.4n {vdd} 1.6n 0 4.4n 0 4.6n {vdd} 7.4n {vdd} 7.6n 0 10.4n 0 10.6n {vdd})
rclk clock_source clk 50
xclkbuf vdda 0 clk ck ckb sherot_clkbuf
cw_ck ck 0 0.65f
cw_ckb ckb 0 0.65f

* data edge starts delay after each falling edge's mid-swing, rising after the first and falling after the second
vdata data_source 0 pwl(0 0 {1.5n + delay} 0 {1.7n + delay} {vdata} {7.5n + delay} {vdata} {7.7n + delay} 0)
rdata data_source d 2k
xlatch vdda 0 ck ckb d q qb sherot_latch
xdriver vdda 0 q qb gp gn sherot_driver
cw_gp gp 0 0.7f
cw_gn gn 0 0.7f

* the other 16 latches as clock load
xload_latch1 vdda 0 ck ckb 0 q1 qb1 sherot_latch
xload_latch2 vdda 0 ck ckb 0 q2 qb2 sherot_latch
xload_latch3 vdda 0 ck ckb 0 q3 qb3 sherot_latch
xload_latch4 vdda 0 ck ckb 0 q4 qb4 sherot_latch
xload_latch5 vdda 0 ck ckb 0 q5 qb5 sherot_latch
xload_latch6 vdda 0 ck ckb 0 q6 qb6 sherot_latch
xload_latch7 vdda 0 ck ckb 0 q7 qb7 sherot_latch
xload_latch8 vdda 0 ck ckb 0 q8 qb8 sherot_latch
xload_latch9 vdda 0 ck ckb 0 q9 qb9 sherot_latch
xload_latch10 vdda 0 ck ckb 0 q10 qb10 sherot_latch
xload_latch11 vdda 0 ck ckb 0 q11 qb11 sherot_latch
xload_latch12 vdda 0 ck ckb 0 q12 qb12 sherot_latch
xload_latch13 vdda 0 ck ckb 0 q13 qb13 sherot_latch
xload_latch14 vdda 0 ck ckb 0 q14 qb14 sherot_latch
xload_latch15 vdda 0 ck ckb 0 q15 qb15 sherot_latch
xload_latch16 vdda 0 ck ckb 0 q16 qb16 sherot_latch

.save v(q) v(vdda)

* The latch holds at a delay when q stays on the side of vdda/2 that it held before each falling edge, up to the
* next rising edge. The delay steps down from 0.6 ns in 100 ps to the first miss, then from the last hold in
* 20 ps and in 5 ps. margin_ps is 0.2 ns less the earliest delay held, to 5 ps. A stage that finds no miss
* within its steps, or a miss at the first delay, fails the bench.
.control
let delay_held = 1
let delay_now = 0.6n
let stage = 0

* Control vectors are set in the const plot, because a let inside an analysis plot would hide them.
while stage < 3
  if stage = 0
    let step_size = 100p
    let step_limit = 12
  end
  if stage = 1
    let step_size = 20p
    let step_limit = 5
  end
  if stage = 2
    let step_size = 5p
    let step_limit = 4
  end
  let held = 1
  let step_count = 0
  while held = 1
    if step_count >= step_limit
      break
    end
    alterparam delay = $&delay_now
    reset
    tran 50p 10.5n
    meas tran supply find v(vdda) at=0.5n
    meas tran rise_worst max v(q) from=0.5n to=4.3n
    meas tran fall_worst min v(q) from=6.5n to=10.3n
    if rise_worst < supply/2 and fall_worst > supply/2
      set verdict = 1
    else
      set verdict = 0
    end
    setplot const
    destroy all
    if $verdict = 1
      let delay_held = delay_now
      let delay_now = delay_now - step_size
      let step_count = step_count + 1
    else
      let held = 0
    end
  end
  if held = 1
    echo "error: the latch still held after $&step_limit steps of $&step_size s, so the search found no boundary"
    quit 1
  end
  if delay_held = 1
    echo "error: the latch missed at the first delay of the search"
    quit 1
  end
  let stage = stage + 1
  if stage < 3
    if stage = 1
      let delay_now = delay_held - 20p
    else
      let delay_now = delay_held - 5p
    end
  end
end

let margin_ps = 1e12*(0.2n - delay_held)
print margin_ps
.endc
.end
