Driver node named gnd
=====================

An inner node of the driver was first named ``gnd``. ngspice treats that name as ground even inside a
subcircuit, so the falling edge crossed at 0.45 V and the source node jumped by 300 mV. The node is now named
gn_sense.
