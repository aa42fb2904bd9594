Low cells' lone via pads under the area rules
=============================================

The first drawing of the low cells left two via pads standing alone. Each switch pair's source strip is only
0.3 um long, so its Metal1 with the via stack's pad came to less than the 0.09 um2 of M1.d. The Metal2 pad where
each cell's drain turns up to its Metal3 line held 0.058 um2 against the 0.144 um2 of M2.d. The kit's DRC deck
reported three errors of each. A Metal1 pad of 0.29 um by 0.36 um now covers each source via, and a Metal2 pad of
0.29 um by 0.52 um each drain via.
