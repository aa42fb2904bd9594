Source margin above 100 mV at the fast corner
=============================================

The first cascode-gate diode of the bias (1 um by 5.3 um) held the finger's source device 90, 71 and 106 mV
into saturation at the typical, slow and fast corners. Its source-gate voltage tracked the corners but sat about
12 mV high, so the fast corner left the 50 to 100 mV window. The diode was shortened to 4.9 um, which gives 79,
62 and 93 mV (operating points of the bias and one finger with the output at 0.30 V, schematic).
