sherot lsb: weight of each low cell against a bench finger
.param vdd=1.2
.include ../spice/sherot_bias.spice

vdda vdda 0 {vdd}

* reference pin: 2 uA source, 100 Meg and 2 pF at the pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p
xbias vdda 0 iref vbp vbpc sherot_bias

* bench finger with its own switch, held on
xfinger_source finger_mid vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfinger_cascode finger_drain vbpc finger_mid vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfinger_switch finger_out finger_gate finger_drain finger_drain sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
vfinger_gate finger_gate_source 0 0
rfinger_gate finger_gate_source finger_gate 2k
vfinger finger_out 0 0.15

* outputs held near the middle of their swing
voutp outp 0 0.15
voutn outn 0 0.15

* every cell to outn for 2 us, then cell 0, 1 and 2 to outp in turn, 2 us each
vgp0 gp0_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd})
vgn0 gn0_source 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
vgp1 gp1_source 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd})
vgn1 gn1_source 0 pwl(0 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0)
vgp2 gp2_source 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
vgn2 gn2_source 0 pwl(0 0 6u 0 6.001u {vdd})
rgp0 gp0_source gp0 2k
rgn0 gn0_source gn0 2k
rgp1 gp1_source gp1 2k
rgn1 gn1_source gn1 2k
rgp2 gp2_source gp2 2k
rgn2 gn2_source gn2 2k

xlsb vdda vbp vbpc outp outn gp0 gp1 gp2 gn0 gn1 gn2 sherot_lsb

.control
set num_threads=1
save i(voutp) i(vfinger)
tran 2n 8u

* averages over the settled part of each phase
meas tran off_outp avg i(voutp) from=1u to=1.9u
meas tran on0_outp avg i(voutp) from=3u to=3.9u
meas tran on1_outp avg i(voutp) from=5u to=5.9u
meas tran on2_outp avg i(voutp) from=7u to=7.9u
meas tran finger0 avg i(vfinger) from=3u to=3.9u
meas tran finger1 avg i(vfinger) from=5u to=5.9u
meas tran finger2 avg i(vfinger) from=7u to=7.9u

let finger_na = 1e9 * (finger0 + finger1 + finger2) / 3
let cell0_lsb = (on0_outp - off_outp) / (finger0 / 8)
let cell1_lsb = (on1_outp - off_outp) / (finger1 / 8)
let cell2_lsb = (on2_outp - off_outp) / (finger2 / 8)
let cell0_error_lsb = cell0_lsb - 1
let cell1_error_lsb = cell1_lsb - 2
let cell2_error_lsb = cell2_lsb - 4
compose errors values $&cell0_error_lsb $&cell1_error_lsb $&cell2_error_lsb
let lsb_error_lsb = vecmax(abs(errors))
print finger_na cell0_lsb cell1_lsb cell2_lsb
print cell0_error_lsb cell1_error_lsb cell2_error_lsb lsb_error_lsb
.endc

.end
