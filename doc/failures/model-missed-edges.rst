Model skipped clock edges without a word
========================================

Cause
-----

The model's step process waits out the delay and the settling steps inside its own ``always @(posedge clk)``
block, and checked there whether the output was still settling. A process that is still waiting never sees the
next edge, so the check could not fire. With a time constant of 10 ns the settling outlasted the 250 ns period,
every second edge was dropped, and the record was built from every other code with exit 0 (found with the logic
bench in Icarus, by hand, with a time constant of 10 ns in its parameter file).

Fix
---

A second process checks the settling flag on every rising edge and stops the run with ``$fatal``. The flag is
set and cleared with non-blocking assignments, so the check reads the state from before the edge rather than
the one the step process sets at the same instant.
