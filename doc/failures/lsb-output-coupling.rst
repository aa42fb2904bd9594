Output buses coupled into vbpc in the low cells
===============================================

With every leaf drawn, the settling bench at tt read 0.088 LSB 100 ns after the full-scale step, against
0.0001 LSB with the leaves on their schematics, and took 39 ns instead of 29 ns to stay within 0.5 LSB of the
fall. Runs with one leaf at a time put back on its schematic placed the whole error in the low cells. Their
outp bus ran on Metal2 0.59 um from the vbpc track along most of the 118 um row, and the extraction gave 6.6 fF
between the two. Each full-scale step swings outp by half a volt, and the kick on vbpc, a node held by 1 uA,
decays over some hundreds of nanoseconds and moves every finger's current with it.

The output buses moved 0.5 um lower, and a vdda shield on Metal2, tied to every n-well tap of the row, now runs
between them and the vbpc track. The coupling is gone from the extraction, and the same bench reads 0.0022 LSB
(signoff sim at tt, every leaf extracted). The cell grew from 10.1 um to 10.6 um in height.
