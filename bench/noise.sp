sherot noise: output noise of the bias, core, low cells and load at mid-scale and full scale
.param vdd=1.2
.include ../spice/sherot_bias.spice
.include ../spice/sherot_load.spice

* .noise stops under KLU, so the deck sets the sparse solver itself
.option sparse
.csparam high={vdd}

vdda vdda 0 {vdd}

* bench reference: 2 uA with 100 Mohm of source impedance and 2 pF of pin
iref iref 0 dc 2u ac 1
rref iref 0 100meg
cref iref 0 2p
xbias vdda 0 iref vbp vbpc sherot_bias

* switch gates, code 0 to start: top units 0 to 3 in one group, every other unit in the other
vgp_top gp_top 0 {vdd}
vgn_top gn_top 0 0
vgp_rest gp_rest 0 {vdd}
vgn_rest gn_rest 0 0

xcore vdda vbp vbpc outp outn
+ gp_top gp_top gp_top gp_top gp_rest gp_rest gp_rest
+ gn_top gn_top gn_top gn_top gn_rest gn_rest gn_rest
+ gp_rest gp_rest gp_rest gp_rest gp_rest gp_rest gp_rest
+ gn_rest gn_rest gn_rest gn_rest gn_rest gn_rest gn_rest
+ sherot_core
xlsb vdda vbp vbpc outp outn gp_rest gp_rest gp_rest gn_rest gn_rest gn_rest sherot_lsb
xload 0 outp outn sherot_load

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

.control
* lsb from codes 0 and 511
op
let zero = v(outp) - v(outn)
alter vgp_top dc = 0
alter vgn_top dc = $&high
alter vgp_rest dc = 0
alter vgn_rest dc = $&high
op
let lsb_mv = 1e3 * (v(outp) - v(outn) - op1.zero) / 511
let quantisation_uv = 1e3 * lsb_mv / sqrt(12)
let quantisation_nv = 1e3 * quantisation_uv / sqrt(2e6)
print lsb_mv quantisation_uv quantisation_nv

* full scale, code 511; the trailing 1 keeps each generator's integrated share
noise v(outp,outn) iref dec 20 1k 2meg 1
print all > noise_full.txt
let noise_full_uv = 1e6 * onoise_total
print noise_full_uv

* mid-scale, code 256: top units 0 to 3 to outp
alter vgp_rest dc = $&high
alter vgn_rest dc = 0
noise v(outp,outn) iref dec 20 1k 2meg 1
print all > noise_mid.txt
let noise_uv = 1e6 * onoise_total
let noise_to_quantisation_db = 20 * log10(noise_uv / op2.quantisation_uv)
print noise_uv noise_to_quantisation_db
noise v(outp,outn) iref lin 1 100k 100k
let density_nv = 1e9 * onoise_spectrum
print density_nv
rusage time
.endc

.end
