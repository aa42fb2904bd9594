Crosstalk of the pair through the shared bias
=============================================

With both channels on the bias's vbp and vbpc, the crosstalk bench of the I/Q pair read 0.0335 LSB at tt,
0.0361 LSB at slow and 0.0499 LSB at fast against the project's row of at most 0.01 LSB (``signoff sim
signoff/sherot_iq.toml crosstalk`` on commit 0e9448d, pair schematic over the extracted leaves). The largest
shift is in the period where the stepping channel leaves mid-scale for code 0 and in the period where it returns
from 511, and it decays with a time constant of about 360 ns. The full-scale steps in between move the held
channel by under 0.001 LSB once that tail has gone.

Cause
-----

Each unit's switch pair sits on the output that it steers to, and the switch that conducts holds its source
about one gate-source voltage above its gate, which the driver holds at vssa. At mid-scale both outputs sit near 129 mV, and at codes 0
and 511 every unit steers to the output at 258 mV, so the switch's drain moves by 129 mV and its source node by
only 3.8 mV (459.7 to 463.5 mV at tt, probe of a copy of the bench's deck). The core's extraction couples vbp to
the unit source nodes with 44.5 fF and vbpc with 18 fF in each channel, and a step between mid-scale and either
end therefore pushes a small charge into both lines. On the shared lines the other channel takes it at once. vbp
sets the finger current, so its shift of about 10 uV (first period's average) moves every finger of the held
channel by the same fraction. That shift cancels between the outputs at mid-scale and counts fully at the ends
of the range, so the bench holds the quiet channel at 511 (q) or 0 (i) and lets the stepping channel rest at 256
(i) or 255 (q). A probe deck on the same netlist at tt, holding q at 255 while i stepped from 256, read about
1e-4 LSB, and holding q at 0 or 511 read 0.032 to 0.035 LSB.

The bench's own floor was read by running the same deck with the stepping channel held at its rest code
(select lines from ``python3 -m sherot.stimulus crosstalk_quiet``, the LSB taken from the bench's run). It reads
0.00034 LSB at tt, 0.00021 LSB at slow and 0.00011 LSB at fast. The peak inside a period has a floor of 0.043 to
0.056 LSB in those runs, because the held channel's clock ripple is compared on two different time grids.

The path was split line by line in copies of the bench's deck at tt (the run with i stepping and q held at 511,
the deck and extracted leaves taken from ``signoff sim signoff/sherot_iq.toml crosstalk --corner tt`` on commit
4585d56 with the pair's subcircuit edited, pair schematic over the extracted leaves). A second bias fed from its
own ideal 2 uA source serves as a line of q's own, and an ideal source at the bias's operating point (vbp 0.72265
V, vbpc 0.51823 V) as a line that takes no kick.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Change in the copy
     - q's shift, LSB
   * - none
     - 0.0335
   * - q's vbpc from a second bias, vbp shared
     - 0.0258
   * - q's vbp from a second bias, vbpc shared
     - 0.0122
   * - vbpc ideal for both channels
     - 0.0217
   * - vbp ideal for both channels
     - 0.0048
   * - 5 pF and 20 pF from vbp to vdda
     - 0.0279, 0.0195
   * - 5 pF and 20 pF from vbpc to vdda
     - 0.0260, 0.0231
   * - 50 pF and 100 pF from each line to vdda
     - 0.0069, 0.0042
   * - 100, 200 and 500 kohm from each line to each channel
     - 0.0106, 0.0077, 0.0043
   * - 200 kohm on each channel's vbp alone
     - 0.0135
   * - 200 kohm and 5 pF on each channel's vbp, 500 kohm on its vbpc
     - 0.0035
   * - 100 kohm on each channel's vbp and vbpc, 10 pF on vbp, 5 pF on vbpc
     - 0.0035
   * - 500 kohm on each channel's vbpc, 50 pF and 100 pF from vbp to vdda
     - 0.0098, 0.0063

vbp carries most of the kick and vbpc the rest, and a line of q's own takes out only its own part. A capacitor
on a shared line spreads the shift over more periods but leaves its sum. With each channel's vbpc behind its own
500 kohm, 50 pF and 100 pF from vbp to vdda gave 0.0098 and 0.0063 LSB at tt, so decoupling alone needs well over
100 pF, some 67,000 um2 of kit MIM capacitor against the macro's 27,241 um2.

Attempts
--------

No fix is taken, and the row stands open in signoff/pending. Three attempts are recorded in
signoff/attempts/crosstalk_1.txt to crosstalk_3.txt. The first two put ideal capacitors of 5 pF and 20 pF from
vbp and vbpc to vdda in a copy of the schematic (0.0213 and 0.0122 LSB at tt).

The third gave each channel vbp and vbpc through a resistor of its own, four rhigh segments of 0.5 x 38.5 um in
series (500 kohm at tt), drawn as two banks in the free space between the loads, so the macro kept its
27,241 um2 and passed DRC and LVS. A kick then lands on the stepping channel's own gates and leaves them over
microseconds (about 4.5 us on vbp with the finger gates, 1.2 us on vbpc). The crosstalk bench read 0.0044 LSB at
tt, 0.0034 LSB at slow and 0.0081 LSB at fast (``signoff sim signoff/sherot_iq.toml crosstalk --corner C`` on
commit e54c7b2, pair schematic over the extracted leaves). The gate current of each channel's fingers, about
0.9 nA at tt, flows in its 500 kohm on vbp, lowers the finger current by about 0.5% (the LSB read 1.0055 mV at tt
against 1.0108 mV) and moves with the output voltage. The pair's model bench reads that as an output
conductance of up to 43 nS, and on 2 of 20 dies at tt and 3 of 20 at slow as a negative one beyond the bench's
5 nS resolution (-5.45, -6.58 and -5.88 nS), where the bench stops (``signoff sim signoff/sherot_iq.toml iq_model
--corner C``, same commit). With only vbp isolated the readings were the same, with only vbpc isolated they
stayed at the bench's 200 Mohm floor, and holds of 6 us read the same, so the effect is static and comes from the
resistance on vbp. A resistance on vbp small enough for the model bench (under about 50 kohm, an estimate scaled from these readings and not run, near the bias's own
output resistance) leaves the crosstalk over its row (0.0106 LSB at tt with 100 kohm on both lines).

The remaining way is a lower output resistance of the bias on vbp, which sets both the size of the shift and its
sum, and that changes the drawn bias leaf.
