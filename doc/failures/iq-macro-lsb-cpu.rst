Pair macro's LSB deck over its CPU aim at slow
==============================================

The first deck for the pair's LSB rows ran 1 us of transient with the simulator's default largest step of 2 ns
on the pair's flat extraction. It met both rows at every corner, but took 151 s of analysis at slow against an
aim of 2 minutes, and 76 s at tt and fast, because the extracted pair holds 1509 devices and every step between
the clock edges was held to 2 ns. The levels are read settled at the end of each code's second period, so the
deck now allows steps of up to 10 ns. At slow the figures agreed with the 2 ns run to ten digits, and the
analysis took 110 s in a trial run and 96 s in the signed-off one (48 s at tt, 47 s at fast).
