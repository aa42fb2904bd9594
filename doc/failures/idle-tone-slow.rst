Idle tone of accumulated rotation over its row at slow
======================================================

Cause
-----

With accumulated rotation, a constant code whose middle or low bits are not zero steps its rings by the same
amount every sample, so each ring turns with a period of 7 samples and its units' mismatch stands as tones at
multiples of fs/7 (571, 1143 and 1714 kHz at 4 MS/s). The model bench holds every code for 14 samples in one
record and reads the second turn of each. At slow, die 13 of 20 reads -49.72 dBFS at code 219 and 3 fs/7,
against the -50 dBFS of the idle_tone row. The same die and code read -50.78 dBFS at tt and -51.53 dBFS at fast,
inside the row (`signoff sim` of the model bench, 20 samples at each corner, on the sources of commit 35ec81c;
model on the unit currents of the extracted leaves).

The top ring sets the tone. The die's seven top units spread by 0.50% rms (+0.79% to -0.80%), and at code 219
three top units are on and both rings step by 3, which alone gives -51.3 dBFS at 3 fs/7 in the settled values.
The middle ring's -63.2 dBFS adds in phase to -49.3 dBFS, and the hold filter of the period average takes off
0.38 dB. A NumPy sum of the die's unit currents by the selection rule gives the same settled figure.

Attempts
--------

Three rules and one size were tried in NumPy on the 60 dies' unit currents (python/sherot/idle_study.py on the
model bench's parameters of each die, `signoff sim signoff/sherot.toml model` at tt, slow and fast on the sources
of commit 6681b60). The figures below are settled values, which lie 0.1 to 0.4 dB over the model's period
averages. The population figures draw 20000 dies from each corner's finger spread (pooled over the 20 dies'
middle units: 0.788%, 0.903% and 0.717%), seed 1.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - worst idle tone, tt / slow / fast (dBFS)
     - worst SFDR at -1 dBFS, tt / slow / fast (dBc)
     - share of drawn dies over -50 dBFS at slow
   * - the issue's rule, as built
     - -50.47 / -49.35 / -51.27
     - 69.05 / 67.95 / 69.88
     - 1.76% (a set of 20 misses with 0.30)
   * - 1: the middle ring turned the other way, r_mid(k) = r_mid(k-1) - B2..B0(k)
     - -50.47 / -49.35 / -51.27
     - 68.69 / 67.59 / 69.55
     - not drawn: the code with low bits 7 - l gives each code's tones back
   * - 2: the middle ring at LW-DEM in the mode, only r_top accumulated
     - -52.43 / -51.31 / -53.23
     - 67.40 / 66.30 / 68.20
     - 0.40% (0.08)
   * - 3: fingers of 1.5 or 2 times the area, the issue's rule
     - not drawn
     - not drawn
     - 0.19% (0.04) and 0.02% (0.00)

1. Turning the middle ring the other way changes nothing: each code's tones come back at the code whose low
   bits are 7 - l.
2. Holding the middle ring at LW-DEM takes its tones away, and the top ring alone meets the row at every corner,
   with sfdr_acc still over 65 dBc. It departs from the rule that the issue and the architecture's part
   "Accumulated rotation" give for r_mid, so it is not taken here; it stands as a proposal.
3. Larger fingers make the miss rare, but they change every drawn leaf, the bias's mirror ratio and every
   locked row, while the mode keeps every analog block as it is. Not taken.

Outcome
-------

With the issue's rule and the drawn fingers, 1.8% of dies at slow carry an idle tone over -50 dBFS, so a set of
20 dies misses the row about one time in three; the architecture's estimate of -52.1 dBFS came from another set
of 60 dies. The row stays unmet at slow with its best figure, -49.72 dBFS from the model bench, and stands in
signoff/pending.
