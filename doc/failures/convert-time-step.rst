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
1e-13 keeps the gate lines in the step control. It passed the stop at tt in 1.45 times the time of the deck at
1e-12, where the default of 1e-14 took 2.4 times, and the deck now uses it.
