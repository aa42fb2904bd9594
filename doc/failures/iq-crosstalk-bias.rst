Crosstalk of the pair through the shared bias
=============================================

The crosstalk bench of the I/Q pair reads 0.0335 LSB at tt, 0.0361 LSB at slow and 0.0499 LSB at fast against
the project's row of at most 0.01 LSB (``signoff sim signoff/sherot_iq.toml crosstalk`` on commit 0e9448d, pair
schematic over the extracted leaves). The largest shift is in the period where the stepping channel leaves
mid-scale for code 0 and in the period where it returns from 511, and it decays with a time constant of about
360 ns. The full-scale steps in between move the held channel by under 0.001 LSB once that tail has gone.

Each unit's switch pair sits on the output that it steers to. At codes 0 and 511 every unit of a channel sits on
the output at about 256 mV, and at mid-scale on outputs at about 128 mV, so a step between mid-scale and either
end moves the drains of the channel's cascodes and pushes charge into vbpc and, through the fingers, into vbp.
Both lines are shared, and vbp sets the finger current of the other channel, which recovers at the bias's own
time constant. A common shift of every finger cancels between the outputs at mid-scale and counts fully at the
ends of the range. The bench therefore holds the quiet channel at 511 (q) or 0 (i), where the shift is largest,
and lets the stepping channel rest at 256 (i) or 255 (q). A probe deck on the same netlist at tt, holding q at
255 while i stepped from 256, read about 1e-4 LSB, and holding q at 0 or 511 read 0.032 to 0.035 LSB.

The bench's own floor was read by running the same deck with the stepping channel held at its rest code
(select lines from ``python3 -m sherot.stimulus crosstalk_quiet``, the LSB taken from the bench's run). It reads
0.00034 LSB at tt, 0.00021 LSB at slow and 0.00011 LSB at fast. The peak inside a period has a floor of 0.043 to
0.056 LSB in those runs,
because the held channel's clock ripple is compared on two different time grids.

Fix
---

None is taken yet, and the row stands open in signoff/pending. Decoupling spreads the shift over more periods
but leaves its sum about the same. Ideal capacitors from vbp and vbpc to vdda in a copy of the pair's schematic
gave 0.0213 LSB with 5 pF on each line and 0.0122 LSB with 20 pF on each (tt, hand runs of the bench's deck).
Kit MIM capacitors of that size would take several times the core's area, so a lower output impedance of the
bias on vbp and vbpc is the other way to be weighed.
