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

The bench stands a sherot_channel of its own in for the product's (bench/iq_blocks.inc): the core and low
cells with each switch pair driven from its select line through 2 kOhm, while spice/sherot_iq.spice still wires
the bias, both channels and their outputs. The retiming's 34 latches and drivers leave the deck, and a sample
takes about 24 s of CPU at tt (`signoff sim signoff/sherot_iq.toml iq_model --corner tt --samples 2`, 47 s of
user time for two samples), still over the 10 s budget. The 2 us holds (failure note "Pair model bench stalls on
some dies") cost little, because a quiet hold takes few time points.
