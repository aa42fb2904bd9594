.subckt sherot_load vssa outp outn
* Each load is two series segments, drawn A B B A with a dummy at each end. Every segment carries its own
* two contact heads (35 ohm together at w=2u), so the segments total 30.42 um against 30.7 um for one body.
xload_p0 outp p_join vssa rppd w=2u l=15.21u b=0 $ 2 kohm, half of the p load
xload_p1 p_join vssa vssa rppd w=2u l=15.21u b=0 $ 2 kohm, half of the p load
xload_n0 outn n_join vssa rppd w=2u l=15.21u b=0 $ 2 kohm, half of the n load
xload_n1 n_join vssa vssa rppd w=2u l=15.21u b=0 $ 2 kohm, half of the n load
.ends
