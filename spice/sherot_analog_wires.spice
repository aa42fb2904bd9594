.subckt sherot_analog_wires vdda vssa vbp vbpc outp outn

* The wiring that the macro adds beyond its leaves' own extraction, from the macro's extraction at tt: the
* outputs' lines to the load and the bias lines to the core, coupling over 1 fF kept and the rest to vssa.
cw_outs outp outn 3.9f
cw_outp outp vssa 1.6f
cw_outn outn vssa 1.6f
cw_bias vbp vbpc 5.8f
cw_vbp vbp vdda 3.9f
cw_vbp_ground vbp vssa 2.9f
cw_vbpc vbpc vdda 8.3f
cw_vbpc_ground vbpc vssa 1.1f

.ends sherot_analog_wires
