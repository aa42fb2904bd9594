Reference cascode in triode at the fast corner
==============================================

Cause
-----

The bias reference is two exact replicas of a finger, with the cascode drains on the iref pin and the source
gates behind a 2.2 kOhm rppd. The reference cascode's drain-source voltage is the source's gate voltage less the
source's drain voltage. Both devices share that one source-gate voltage, which is only 0.40 V at the fast corner,
so the cascode sat 20 mV into triode at ff, 1.32 V, 85 C and 8 mV at ff, 1.08 V, 85 C, while the headroom figure
of the first cut read only top unit 0 and showed 92 mV. A wider cascode (8 um) made it worse (-39 mV). A
narrower one (2 um) brought it to -2 mV but moved the finger current by 0.35 to 0.64%. A longer reference cascode
(3 um and 4 um) moved the split the right way but raised its own saturation voltage by nearly as much, so the
sum of both margins at fast fell from 69 mV to 38 and 25 mV.

Fix
---

The reference cascode now takes its own gate, vbpc_ref, at the top of a 47 kOhm rppd (w=0.5u, l=90u) that
carries the 1 uA of the cascode-gate branch, so it sits about 47 mV above the core's vbpc. The cascode-gate diode
was shortened from 4.9 um to 3.5 um so that the core's vbpc stays where it was. The reference source now gets
less of the shared voltage and the cascode more, with the saturation voltages unchanged. Margins of the reference
source and cascode, and of a core finger's source, from operating points of the bias and the core with the
outputs on their 4 kOhm loads (hand runs, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference source
     - Reference cascode
     - Core source
   * - tt, 1.2 V, 27 C
     - 32 mV
     - 155 mV
     - 76 mV
   * - ss, 1.08 V, -40 C, wcs
     - 23 mV
     - 279 mV
     - 66 mV
   * - ff, 1.32 V, 85 C, bcs
     - 38 mV
     - 31 mV
     - 83 mV
   * - ff, 1.08 V, 85 C, bcs
     - 28 mV
     - 41 mV
     - 69 mV
   * - ss, 1.08 V, 85 C, wcs
     - 25 mV
     - 141 mV
     - 70 mV

Before the fix the same runs gave -20 mV for the reference cascode at ff, 1.32 V, 85 C. The headroom bench now
holds the reference pair's margins together with every finger's, at every corner.
