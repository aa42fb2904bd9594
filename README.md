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
sherot_retiming: 17 x sherot_latch (transparent while clk is high) <-- sherot_clkbuf <-- clk
                 17 x sherot_driver (low crossing) --> gp/gn pairs
   v
sherot_core (7 x 8 uA, 7 x 1 uA, drawn) + sherot_lsb (500, 250, 125 nA) <-- vbp, vbpc <-- sherot_bias <-- iref (2 uA)
   v
outp, outn --> sherot_load (2 x 4 kOhm rppd to vssa) --> next stage (1 pF each, in the testbench)
```

The bias is a wide-swing cascode mirror of the 2 uA reference. Its reference pair is two replicas of a unit
finger, and the reference cascode takes a gate 47 mV above the core's cascode gate (vbpc_ref), so that both
devices of the pair stay saturated at every corner. The bias holds one local loop (vbp, copy, sink, vbpc,
reference cascode) with a DC loop gain of -30.7 dB at tt, -28.5 dB at slow and -32.1 dB at fast (one
loop-breaking .ac run at each corner, by hand, on the schematic), so it needs neither compensation nor start-up.

## Results

@RESULTS_INTRO@

@RESULTS_TABLE@

@RESULTS_NOTES@

![Settled samples of the convert bench at tt](doc/convert_tt.png)

The plot is made by `make convert` from the convert bench at tt.

## Drawn core

The core (the 7 top and 7 middle units with their switch pairs) is drawn by layout/sherot_core.py from the
kit's PCells (`make layout`, which writes build/gds/sherot_core.gds). It measures 63.9 x 63.3 um, 4046 um2. The
63 unit fingers and one dummy stand in an 8 x 8 common-centroid array inside a ring of 36 dummy fingers. Each top
unit holds one finger in every row, placed point-symmetric about the array's centre, and the seven middle
fingers stand in the two centre columns. The 14 switch pairs sit in a row below the array, each in its own n-well
tied to its source node and drawn at least 1.8 um from every other well, which the script checks because the
kit's DRC deck does not. Each finger's mid node is labelled with its schematic name, so that the headroom bench
can probe it on the extracted netlist.

![The drawn core](doc/sherot_core.png)

signoff/sherot_core.toml signs the core off alone: DRC, LVS, extraction, and the row core_current (all 14 units
to outp less all to outn, 60.48 to 65.52 uA, the project's own row). In signoff/sherot.toml the core has its
layout, so every bench that includes it simulates its extracted netlist (capacitance only).

## CPU time

@CPU@

## Running

The main job runs the convert bench at the typical corner and plots its settled samples against the fitted
line (doc/convert_tt.png). It checks for NumPy and matplotlib first and installs them where they are missing:

    make convert

The tests run the Python tests, then `signoff run` on every configuration in signoff/:

    make test

`.ci/run` installs what the tests use, builds everything from source (`make all`: the logic's Verilator model
and the core's GDS) and runs `make test`.

`make crossings` runs each block's shortest bench once at the corner crossings that the supply and
temperature ranges allow, outside CI, and writes doc/crossings.rst.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, which this project needs: runs the benches at every corner, checks the drawn core (DRC, LVS, extraction) and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every transistor bench, with the kit's PSP models through OSDI |
| Verilator | the logic, compiled by ngspice's vlnggen for d_cosim |
| KLayout with its Python module | the core's layout script with the kit's PCells, and the picture of the core |
| Magic and netgen | extraction and LVS of the core, run by signoff |
| Python 3.11 with NumPy and pytest | measurement code (python/sherot) and its tests; matplotlib for the plot of `make convert` |
| IHP SG13G2 in $PDK_ROOT | device models and PCells |

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one SPICE subcircuit for each analog block, the retiming group sherot_retiming.spice and the analog top sherot_analog.spice |
| layout/ | the core's KLayout script and its picture script |
| rtl/ | the logic (sherot_logic.sv) and its d_cosim wrapper (sherot_cosim.sv) |
| bench/ | ngspice testbench decks and their includes |
| python/sherot/ | stimulus, line fit, INL, SFDR, unit figures, record checks and the crossings run |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | sherot.toml, the locked limits sherot.limits.toml, sherot_core.toml, and the open items in pending |
| doc/ | design review table, corner crossings (generated), notes on design failures, plots |

## Benches

The benches are plain ngspice decks in bench/. The whole-circuit benches (convert, fullscale and settling)
include bench/whole.inc, which places the analog top, the logic in d_cosim, the load and the 1 pF next-stage
capacitors (kit cap_cmim). The load is placed beside the analog top rather than inside it, so that a bench can
read the current into the outp load with ngspice's `.probe`. The logic drives the latch inputs through dac
bridges with 0.2 ns edges, 0.5 ns after each falling clock edge at every corner, and 2 kOhm in series. The clock
reaches the IP through 50 Ohm with 0.2 ns edges, and the code pins through 50 Ohm with 1 ns edges. Every deck
that holds the bias feeds iref from a bench reference of 2 uA with 100 MOhm of source impedance and 2 pF of pin
capacitance. No deck probes a device inside the core, and the headroom bench places the core at its top level
so that its nets keep their names after extraction.

| Bench | Stimulus | Figures |
|---|---|---|
| convert | 128 samples of round(255.5 + 255.5 sin(2 pi 7 k / 128)), rotation active, each sample read 240 ns after the rising edge that applies it | max_error_lsb (post script python/sherot/measure.py), p_analog_uw (vdda power over the 128 periods) |
| fullscale | code 0, then 511, three periods each | ifs_ua = (I(outp) at 511 - I(outp) at 0) x 512/511 |
| settling | steps 0 to 511 and 511 to 0 | error_lsb 100 ns after each rising edge |
| headroom | retiming, bias, core and low cells at the top level; every select line steps 0 to 1 to 0 through 2 kOhm, so the switches move on two rising edges | headroom_mv: least Vsd - Vdsat over every finger's source (vdda to its mid node) and cascode (mid node to the unit's source node), against the saturation voltages of the bias's replica finger, and over the reference pair, from 100 ns before the first step to the end |
| linearity | all 512 codes at rotation zero in Gray order, latches held transparent, select lines driven through 2 kOhm; each code held until the output settles (55 ns, plus 5 ns for each bit position of the bit that moved) and sampled at the close of its hold, in one ngspice process | inl_lsb (differential, endpoint; post script python/sherot/measure.py) |
| driver | one latch driving top unit 0 and the three low cells through drivers of their own, both edges | crossing_v (level where gp and gn cross), node_dv_mv (excursion of top unit 0's source node), lsb_dv_mv (largest excursion of a low cell's source node) |
| latch_race | one latch with 16 more as clock load and a driver as its load; data to 1.32 V through 2 kOhm with 0.2 ns edges, rising after one falling clock edge and falling after the next, its delay stepped down from 0.6 ns in 100, 20 and 5 ps to the first miss | margin_ps (0.2 ns less the earliest delay still held) |
| array | bias, core, low cells and load at the top level; hold 0 with every unit on outn, then each of the 17 units alone on outp for 150 ns, gates through 2 kOhm with 1 ns edges | finger_var, gain_error_pct, sfdr_active_dbc, sfdr_held_dbc and dem_gain_db (post script python/sherot/units.py; static SFDR of the die's currents by the selection rule, -1 dBFS, 193 cycles in 4096 samples) |
| core (sherot_core.toml) | the core alone with its gates from bench sources through 1 kOhm, the bias and load around it, all units to outp then to outn, as operating points | core_ua |

The stimulus of the convert bench, bench/convert_codes.inc, is generated by `make bench/convert_codes.inc`
(python/sherot/stimulus.py) and committed; so is the linearity bench's, bench/linearity_codes.inc, by
`make bench/linearity_codes.inc` (python/sherot/staircase.py).

The plan gives the linearity bench as operating points. Solved as a DC sweep, the driver's regenerative
break-before-make loop folds the transfer, most codes fell back to gmin stepping and the slow corner took over
90 minutes. The design failure note "Linearity sweep over its time limit" gives the runs, and the charge
tolerance that the linearity and convert decks use.

## Open items

signoff/pending lists every row, cell and fault of the specification that is not met or not built yet, each
with its reason, and CI prints it. Design failures met so far, with their causes and fixes, are in
doc/failures/. The design review table is doc/design_review.rst, and the corner crossings are in
doc/crossings.rst.
