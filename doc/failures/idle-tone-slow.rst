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

Fix
---

None is taken yet, and the idle_tone row stands unmet at slow.
