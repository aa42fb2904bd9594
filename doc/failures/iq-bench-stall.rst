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

None yet. The select lines now move with 10 ns edges, which cut the stalls from 3 to 1 in 20 dies at tt, and
the stopped die fails its rows. The rows of the pair's model bench stay unmet until no die stops.
