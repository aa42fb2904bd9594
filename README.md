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

Every figure below comes from `signoff run` in the .ci/run of commit bdeacc9 on a clean clone, on transistors
with the core's netlist extracted from its drawn layout (capacitance only) and every other block on its
schematic with estimated wire loads, at the corners of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The latch race holds no core, so its figure is
schematic alone. Rows not built yet are listed in signoff/pending.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| conversion_tt, conversion | convert.max_error_lsb | at most 1.0 LSB | 0.044 LSB | 0.040 LSB | 0.059 LSB |
| full_scale | fullscale.ifs_ua | 61.44 to 66.56 uA | 64.72 uA | 64.87 uA | 64.64 uA |
| linearity | linearity.inl_lsb | at most 0.25 LSB | 0.063 LSB | 0.057 LSB | 0.075 LSB |
| settling | settling.error_lsb | at most 0.5 LSB | 0.0001 LSB | 0.0005 LSB | 0.0005 LSB |
| power_analog | convert.p_analog_uw | at most 180 uW (tt only) | 85.8 uW | | |
| headroom (own row) | headroom.headroom_mv | at least 0 mV | 31.5 mV | 22.8 mV | 30.0 mV |
| crossing (own row) | driver.crossing_v | at most 0.15 V | 0.071 V | 0.057 V | 0.079 V |
| lsb_kick (own row) | driver.lsb_dv_mv | at most 50 mV | 15.3 mV | 13.3 mV | 21.2 mV |
| (printed) | driver.node_dv_mv | 50 mV budget | 10.1 mV | 7.8 mV | 14.2 mV |
| latch_race (own row, slow) | latch_race.margin_ps | at least 0 ps | | 355 ps | |
| finger_mismatch_tt, finger_mismatch_slow (own rows) | array.finger_var, mean of 20 dies | at most 1.0e-4 (tt), 1.44e-4 (slow) | 4.83e-5 | 6.36e-5 | 3.99e-5 (printed) |
| static_sfdr (own row) | array.sfdr_active_dbc, worst of 20 dies | at least 55 dBc | 64.1 dBc | 62.9 dBc | 64.9 dBc |
| die_full_scale (stretch) | array.gain_error_pct, 20 dies | -4 to 4% | 0.52 to 2.46% | 0.63 to 2.94% | 0.47 to 2.20% |
| static_dem_gain (stretch) | array.dem_gain_db, median of 20 dies | at least 6 dB | 3.57 dB (5 dies reach 6 dB) | 3.57 dB (5) | 3.30 dB (4) |
| core_current (sherot_core.toml, own row) | core.core_ua | 60.48 to 65.52 uA | 63.71 uA | 63.86 uA | 63.63 uA |

The headroom figure is the least of two margins: every finger's source and cascode (74.7, 64.8 and 81.6 mV at
tt, slow and fast) and the bias's reference pair (31.5, 22.8 and 30.0 mV), which binds. The full scale sits 1.1
to 1.4% above 64 uA. The reference pair's source runs with about 45 mV less drain voltage than a core finger's,
and the 100 MOhm of the bench reference adds about 0.3%. The power at slow and fast is printed by the same
bench, while the limit applies at tt alone.

The array rows come from 20 mismatch samples at each corner, with the kit's mismatch models on every device of
the extracted core, the bias and the low cells. The static SFDR is computed
from each die's 17 unit currents by the selection rule for the specification's tone (-1 dBFS, 193 cycles in
4096 samples). With rotation held, the worst die reads 59.2 dBc. The median gain of the rotation over held
rotation is 3.3 to 3.6 dB, and 4 or 5 dies of 20 gain 6 dB or more, short of the dem_gain stretch row, as the
design review expects. The spurs, agreement and flow rows wait for the benches of the real-number model and for
the routed logic.

The corner crossings (doc/crossings.rst, `make crossings`, commit ad061a6) met every figure at 15 crossings.

![Settled samples of the convert bench at tt](doc/convert_tt.png)

The plot is made by `make convert` from the convert bench at tt. The one shown was drawn by the same plot
code from the samples of the CI run of commit bdeacc9 (extracted core).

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

Each bench's CPU time at tt, run alone on one thread with `signoff sim signoff/sherot.toml BENCH --corner tt` on
an idle machine (hand runs of commit bdeacc9 with the extracted core): ngspice's analysis time, and the CPU
time of the whole `signoff sim` process, which adds the extraction of the core and the post script.

