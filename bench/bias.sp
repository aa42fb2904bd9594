sherot bias: current of one bench finger on the bias's vbp and vbpc
.param vdd=1.2
.include ../spice/sherot_bias.spice

vdda vdda 0 {vdd}

* reference pin: 2 uA source, 100 Meg and 2 pF at the pin
iref iref 0 2u
rref iref 0 100meg
cref iref 0 2p
xbias vdda 0 iref vbp vbpc sherot_bias

* one finger of the core, with its drain held where the core's switch source node sits
xsource finger_mid vbp vdda vdda sg13_lv_pmos w=4u l=3.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascode finger_drain vbpc finger_mid vdda sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vdrain finger_drain 0 0.6

.save i(vdrain)

.control
* the bias settles within a few hundred ns, so the last microsecond is flat
tran 10n 3u
meas tran finger_early avg i(vdrain) from=1u to=2u
meas tran finger_late avg i(vdrain) from=2u to=3u
let finger_ua = 1e6 * finger_late
let finger_drift_ua = 1e6 * (finger_late - finger_early)
print finger_ua finger_drift_ua
.endc
.end
