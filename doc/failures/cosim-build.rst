Verilator build for d_cosim
===========================

Four faults were met while building the logic for ngspice's d_cosim, each with its fix in the Makefile or in
bench/logic.inc:

- ngspice's vlnggen read ``--top-module`` as its own option. The Verilator arguments now follow ``--``.
- vlnggen names its library after a ``.v`` source only, so a SystemVerilog build came out as ``.so``. The
  Makefile renames it to build/logic/sherot_cosim.so.
- ngspice exits 0 when Verilator fails. The rename of the missing library then stops make with an error.
- adc_bridge refuses a delay of 0 (its lower limit is 1 ps). The input bridges use 1 ps.

A missing library is only reported by ngspice as "Cannot open shared library", with exit code 0, and every
sel pin then stays low. No figure survives that: the convert bench's fitted gain is not positive, so its post
script fails, and the full-scale and settling figures fall far outside their limits.
