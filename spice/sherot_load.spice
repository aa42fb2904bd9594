.subckt sherot_load vssa outp outn
* Each load is two series segments, drawn A B B A with a dummy at each end. Every segment carries its own
* two contact heads (17 ohm together at w=4u), so the segments are 0.14 um shorter than half of one 4 kohm body.
xload_p0 outp p_join vssa rppd w=4u l=30.59u b=0 $ 2 kohm, 4 um wide so the pair matches within 0.5%
xload_p1 p_join vssa vssa rppd w=4u l=30.59u b=0 $ 2 kohm, 4 um wide so the pair matches within 0.5%
xload_n0 outn n_join vssa rppd w=4u l=30.59u b=0 $ 2 kohm, 4 um wide so the pair matches within 0.5%
xload_n1 n_join vssa vssa rppd w=4u l=30.59u b=0 $ 2 kohm, 4 um wide so the pair matches within 0.5%
.ends
