.subckt sherot_driver vdda vssa q qb gp gn

* Each gate may rise only after the other has fallen below the trip of its sense inverter, so one
* switch always conducts. Every edge is slowed into 40 fF to keep the switch source node still.

* gp side, nor of q and gn_sense
xn_gpq gp q vssa vssa sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the gp fall slew
xn_gpx gp gn_sense vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds gp low
xp_gpq f q vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series switch
xp_gpx gp gn_sense f vdda sg13_lv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sets the gp rise slew
xc_gp gp vssa cap_cmim w=3.2u l=8.45u $ 40 fF, evens out the loads, narrow to fit the slice pitch at the area of 5.2u x 5.2u
xp_gpb gp_inv gp vdda vdda sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, low trip
xn_gpb gp_inv gp vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong, low trip
xp_gpd gp_sense gp_inv vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sense buffer
xn_gpd gp_sense gp_inv vssa vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sense buffer
xn_gps gp gp_inv gp_snap vssa sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ last 0.3 V in about 1 ns
xn_gpk gp_snap q vssa vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ snap released while q is low

* gn side, nor of qb and gp_sense
xn_gnq gn qb vssa vssa sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sets the gn fall slew
xn_gnx gn gp_sense vssa vssa sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds gn low
xp_gnq h qb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ series switch
xp_gnx gn gp_sense h vdda sg13_lv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sets the gn rise slew
xc_gn gn vssa cap_cmim w=3.2u l=8.45u $ 40 fF, evens out the loads, narrow to fit the slice pitch at the area of 5.2u x 5.2u
xp_gnb gn_inv gn vdda vdda sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, low trip
xn_gnb gn_inv gn vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ strong, low trip
xp_gnd gn_sense gn_inv vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sense buffer
xn_gnd gn_sense gn_inv vssa vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sense buffer
xn_gns gn gn_inv gn_snap vssa sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ last 0.3 V in about 1 ns
xn_gnk gn_snap qb vssa vssa sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ snap released while qb is low
.ends sherot_driver
