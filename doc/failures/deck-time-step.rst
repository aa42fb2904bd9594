Transient cost of the whole circuit
===================================

The first full-scale deck took 7 minutes for 2.25 us at the typical corner. Its ``tran 0.5n`` set the largest
step to 0.5 ns, and every XSPICE device lowers ngspice's trtol from 7 to 1 for the whole circuit. With a
print step of 5 ns and ``set xtrtol=7`` in the simulator start-up (signoff/sherot.toml), the same bench takes
about a minute. The output settles with a 4.6 ns time constant and every sample is taken over 100 ns after an
edge, where the 5 ns step does not limit the accuracy.
