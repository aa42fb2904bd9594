Reference cascode in triode at the fast corner
==============================================

The bias reference is two exact replicas of a finger, with the cascode drains on the iref pin and the source
gates behind a 2.2 kOhm rppd. The reference cascode's drain-source voltage is the source's gate voltage less the
source's drain voltage, which leaves only 0.13 V at the fast corner, 20 mV short of saturation. A wider cascode
(8 um) made it worse (-39 mV). A narrower one (2 um) brought it to -2 mV but moved the finger current by 0.35 to
0.64% and cut the reference source's margin to 34 mV. The exact replica was kept, because the triode cascode
moves the finger current by only 0.08% at that corner. This stays open for the next revision of the bias.
