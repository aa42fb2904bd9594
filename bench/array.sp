sherot array: every unit of one die steered alone to outp in turn, read as the current into the outp load
.param vdd=1.2 hold=150n edge=1n
.include ../spice/sherot_bias.spice
.include ../spice/sherot_core.spice
.include ../spice/sherot_lsb.spice
.include ../spice/sherot_load.spice

* supply
vdda vdda 0 {vdd}

* bench reference, 100 Mohm and 2 pF pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p

* current cells
xbias vdda 0 iref vbp vbpc sherot_bias
xcore vdda vbp vbpc outp outn
+ gp_top0 gp_top1 gp_top2 gp_top3 gp_top4 gp_top5 gp_top6
+ gn_top0 gn_top1 gn_top2 gn_top3 gn_top4 gn_top5 gn_top6
+ gp_mid0 gp_mid1 gp_mid2 gp_mid3 gp_mid4 gp_mid5 gp_mid6
+ gn_mid0 gn_mid1 gn_mid2 gn_mid3 gn_mid4 gn_mid5 gn_mid6 sherot_core
xlsb vdda vbp vbpc outp outn gp_lsb0 gp_lsb1 gp_lsb2 gn_lsb0 gn_lsb1 gn_lsb2 sherot_lsb

* load and next stage
.probe i(xload,2)
xload 0 outp outn sherot_load
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

* Hold 0 has every unit on outn. Unit k steers to outp through hold k alone; the gate that turns a switch on
* moves first, so one switch of each pair always conducts.
.subckt steer gp gn hold_number=1
vp p 0 pwl(0 {vdd} {hold_number*hold} {vdd} {hold_number*hold+edge} 0
+ {(hold_number+1)*hold+edge} 0 {(hold_number+1)*hold+2*edge} {vdd})
rp p gp 2k
vn n 0 pwl(0 0 {hold_number*hold+edge} 0 {hold_number*hold+2*edge} {vdd}
+ {(hold_number+1)*hold} {vdd} {(hold_number+1)*hold+edge} 0)
rn n gn 2k
.ends

* unit order: 125, 250 and 500 nA cells, middle units, top units
xsteer_lsb0 gp_lsb0 gn_lsb0 steer hold_number=1
xsteer_lsb1 gp_lsb1 gn_lsb1 steer hold_number=2
xsteer_lsb2 gp_lsb2 gn_lsb2 steer hold_number=3
xsteer_mid0 gp_mid0 gn_mid0 steer hold_number=4
xsteer_mid1 gp_mid1 gn_mid1 steer hold_number=5
xsteer_mid2 gp_mid2 gn_mid2 steer hold_number=6
xsteer_mid3 gp_mid3 gn_mid3 steer hold_number=7
xsteer_mid4 gp_mid4 gn_mid4 steer hold_number=8
xsteer_mid5 gp_mid5 gn_mid5 steer hold_number=9
xsteer_mid6 gp_mid6 gn_mid6 steer hold_number=10
xsteer_top0 gp_top0 gn_top0 steer hold_number=11
xsteer_top1 gp_top1 gn_top1 steer hold_number=12
xsteer_top2 gp_top2 gn_top2 steer hold_number=13
xsteer_top3 gp_top3 gn_top3 steer hold_number=14
xsteer_top4 gp_top4 gn_top4 steer hold_number=15
xsteer_top5 gp_top5 gn_top5 steer hold_number=16
xsteer_top6 gp_top6 gn_top6 steer hold_number=17

* Each unit is read at the close of its hold (python3 -m sherot.units). Against 400 ns holds at tt, a 150 ns
* hold reads the top units within 0.1 nA and the middle units within 2 pA.
.control
save i(xload:outp)
tran 10n 2700n
wrdata wave.txt i(xload:outp)
rusage time
.endc
.end
