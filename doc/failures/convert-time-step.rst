Convert run stopped after a driver's switching
==============================================

With every leaf drawn and the low cells' vdda shield in place, the convert bench at tt stopped at 17.26 us with
'timestep too small' at node iref, in the CI run of commit c216220 and again in hand runs of the same netlist.
The agreement bench, which runs the same deck, stopped at the same point. A run that saved every node showed the
cause: the last accepted step was 2.7 ns long and crossed the switching of several drivers, whose sense nodes
moved from 1.2 V to 0.04 V within it, and no step after it converged. The deck's charge tolerance of 1e-12 lies
above the charge of a 40 fF gate line, so the truncation error no longer limited the step across a driver's
edge. The netlist reached such a step by chance, and the same deck converted at tt before the shield changed
vbpc's wiring.

Changes of the tolerances moved the stop rather than removing it. A largest step of 2.5 ns passed tt and
stopped at 7.75 us at fast, a relative tolerance of 1e-5 passed tt and stopped at 14.26 us at fast, and itl4 of
100, rshunt of 1e15 and a tighter vntol each left at least one of these stops in place. A charge tolerance of
1e-13 keeps the gate lines in the step control and passed every corner, but at 1.6 times the Newton iterations
of 1e-12, and convert is the costliest bench of CI.

Fix
---

The deck is back at a charge tolerance of 1e-12, and a bench source (vbreak) places a breakpoint 5, 8, 11, 14
and 17 ns after every rising clock edge. ngspice ends a step on each breakpoint and starts the next one at first
order and at most a tenth of the gap. No step over that span exceeded 1.6 ns in the runs below, where the deck at
1e-13 took steps of up to 3.6 ns. The span holds the moments where a falling gate line passes the trip of its
sense inverter. The gate line of the first top driver reaches 0.12 V 9.2 ns after the edge at tt, 11.3 ns at
slow and 8.8 ns at fast, and the last step of the run at 1e-12 alone, before its stop at 17.26 us, ran from 5.1
to 7.8 ns after its edge. The tran line raises the largest step from the 5 ns print step to 50 ns. The truncation
error allows steps over 5 ns only from about 20 ns after an edge, and the longer steps moved the samples by at
most 0.1 uV (first 24 samples at tt).

At every corner the samples agree with the deck at 1e-13 within 0.0007 LSB, and max_error_lsb moves by at most
0.0004 LSB. The analog power reads 0.4% to 0.7% lower, and the Newton iterations fall by 32% to 52%. Run alone
on the machine (load average under 1.5), ``signoff sim`` of the deck took 364 CPU-seconds at tt, 505 at slow and
388 at fast (user and system time from ``/usr/bin/time``), of which ngspice's analysis took 351, 491 and 376 s.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Analysis time (s)
     - Newton iterations
     - Largest sample difference (LSB)
     - max_error_lsb
     - p_analog_uw
     - Stop
   * - 1e-13, 5 ns
     - tt
     - 656
     - 76,978
     - reference
     - 0.0447
     - 88.09
     - none
   * - 1e-13, 5 ns
     - slow
     - 733
     - 66,515
     - reference
     - 0.0400
     - 78.78
     - none
   * - 1e-13, 5 ns
     - fast
     - 767
     - 88,263
     - reference
     - 0.0582
     - 98.50
     - none
   * - 1e-12, breakpoints, 50 ns
     - tt
     - 365
     - 43,266
     - 0.0005
     - 0.0446
     - 87.64
     - none
   * - 1e-12, breakpoints, 50 ns
     - slow
     - 501
     - 45,055
     - 0.0002
     - 0.0399
     - 78.47
     - none
   * - 1e-12, breakpoints, 50 ns
     - fast
     - 370
     - 42,326
     - 0.0007
     - 0.0578
     - 97.83
     - none
   * - 1e-11, breakpoints, 50 ns
     - tt
     - 311
     - 38,537
     - 0.0004
     - 0.0447
     - 86.85
     - none
   * - 1e-11, breakpoints, 50 ns
     - slow
     - 400
     - 38,099
     - 0.0003
     - 0.0399
     - 77.68
     - none
   * - 1e-11, breakpoints, 50 ns
     - fast
     - 292
     - 37,330
     - 0.0004
     - 0.0580
     - 97.10
     - none
   * - 1e-12, 5 ns
     - tt
     - 218 up to the stop
     -
     - 0.0025 over the first 24 samples
     -
     -
     - 17.26 us

A tolerance of 1e-11 with the same breakpoints took 11% to 15% fewer iterations, but it rejected at most one step
in a run, so the truncation error hardly limited any step, and its power read 1.4% below the deck at 1e-13 at
every corner. The deck keeps 1e-12.

The breakpoints were chosen on the first 24 samples (6.75 us) at tt, against the same length at 1e-13.
Breakpoints up to 11 ns end before the slow corner's trips, and those from 5 to 17 ns cover every corner for about
the same cost.

.. list-table::
   :header-rows: 1

   * - Deck
     - Analysis time (s)
     - Newton iterations
     - Largest sample difference (LSB)
     - p_analog_uw
   * - 1e-14 (ngspice's default), 5 ns
     - 206
     - 24,859
     - 0.0005
     - 88.05
   * - 1e-13, 5 ns
     - 165
     - 15,290
     - reference
     - 88.00
   * - 1e-13, 25 ns
     - 165
     - 13,816
     - 0.0000
     - 87.99
   * - 1e-12, 5 ns
     - 97
     - 9,512
     - 0.0025
     - 87.66
   * - 1e-12, 25 ns
     - 88
     - 8,088
     - 0.0025
     - 87.55
   * - 1e-12, breakpoints at 2, 5, 8 and 11 ns, 25 ns
     - 90
     - 8,779
     - 0.0004
     - 87.70
   * - 1e-12, breakpoints at 6, 9, 12 and 15 ns, 25 ns
     - 80
     - 8,870
     - 0.0001
     - 87.51
   * - 1e-12, breakpoints every 3 ns from 2 to 23 ns, 25 ns
     - 105
     - 9,641
     - 0.0004
     - 87.79
   * - 1e-12, breakpoints at 5 to 17 ns, 25 ns
     - 83
     - 8,825
     - 0.0004
     - 87.62
   * - 1e-12, breakpoints at 5 to 17 ns, 50 ns
     - 81
     - 8,642
     - 0.0004
     - 87.62
   * - 1e-11, breakpoints at 5 to 17 ns, 25 ns
     - 76
     - 7,974
     - 0.0004
     - 86.94

Every figure comes from hand runs of ``signoff sim`` on commit 1926394 with the deck changed as listed, every leaf
extracted. A deck is named by its charge tolerance, its breakpoints and its largest step. The LSB is the fitted
step of each run at 1e-13 (1.011 mV at tt, 1.104 mV at slow and 0.919 mV at fast). Up to three convert runs
shared the 8 cores, and the same deck's analysis time varied by up to 20% between runs (136 to 165 s for the
truncated deck at 1e-13), while its Newton iterations did not change. The gate line's crossings come from
12-sample runs at 1e-13 that saved it.
