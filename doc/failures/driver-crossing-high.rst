Crossing too high with slow NOR gates
=====================================

Once the edges were slowed, the gates crossed at 0.10 to 0.14 V and the source node rose by 57 to 82 mV. The
other gate was released while the falling gate was still at 0.35 to 0.5 V, and the falling gate had a long
exponential tail. A low-trip sense inverter on each gate now releases the other gate only below about 0.35 V, and
a snap device takes the falling gate through its last 0.3 V in about 1 ns. The crossing is 0.05 to 0.09 V at the
three corners (driver bench, schematic, hand runs).
