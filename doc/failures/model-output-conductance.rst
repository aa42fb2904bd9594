Model's output conductance read from a shifted output
=====================================================

Cause
-----

The first model bench read the output resistance by lowering outp by 0.1 V against its load (a series source)
with every unit on outp, and took the unit currents from each unit alone near 0 V, corrected by that
conductance. The array's output conductance is not linear: it gathers near the full-scale voltage, where the
switches come closest to leaving saturation. The shift read 9.3 MOhm, the model's full scale came out 0.04%
low against the array, and static_error_lsb read 0.089 LSB, a straight line through mid-scale, against its
limit of 0.1 (hand run of one die at tt, extracted core).

Fix
---

The conductance now comes from the units read alone against all of them read together at the full-scale
voltage, and is shared by the units in proportion to their weights, so the model meets the array at both ends
of the scale. The shifted hold is gone. The same die then read 0.021 LSB, and the CI run of commit a67d5a5
gave 0.029, 0.029 and 0.041 LSB at worst over 20 dies at tt, slow and fast.
