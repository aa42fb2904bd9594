sherot load: value and match of the two output loads at half of full scale
.param vdd=1.2
.include ../spice/sherot_load.spice

* 32 uA into each side, each from 10 Mohm of source impedance
iload_p 0 outp 32u
rsource_p outp 0 10meg
iload_n 0 outn 32u
rsource_n outn 0 10meg
xload 0 outp outn sherot_load

* next stage
xnext_p outp 0 cap_cmim w=25.8u l=25.8u
xnext_n outn 0 cap_cmim w=25.8u l=25.8u

.save v(outp) v(outn)

.control
op
* the load current is the source current less the share of the source impedance
let load_p_ohm = v(outp) / (32e-6 - v(outp) / 10e6)
let load_n_ohm = v(outn) / (32e-6 - v(outn) / 10e6)
let load_match_pct = 100 * abs(load_p_ohm / load_n_ohm - 1)
let load_ohm = load_p_ohm
if abs(load_n_ohm - 4000) > abs(load_p_ohm - 4000)
  let load_ohm = load_n_ohm
end
print load_p_ohm load_n_ohm load_ohm load_match_pct
.endc
.end
