Clock skew at the slow corner
=============================

The first clock buffer gave 44 ps between ck and ckb at the slow corner, because its pass gate, which stands in
for the first inverter of the ck path, slows more than an inverter at low supply and cold. The pass gate and the
inverters were resized and a weak cross-coupled pair pulls the edges together. On the schematic that left 7 ps
or less at every corner and crossing that was run by hand.

The drawn buffer skews more. Its extraction gives 8.0 ps at tt, 23.1 ps at slow and 12.3 ps at fast (slice
bench, CI run of commit 21dd153), within the 30 ps of the clock_skew row, and the slow corner is still the
worst. The slice bench with a middle and a low slice added gave the same within 0.1 ps (`signoff run` of
sherot_retiming.toml at commit ccccdc0).