| Bench | Runs in CI | Analysis (s) | Process (s) |
|---|---|---|---|
| convert | tt, slow, fast | 199 | 205 |
| linearity | tt, slow, fast | 386 (650 at slow) | 390 (656 at slow) |
| fullscale | tt, slow, fast, and three more for the fault crossed_top_unit | 24 | 27 |
| settling | tt, slow, fast | 36 | 39 |
| headroom | tt, slow, fast | 42 | 46 |
| driver | tt, slow, fast | 13 | 16 |
| latch_race | slow | 31 (at slow) | 32 (at slow) |
| array | 20 samples at each of tt, slow and fast | 3.9 a sample | 4.7 a sample |
| core (sherot_core.toml) | tt, slow, fast, with DRC, LVS and the fault fault_layout_trunk | under 1 | the whole configuration took 16 s of wall time in CI |

Summed over every bench, corner, sample and fault, ngspice's analysis time in the CI run of commit bdeacc9 was
3,000 s (50 minutes), with up to 8 processes sharing the 8 cores, so a 2-core machine needs about 25 minutes
plus the longest single run. The whole .ci/run took 769 s (12.8 minutes) on 8 cores.

The linearity bench at slow takes 650 CPU-seconds run alone, over its budget of 600. A looser charge tolerance
(1e-11 and 4e-12) and holds of 45 ns in place of 55 ns did not cut it (706, 721 and 684 s, hand runs at slow):
the cost lies in the 511 transitions rather than in the holds. signoff/pending lists it.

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
| Icarus Verilog 13 | the logic bench: the logic with the real-number model |
| KLayout with its Python module | the core's layout script with the kit's PCells, and the picture of the core |
| Magic and netgen | extraction and LVS of the core, run by signoff |
| Python 3.11 with NumPy and pytest | measurement code (python/sherot) and its tests; matplotlib for the plot of `make convert` |
| OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and OpenROAD | the logic's synthesis, place and route on the kit's standard cells (flow bench, `make flow`), and OpenSTA for its timing and power |
| IHP SG13G2 in $PDK_ROOT | device models and PCells |

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one SPICE subcircuit for each analog block, the retiming group sherot_retiming.spice and the analog top sherot_analog.spice |
| layout/ | the core's KLayout script and its picture script |
| rtl/ | the logic (sherot_logic.sv) and its d_cosim wrapper (sherot_cosim.sv) |
| bench/ | ngspice testbench decks and their includes, and the logic bench |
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
| flow | rtl/sherot_logic.sv through the kit's stock OpenROAD-flow-scripts flow (flow/config.mk, flow/constraint.sdc) in build/flow, run once for all corners. OpenSTA times the routed design with its extracted parasitics at the slow and the fast Liberty, each alone, under the SDC's 5% derate. It reports the power at the typical Liberty, with each code bit's toggle rate and duty taken from the full-scale tone of 193 cycles in 4096 samples, and dem_en and rst_n high | drc_violations, setup_slack_ns, hold_slack_ns and earliest_output_ns (worst of both corners, with each corner's own beside it), power_uw (python/sherot/flow.py, which fails where an output moves under 0.5 ns after the falling edge) |
| logic (Icarus) | reset with unknown code and dem_en, then every code 0 to 511 with rotation active and again with it held, one code a period | failures (codes whose selection or settled model output is wrong, and reset checks whose selection is not all zero), reset_unknowns (unknown output bits under and just after reset) |
| core (sherot_core.toml) | the core alone with its gates from bench sources through 1 kOhm, the bias and load around it, all units to outp then to outn, as operating points | core_ua |

The logic bench, bench/sherot_logic_bench.sv, is a self-checking SystemVerilog testbench that signoff runs
through Icarus (`iverilog -g2012`, `vvp -n`). It drives rtl/sherot_logic.sv and feeds its selection to the
real-number model, which reads tests/cases/logic_equal_units.txt: equal units, loads of 4 kOhm, an output
resistance of 1e15 Ohm, a time constant of 2 ns and a delay of 1 ns. Just after each falling edge it checks the
count of units in each segment and the whole seven-unit pattern of both rings against the rotation rule, which
it computes on its own. Just before the second rising edge after the register took the code, it checks that
(vout / (4000 x 125 nA) + 511) / 2 equals the code within 1e-3 LSB. The reset test holds code and dem_en at x,
counts unknown output bits on a named 17-bit vector (Icarus's `$isunknown` is unreliable on a concatenation),
and stops with an error if the outputs are not unknown before reset, since the count could then see nothing.
A missing or short parameter file, or a check that did not run its full count, ends the run with `$fatal` and
no figure.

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
