Output loads missed their match on 20 samples
=============================================

The first drawing of the loads kept the schematic's size, each load two series segments of 2 um by 15.21 um
(the 2 um by 30.7 um body of the first schematic, shortened for the extra contact heads), drawn A B B A with a
dummy at each end. The load_match row of the sherot_load configuration read 0.30% rms over its 20 samples, with
0.75% and 0.71% on two of them against the 0.5% limit (sign-off run, extracted layout, tt).

Each segment was made twice as wide and twice as long at the same resistance, 4 um by 30.59 um, which quarters
the pair ratio's variance. The same row now reads 0.11% rms and 0.25% at worst over the 20 samples (sign-off run,
extracted layout, tt). The cell grew from 363 um2 to 1070 um2.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Segment
     - Area
     - rms over 20 samples
     - Worst sample
   * - 1
     - 2 um by 15.21 um
     - 363 um2
     - 0.30%
     - 0.75%
   * - 2
     - 4 um by 30.59 um
     - 1070 um2
     - 0.11%
     - 0.25%
