Low cells' source nodes kicked on every edge
============================================

The first low cells used the middle unit's switch pair (1 um by 0.3 um) for currents of 125, 250 and 500 nA.
Each switch gate couples to the source node through the gate and the n-well, which is tied to that node, and a
125 nA cell restores the charge 64 times more slowly than a top unit. The source node of the 125 nA cell moved by
121, 59 and 222 mV on a switching edge, and that of the 500 nA cell by 27, 15 and 62 mV (tt, slow, fast; hand
runs of one latch, driver and cell, schematic), against the 50 mV that the top units hold.

The three low cells now use switches of 0.3 um by 0.13 um, which carry a fifth of the gate charge. The same runs
give 13, 8 and 21 mV for the 125 nA cell and 13, 11 and 13 mV for the 500 nA cell. The driver bench now switches
the three low cells with top unit 0 and prints their largest excursion (lsb_dv_mv), held at 50 mV or less at
every corner by the project's own row lsb_kick.
