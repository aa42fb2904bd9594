Clock skew at the slow corner
=============================

The first clock buffer gave 44 ps between ck and ckb at the slow corner, because its pass gate, which stands in
for the first inverter of the ck path, slows more than an inverter at low supply and cold. The pass gate and the
inverters were resized and a weak cross-coupled pair pulls the edges together, which leaves 7 ps or less at every
corner and crossing that was run by hand.
