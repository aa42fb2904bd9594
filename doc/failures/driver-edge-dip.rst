Source node dip on fast driver edges
====================================

The first driver switched its gates in well under a nanosecond, crossing at 5 mV, but the source node of top
unit 0 dipped by 140 to 220 mV on every edge. Each switch gate couples to that node through its n-well, which is
tied to the node, and the unit's 8 uA cannot restore the charge of about 14 fC quickly. Both gate edges are now
slowed into 40 fF MIM capacitors, which also give the 8 uA and 1 uA switch pairs similar edges from one driver
size.
