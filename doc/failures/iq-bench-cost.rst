Pair model bench over its CPU budget
====================================

Cause
-----

The pair's model bench takes about 84 s of CPU for each die (20 dies at tt, commit ae0409a) against a budget of 10 s. The deck holds about
1700 transistors with their mismatch models, where the single channel's model bench holds about 290. Reading
and expanding the netlist takes about 9 s, the operating point about 4 s, and every change of hold about 200
Newton iterations at about 14 ms each. A hold with no switching costs two iterations a time point, so the
switching of the retiming and the core sets the cost, not the length of the holds. The bench already reads
both channels in 21 holds, against 53 in the single channel's bench. Looser tolerances (reltol 1e-3) saved
only 10% of the iterations, and reading the holds as a DC sweep took 7923 iterations, more than the transient.

Fix
---

None yet. The 20 dies of a corner take about 28 minutes of CPU, which a budget for the pair must allow for,
or the holds must be read with fewer switching events.
