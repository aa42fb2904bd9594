# Sherot

Sherot is a 9-bit, 4 MS/s current-steering transmit DAC for the baseband of a narrowband IoT sensor-node radio,
on the sg13_lv devices of IHP SG13G2 at 1.2 V. It steers 63.875 uA of cascoded PMOS current between two
4 kOhm rppd loads, in segments of 3+3+3 bits. The two upper segments use lightweight dynamic element matching
(LW-DEM): each segment's seven units stand on a ring whose start is rotated modulo 7 by lower bits of the same
code (B2 to B0 rotate the middle segment, B5 to B3 the top segment), so the converter needs two barrel shifters
and no pseudo-random generator. The three lowest bits stay binary.

```
code[8:0], dem_en, rst_n
   |
sherot_logic: register on the falling edge of clk, rotation encoder, two 7-unit rotators
   | sel_top[6:0]  sel_mid[6:0]  sel_lsb[2:0]
   v
17 x sherot_latch (transparent while clk is high) <-- sherot_clkbuf <-- clk
   v
17 x sherot_driver (low crossing) --> gp/gn pairs
   v
sherot_core (7 x 8 uA, 7 x 1 uA) + sherot_lsb (500, 250, 125 nA) <-- vbp, vbpc <-- sherot_bias <-- iref (2 uA)
   v
outp, outn --> sherot_load (2 x 4 kOhm rppd to vssa) --> next stage (1 pF each, in the testbench)
```

## Results

RESULTS_TABLE

## Running

The main job runs the convert bench at the typical corner and plots its settled samples against the fitted
line (doc/convert_tt.png):

    make convert

The tests run the Python tests, then `signoff run` on every configuration in signoff/:

    make test

`.ci/run` installs what the tests use, builds everything from source (`make all`) and runs `make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs the benches at every corner and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every transistor bench, with the kit's PSP models through OSDI |
| Verilator | the logic, compiled by ngspice's vlnggen for d_cosim |
| Python 3.11 with NumPy and pytest | measurement code (python/sherot) and its tests; matplotlib for the plot of `make convert` |
| IHP SG13G2 in $PDK_ROOT | device models |

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one SPICE subcircuit for each analog block, and the analog top sherot_analog.spice |
| rtl/ | the logic (sherot_logic.sv) and its d_cosim wrapper (sherot_cosim.sv) |
| bench/ | ngspice testbench decks and their includes |
| python/sherot/ | stimulus, line fit, INL and record checks used by the benches' post scripts |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults/ |
| signoff/ | sherot.toml, the locked limits sherot.limits.toml, and the open items in pending |
| doc/ | design review table and notes on design failures |
