.subckt sherot_clkbuf vdda vssa clk ck ckb

* The pass gate stands in for the first inverter of the ck path, so ck and ckb
* leave in step without a third stage.

* ck, two inversions
xp_a n1 clk vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fanout 3 into the final stage
xn_a n1 clk vssa vssa sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fanout 3 into the final stage
xp_ck ck n1 vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 17 latches and trunk
xn_ck ck n1 vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 17 latches and trunk

* ckb, pass gate then one inversion
xn_tg clk vdda n2 vssa sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ delay of the first inverter
xp_tg clk vssa n2 vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ delay of the first inverter
xp_ckb ckb n2 vdda vdda sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 17 latches and trunk
xn_ckb ckb n2 vssa vssa sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 17 latches and trunk

* skew trim
xp_x1 ckb ck vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, pulls the edges together
xn_x1 ckb ck vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, pulls the edges together
xp_x2 ck ckb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, pulls the edges together
xn_x2 ck ckb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, pulls the edges together
.ends sherot_clkbuf
