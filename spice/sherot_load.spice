.subckt sherot_load vssa outp outn
xload_p outp vssa vssa rppd w=2u l=30.7u b=0 $ 4 kohm, wide for matching
xload_n outn vssa vssa rppd w=2u l=30.7u b=0 $ 4 kohm, wide for matching
.ends
