Pair model bench stalls on some dies
====================================

Cause
-----

The pair's model bench stops with "Timestep too small" on some dies, always a few nanoseconds after the select
lines move, with ngspice naming the reference pin iref. The first form of the bench set up the full-scale step
with the clock low and stopped on the second die at tt, while only the latch inputs were moving. With the clock
held high and 1 ns edges on the select lines, 3 of 20 dies stopped in the run of commit 7d83066 at tt (dies 14, 15 and 19, at 2857.8, 606.7
and 756.7 ns). With the model bench's 10 ns edges, 1 of 20 stopped (die 7, 2704.9 ns, at the step to full
scale), in the run of commit ae0409a at tt. A hand run of die 15 up to 700 ns passed with 10 ns edges and
stopped with 0.2 ns edges. The cause is not isolated. Both channels switch their units in the same hold, so
four drivers and two cores move together on the one bias.

Fix
---

The retiming left the bench (failure note "Pair model bench over its CPU budget"), so the select lines now reach
the switches through the bench's own 2 kOhm drives, as in the single channel's model bench, and no driver
switches. The holds grew from 150 ns to 2 us as well: the shared bias recovers from a kick of both channels with a
time constant near 360 ns (failure note "Crosstalk of the pair through the shared bias"), and at 150 ns the
readings took that tail into the output conductance, which read 9 to 12 MOhm. With 2 us holds the conductance
reads -2.7 to +1.2 nS over the 60 dies of the CI run of commit d76e4e3, inside the holds' resolution, and
the bench takes 5 nS (200 MOhm) for any reading within 5 nS. At 1 nS, 10 of the 60 dies stopped the bench. Whether any die still stops
is given by the CI run.
