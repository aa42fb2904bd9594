Measures evaluated twice in batch mode
======================================

In batch mode ngspice runs the transient again after a control section when the deck also holds ``.meas``
lines, and on that second pass every ``.meas ... param`` prints ``failed``. The full-scale figure was first lost
this way, and each run cost twice its time. A deck now either keeps its analysis and measures in the netlist
with no control section (driver bench), or does both with control commands (convert, full-scale, settling and
linearity benches).
