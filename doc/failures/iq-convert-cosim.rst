Pair convert bench and the d_cosim shim
=======================================

The pair's convert bench places the logic of both channels. Two d_cosim instances of build/logic/sherot_cosim.so
in one ngspice 45 run stopped with a segmentation fault. ngspice's Verilator shim
(/usr/local/share/ngspice/scripts/src/verilator_shim.cpp) keeps its table of previous outputs in a static array
of the library, so two instances of one library also share that table.

rtl/sherot_iq_cosim.sv therefore holds both channels' sherot_logic in one library,
build/logic_iq/sherot_iq_cosim.so, placed once by bench/iq_logic.inc. Its first form had one 34-bit output
vector. Channel i then converted with errors of up to 200 LSB while q read 0.03 LSB (hand run of
``signoff sim signoff/sherot_iq.toml convert_iq --corner tt``, extracted leaves). The shim tests each output bit
with ``1 << i`` on an int, so bits 32 and 33 (i's top select lines 6 and 5) read bits 0 and 1 instead.

Fix
---

The wrapper gives each channel its own 17-bit output, out_i and out_q, so no port is wider than 32 bits. The
shim writes its outputs.h in the order of Verilator's header, out_i before out_q, and bench/iq_logic.inc follows
that order. A swap would put the sine on i and the cosine on q, which the conversion rows would read as errors of
hundreds of LSB. With the fix the same run reads 0.056 LSB on i and 0.030 LSB on q.
