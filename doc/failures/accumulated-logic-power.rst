Accumulated rotation's logic over its power budget
==================================================

Cause
-----

The Sherot architecture, section "Beyond the specification", budgets the logic for accumulated rotation at under
2 uW. The flow bench (``make flow`` at commit a932c88, typical Liberty, each code bit's activity from the
full-scale tone, dem_en, dem_acc and rst_n held high) gives 19.38 uW, against 7.94 uW for the logic without the
mode (the same flow at commit 3d4281a), so the mode adds 11.4 uW. The routed logic grows from 180 cells and
2079 um2 to 285 cells and 3458 um2.

The increase has two parts. The mode adds seven registers (the two 3-bit sums and dem_acc's), and each register on
the falling edge is a rising-edge flop with an inverter on its clock, so the clock tree grows from 13 to 25 cells.
On the same routed netlist with dem_acc held low, the bench's method gives 12.20 uW, so 4.3 uW is paid in every
mode. The other 7.2 uW are the mode's own switching as OpenSTA propagates it, summing the input densities at each
exclusive-OR of the adders and around the sums' feedback. The simulation below counts far fewer transitions there.

A zero-delay gate-level simulation of the routed netlists gives a lower figure (Icarus on the kit's cell models,
one record of the same tone, its VCD read by OpenSTA at the typical Liberty, run by hand outside CI). It reads
6.74 uW for the logic of commit 3d4281a, and 10.71 and 12.02 uW for the logic of commit a932c88 with dem_acc low
and high. By that measure the mode costs 5.3 uW, 1.3 uW of it from its own switching. Glitches are not counted in
it.

Restructure tried
-----------------

A version that keeps the rotation itself in the two 3-bit registers, with LW-DEM's bits loaded there outside the
mode and one register for the mode in place of those of dem_en and dem_acc, passed the logic bench and routed to
290 cells and 3422 um2, with 19.66 uW by the flow bench and 11.90 uW by the simulation (scratch copy, by hand). It
was not kept.

Status
------

The budget is not met and stands open. The logic's power is a stretch row with no limit, and the sum with the
analog power stays far inside the 200 uW goal.
