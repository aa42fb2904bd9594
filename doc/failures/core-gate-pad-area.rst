Switch gate pads under the Metal1 area rule
===========================================

The kit's GatPoly to Metal2 via stack leaves 0.29 um by 0.21 um of Metal1 (0.061 um2), under the 0.09 um2 of
M1.d. The 28 switch gate contacts of the core stood alone on it and gave 28 errors. A Metal1 pad of 0.29 um by
0.32 um is now drawn over each.
