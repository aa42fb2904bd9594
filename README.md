# Sherot

Sherot is a 9-bit, 4 MS/s current-steering transmit DAC for the baseband of a narrowband IoT sensor-node radio,
on the sg13_lv devices of IHP SG13G2 at 1.2 V. It steers 63.875 uA of cascoded PMOS current between two
4 kOhm rppd loads, in segments of 3+3+3 bits. The two upper segments use lightweight dynamic element matching
(LW-DEM): each segment's seven units stand on a ring whose start is rotated modulo 7 by lower bits of the same
code (B2 to B0 rotate the middle segment, B5 to B3 the top segment), so the converter needs two barrel shifters
and no pseudo-random generator. The three lowest bits stay binary. A second mode, accumulated rotation
(dem_acc high), turns each ring by the running sum modulo 7 of the same bits, so the selection depends on the
code's history and the units' mismatch spreads into the noise floor. Its cost is idle tones at multiples of fs/7
for a constant code.

```
code[8:0], dem_en, dem_acc, rst_n
   |
sherot_logic: register on the falling edge of clk, rotation encoder, two 7-unit rotators
   | sel_top[6:0]  sel_mid[6:0]  sel_lsb[2:0]
   v
sherot_macro (drawn, 125.6 x 114.1 um)
  sherot_analog
    sherot_bias <-- iref (2 uA); vbp, vbpc to the channel
    sherot_channel
      sherot_retiming: 17 x sherot_latch (transparent while clk is high) <-- sherot_clkbuf <-- clk
                       17 x sherot_driver (low crossing) --> gp/gn pairs
      sherot_core (7 x 8 uA, 7 x 1 uA) + sherot_lsb (500, 250, 125 nA)
  sherot_load (2 x 4 kOhm rppd to vssa)
   v
outp, outn --> next stage (1 pF each, in the testbench)
```

The I/Q pair, sherot_iq, places one bias and two channels (i and q) with their own loads, logic instances and
codes. The channels share iref, clk and the bias lines.

```
code_i[8:0] --> sherot_logic --> sel_*_i --+
code_q[8:0] --> sherot_logic --> sel_*_q --+--> sherot_iq_macro (drawn, 126.8 x 214.9 um)
                                                  sherot_iq
                                                    sherot_bias <-- iref; vbp, vbpc to both channels
                                                    sherot_channel i --> outp_i, outn_i
                                                    sherot_channel q --> outp_q, outn_q
                                                  sherot_load i, sherot_load q
```

Every analog leaf (sherot_bias, sherot_core, sherot_lsb, sherot_latch, sherot_driver, sherot_clkbuf and
sherot_load) is drawn, and the leaves are placed into one analog macro, sherot_macro, which passes DRC and LVS
as a whole and comes with an abstract LEF view for place and route. The benches simulate the netlists extracted
from the leaves' layouts. The retiming, the channel and the analog top stay schematics that place the leaves,
and the loads of the wires between the leaves in them are taken from the macro's extraction. The macro's own
configuration simulates its flat extraction.

The bias is a wide-swing cascode mirror of the 2 uA reference. Its reference pair is two replicas of a unit
finger, and the reference cascode takes a gate about 50 mV above the core's cascode gate (vbpc_ref, from a
45.8 kOhm rppd in three segments), so that both devices of the pair stay saturated at every corner. The copy
finger is drawn whole, with its cascode's gate on vssa. The bias holds one local loop (vbp, copy, sink, vbpc,
reference cascode) with a DC loop gain of -30.6 dB at tt, -28.4 dB at slow and -32.0 dB at fast (one
loop-breaking .ac run at each corner, by hand, on the bias's present schematic), so it needs neither
compensation nor start-up.

The real-number model, model/sherot_model.sv, turns the logic's selection into the differential output from
each die's unit currents, both loads, an output resistance and one settling pole, all taken from block runs on
transistors at the same corner and mismatch seed. It carries the long records: the spurs at 4096 samples for 20
dies at each corner. The datasheet is doc/datasheet.rst.

## Results

Every figure below comes from `signoff run` in the .ci/run of commit 6829756 on a clean clone, which ended in
SIGNOFF PASS for every configuration but signoff/sherot.toml, which ended in SIGNOFF OPEN with the idle_tone row
open (see Open items). The analog figures equal those of the CI run of commit 3d4281a, before the accumulated
rotation was added, which ended in SIGNOFF PASS for every configuration. Transistor figures are on the netlists extracted from the drawn layouts of
every analog leaf (capacitance only), with the retiming, the channel and the analog top on their schematics and
the loads of the wires between the leaves from the macro's extraction ("extracted" below). The macro's own row
is on its flat extraction ("extracted macro"). Model figures come from the real-number model,
whose parameters come from each die's block runs on the extracted leaves. The corners are those of the locked
limits: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). A
model row with 20 dies gives the worst die, each die drawn with its own mismatch seed. The datasheet,
doc/datasheet.rst, gives the same figures as a reference manual.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| conversion_tt, conversion | convert.max_error_lsb | at most 1.0 LSB | 0.044 LSB | 0.040 LSB | 0.058 LSB | extracted |
| spurs | model.sfdr_dbc, worst of 20 dies | at least 55 dBc | 63.63 dBc | 62.65 dBc | 64.31 dBc | model |
| full_scale | fullscale.ifs_ua | 61.44 to 66.56 uA | 64.72 uA | 64.88 uA | 64.64 uA | extracted |
| linearity | linearity.inl_lsb | at most 0.25 LSB | 0.062 LSB | 0.056 LSB | 0.074 LSB | extracted |
| settling | settling.error_lsb | at most 0.5 LSB | 0.0024 LSB | 0.0053 LSB | 0.0020 LSB | extracted |
| power_analog | convert.p_analog_uw | at most 180 uW (tt only) | 86.6 uW | | | extracted |
| logic_power (stretch, no limit) | flow.power_uw, accumulated rotation on | | 19.38 uW | | | routed logic, OpenSTA at typical |
| power_total_uw (goal) | power_analog + logic_power | at most 200 uW | 106.0 uW | | | sum |
| agreement | agreement.rms_error_lsb | at most 0.5 LSB (tt only) | 0.0141 LSB | | | model against extracted |
| logic_bench | logic.failures | 0 | 0 | | | RTL in Icarus |
| logic_reset | logic.reset_unknowns | 0 | 0 | | | RTL in Icarus |
| logic_route | flow.drc_violations | 0 | 0 | | | routed logic |
| logic_setup | flow.setup_slack_ns, worst of slow and fast Liberty | at least 0 ns | 23.85 ns | | | routed logic, OpenSTA |
| logic_hold | flow.hold_slack_ns, worst of slow and fast Liberty | at least 0 ns | 0.1066 ns | | | routed logic, OpenSTA |
| spurs_1361 (stretch) | model.sfdr_1361_dbc, worst of 20 dies | at least 55 dBc | 63.59 dBc | 62.59 dBc | 64.27 dBc | model |
| dem_gain (stretch) | model.dem_gain_hit, share of 20 dies | at least 0.55 | 0.15 (missed) | 0.15 (missed) | 0.15 (missed) | model |
| headroom (own row) | headroom.headroom_mv | at least 0 mV | 31.2 mV | 22.3 mV | 31.2 mV | extracted |
| settling_half (own row) | settling.half_error_lsb | at most 0.5 LSB | 0.050 LSB | 0.060 LSB | 0.069 LSB | extracted |
| crossing (own row) | driver.crossing_v | at most 0.15 V | 0.047 V | 0.029 V | 0.060 V | extracted |
| lsb_kick (own row) | driver.lsb_dv_mv | at most 50 mV | 20.0 mV | 14.2 mV | 26.9 mV | extracted |
| latch_race (own row, slow) | latch_race.margin_ps | at least 0 ps | | 610 ps | | extracted |
| finger_mismatch_tt, finger_mismatch_slow (own rows) | model.finger_var, mean of 20 dies | at most 1.0e-4 (tt), 1.44e-4 (slow) | 6.21e-5 | 8.16e-5 | 5.14e-5 (printed) | extracted |
| static_sfdr (own row) | model.static_sfdr_dbc, worst of 20 dies | at least 55 dBc | 63.61 dBc | 62.62 dBc | 64.29 dBc | extracted unit currents |
| static_error (own row) | model.static_error_lsb, worst of 20 dies | at most 0.1 LSB | 0.039 LSB | 0.042 LSB | 0.048 LSB | model against extracted |
| spurs_two_dies (own row, target of a fault) | model.sfdr_dbc, worst of dies 1 and 2 | at least 55 dBc | 65.92 dBc | | | model |
| die_full_scale (stretch) | model.gain_error_pct, 20 dies | -4 to 4% | 0.09 to 2.32% | 0.19 to 2.76% | 0.06 to 2.11% | extracted unit currents |
| static_dem_gain (stretch) | model.static_dem_gain_db, worst of 20 dies | at least 6 dB | -4.59 dB (missed) | -5.35 dB (missed) | -4.17 dB (missed) | extracted unit currents |
| core_current (sherot_core.toml, own row) | core.core_ua | 60.48 to 65.52 uA | 63.71 uA | 63.86 uA | 63.63 uA | extracted core |
| bias_finger (sherot_bias.toml, own row) | bias.finger_ua | 0.97 to 1.03 uA | 1.012 uA | 1.014 uA | 1.011 uA | extracted bias |
| lsb_weight (sherot_lsb.toml, own row) | lsb.lsb_error_lsb | at most 0.05 LSB | 0.027 LSB | 0.024 LSB | 0.032 LSB | extracted low cells |
| load_value (sherot_load.toml, own row) | load.load_ohm, the load farther from 4 kOhm | 3600 to 4400 Ohm | 4000 Ohm | 4357 Ohm | 3641 Ohm | extracted load |
| load_match (sherot_load.toml, own row, 20 samples at tt) | load.load_match_pct, worst sample | at most 0.5% | 0.25% | | | extracted load |
| driver_crossing (sherot_retiming.toml, own row) | slice.crossing_v | at most 0.15 V | 0.049 V | 0.030 V | 0.064 V | extracted slice |
| slice_delay (sherot_retiming.toml, own row) | slice.delay_ns | at most 20 ns | 9.2 ns | 11.7 ns | 8.5 ns | extracted slice |
| clock_skew (sherot_retiming.toml, own row) | slice.skew_ps | at most 30 ps | 8.8 ps | 24.7 ps | 10.7 ps | extracted clock buffer |
| conversion_acc (own row) | convert_acc.max_error_lsb, accumulated rotation, 64 samples | at most 1.0 LSB | 0.029 LSB | | | extracted |
| sfdr_acc (own row) | model.sfdr_acc_dbc, worst of 20 dies | at least 65 dBc | 68.71 dBc | 67.61 dBc | 69.56 dBc | model |
| sfdr_acc_1361 (own row) | model.sfdr_acc_1361_dbc, worst of 20 dies | at least 65 dBc | 67.78 dBc | 66.68 dBc | 68.61 dBc | model |
| acc_gain (stretch) | model.acc_gain_hit, share of 20 dies | at least 0.55 | 0.40 (missed) | 0.40 (missed) | 0.40 (missed) | model |
| idle_tone (own row) | model.idle_tone_dbfs, worst of 20 dies | at most -50 dBFS | -50.78 dBFS | -49.72 dBFS (missed, open) | -51.53 dBFS | model |
| noise_estimate (stretch, no limit) | noise.noise_uv, code 256, 1 kHz to 2 MHz | | 29.7 uV | 29.9 uV | 28.9 uV | extracted, .noise estimate |
| macro_settling (sherot_macro.toml, own row) | settling.error_lsb | at most 0.5 LSB | 0.0023 LSB | 0.0052 LSB | 0.0018 LSB | extracted macro |
| gain_match (sherot_iq.toml, own row) | iq_model.gain_match_pct, largest of 20 dies | -1 to 1% | 0.44% | 0.48% | 0.42% | pair model bench, extracted leaves |
| image_rejection (sherot_iq.toml, own row) | iq_model.image_rejection_dbc, worst of 20 dies | at least 45 dBc | 54.53 dBc | 53.81 dBc | 55.00 dBc | model |
| sfdr_i, sfdr_q (sherot_iq.toml, own rows) | iq_model.sfdr_i_dbc, sfdr_q_dbc, worst of 20 dies | at least 55 dBc | 63.72, 63.37 dBc | 62.70, 62.26 dBc | 64.41, 64.11 dBc | model |
| image_rejection_two_dies (sherot_iq.toml, own row, target of a fault) | iq_model.image_rejection_dbc, dies 1 and 2 | at least 45 dBc | 66.81 dBc | | | model |
| crosstalk (sherot_iq.toml, own row) | crosstalk.crosstalk_lsb | at most 0.01 LSB | 0.0335 LSB (missed, open) | 0.0361 LSB (missed, open) | 0.0499 LSB (missed, open) | pair schematic, extracted leaves |
| crosstalk_peak (sherot_iq.toml, stretch, no limit) | crosstalk.peak_lsb | | 0.163 LSB | 0.106 LSB | 0.298 LSB | pair schematic, extracted leaves |
| conversion_i, conversion_q (sherot_iq.toml, own rows, tt) | convert_iq.max_error_lsb_i, _q | at most 1.0 LSB | 0.0559, 0.0296 LSB | | | pair schematic, extracted leaves |
| power_analog_pair (sherot_iq.toml, stretch, no limit, tt) | convert_iq.p_analog_uw | | 169.2 uW | | | pair schematic, extracted leaves |
| iq_macro_lsb_i, iq_macro_lsb_q (sherot_iq_macro.toml, own rows) | lsb.lsb_i_mv, lsb_q_mv | 0.85 to 1.20 mV | 1.011, 1.011 mV | 1.104, 1.104 mV | 0.918, 0.918 mV | extracted pair macro |

The pair's rows (sherot_iq.toml and sherot_iq_macro.toml) come from the .ci/run of commit 8f3a827 on a clean
clone, where sherot_iq.toml ended in SIGNOFF OPEN (crosstalk) and sherot_iq_macro.toml in SIGNOFF PASS. The rows
that the runs of 69da2b9 and 472d84c also judged read the same there. Its planted fault iq_crossed_q (q's outputs crossed in
spice/sherot_iq.spice) was caught by image_rejection_two_dies in the same run.

All six planted faults of the converter were caught in the same run: crossed_top_unit (full_scale), fault_seven_finger_unit
(spurs_two_dies; the core's schematic and layout script are patched together and the GDS is rebuilt),
fault_logic_wrap8 and fault_acc_wrap8 (logic_bench; the rotator, and the accumulated rotation's sums, wrap
modulo 8), in sherot_core.toml fault_layout_trunk (lvs), and in sherot_macro.toml
fault_macro_crossed_gates (lvs; the slice of top unit 0 is placed turned, so its gp and gn lines meet the other
switch gate).

The settling bench also prints how long the output takes to stay within 0.5 LSB after each of its four edges,
29 to 44 ns over the steps and corners (31.3, 43.7 and 38.9 ns for the slowest step at tt, slow and fast), and
the largest overshoot past the final value, 0.25, 0.05 and 3.64 LSB. The macro's settling bench reads a
differential LSB of 1.011, 1.104 and 0.919 mV on the extracted macro, and its step from 255 to 256 is 0.94, 0.95
and 0.93 LSB. The headroom figure's parts are the fingers (75.4, 65.1 and 81.8 mV), the low cells' stacks (73.0,
62.7 and 79.5 mV) and the reference pair (31.2, 22.3 and 31.2 mV), which binds. The output path's margins are
printed apart: every switch is saturated at tt and slow (the 125 nA cell's by 16 mV at tt, every switch by
124 mV or more at slow) and works in triode at fast on the side that carries the full scale (-22 mV for the top
units' switches, -43 mV for the middle units' and -58 to -113 mV for the low cells'), where the cascodes still
hold 0.52 V or more, so the output resistance stays the cascoded finger's (datasheet, "Output stage").

The model's median gain of LW-DEM over held rotation is 3.2 dB at tt, 3.3 dB at slow and 3.0 dB at fast, and 3
dies of 20 gain 6 dB or more at each corner. The dem_gain stretch row (11 of 20) stays short, as the design review
expects: the rotation is a function of the same code, so the converter stays static in the code. With rotation
held the worst die reads 56.2, 55.2 and 56.9 dBc. The model's own parameters, median over the 20 dies, are:

| Parameter | tt | slow | fast |
|---|---|---|---|
| differential LSB, (V(511) - V(0)) / 511 | 1.012 mV | 1.105 mV | 0.920 mV |
| load_p, load_n | 4004, 4003 Ohm | 4361, 4360 Ohm | 3645, 3644 Ohm |
| output resistance of the whole array | 15.4 MOhm | 22.2 MOhm | 10.2 MOhm |
| time constant | 4.40 ns | 5.23 ns | 3.64 ns |
| delay after the switch gates' edge | 0.45 ns | 0.41 ns | 0.48 ns |

The full scale sits 1.0 to 1.4% above 64 uA (64.64 uA at fast to 64.88 uA at slow). The reference pair's source
runs with about 45 mV less drain voltage than a core finger's, and the 100 MOhm of the bench reference adds about
0.3%. The power at slow and fast is printed by the same bench, while the limit applies at tt alone.

The routed logic's earliest select line moves 0.61 ns after the falling edge at the clk pin (fast Liberty;
1.41 ns at slow), and its hold slack at fast is the flow's hold margin of 0.1 ns plus 6.6 ps. The logic with
accumulated rotation is 285 cells and 3458 um2 of cells, against 180 cells and 2079 um2 before the mode.

The corner crossings (doc/crossings.rst, `make crossings` at commit a7af5b4, outside CI, every leaf extracted)
met all 150 figures of the driver, headroom, model, latch race and full-scale benches at 15 crossings.

![Settled samples of the convert bench at tt](doc/convert_tt.png)

The plot is made by `make convert` from the convert bench at tt. The one shown was drawn by the same plot
code from the samples of the CI run of commit 6829756 (every leaf extracted). The datasheet's curves
(doc/transfer.png, doc/spectrum_tt.png, doc/sfdr_dies.png, doc/settling_tt.png and doc/sfdr_levels.png) are drawn by
`make curves` from the records of the same run.

## Drawn blocks

Each leaf is drawn by its own KLayout script in layout/ from the kit's PCells, through a small module of drawing
helpers (layout/draw.py). `make layout` writes every GDS into build/gds/. Each script checks 1.8 um between
n-wells on different nets on its flattened layout and fails the build on a violation, because the kit's DRC
deck holds only 0.62 um there. Every inner net that a bench reads is labelled with its schematic name, so that it
keeps that name after extraction. Each leaf is signed off alone in a configuration of kind analog (DRC, LVS,
extraction and one row on its extracted netlist at tt, slow and fast), and in signoff/sherot.toml each has its
layout, so every bench that includes it simulates its extracted netlist (capacitance only).

| Leaf | Size | Matching and drawing | Configuration and row |
|---|---|---|---|
| sherot_core | 63.9 x 63.3 um, 4046 um2 | 63 unit fingers and one dummy in an 8 x 8 common-centroid array inside a ring of 36 dummy fingers; each top unit holds one finger in every row, point-symmetric about the centre, and the seven middle fingers stand in the two centre columns; 14 switch pairs in a row below, each in its own n-well tied to its source node | sherot_core.toml: core_current |
| sherot_bias | 37.9 x 13.3 um, 504 um2 | reference pair and copy as unit fingers in one row between two dummy fingers, in the core's orientation; sink pair side by side; the lift resistor folded into three rppd segments | sherot_bias.toml: bias_finger |
| sherot_lsb | 15.0 x 57.9 um, 868 um2 | the 14 series fingers in two columns of nine places on the core's row pitch, a dummy at each end of each column; the 125 nA cell up the left column, the 500 and 250 nA cells up the right, each finger joined to the next by a straight Metal1 line; three switch pairs that continue the core's switch row at its 4.7 um pitch, each in its own well, their gate lines straight down to the lower edge | sherot_lsb.toml: lsb_weight |
| sherot_load | 31.4 x 34.1 um, 1070 um2 | each load two rppd segments of 4 x 30.59 um, drawn A B B A with a dummy segment at each end | sherot_load.toml: load_value, load_match |
| sherot_latch | 4.7 x 10.1 um, 47 um2 | drawn at the core's switch pitch, to stack over the driver as one slice | sherot_retiming.toml: slice_delay |
| sherot_driver | 4.7 x 23.2 um, 109 um2 | at the switch pitch, its two 40 fF MIM capacitors 3.2 x 8.45 um rectangles of the 5.2 um square's area | sherot_retiming.toml: driver_crossing |
| sherot_clkbuf | 7.4 x 14.4 um, 107 um2 | ck and ckb paths as mirror images, leaving on wires of equal length | sherot_retiming.toml: clock_skew |

The sizes are those that `make layout` prints. Each script places its cell's substrate tie. The core and the low
cells have no ground port, so their extraction alone names the substrate untied_substrate. The channel wires
both ties to vssa.

![The drawn leaves](doc/sherot_leaves.png)

Two placing scripts assemble the leaves, with straight tracks drawn net by net and no router. They read the
leaves' GDS, take every place from the leaves' labels and tracks, and check 1.8 um between wells on the
flattened result, on every side of every cell.

| Cell | Size | Drawing |
|---|---|---|
| sherot_channel (layout/sherot_channel.py) | 94.0 x 98.2 um, 9226 um2 | the core, with the low cells beside it so that their switch pairs continue the core's switch row and their finger well abuts the core's; the 17 slices (driver over latch) under the switch row at its 4.7 um pitch, mirrored to face it, so that each driver's gp and gn run straight into its switch gates; the clock buffer 1.8 um left of the first slice, its ck and ckb reaching the latches' clock tracks on wires of equal length; the slice row's vdda and vssa rails taken to trunks at both ends; the core's and low cells' vdda, vbp and vbpc tracks joined row by row; both substrate ties strapped to vssa |
| sherot_macro (layout/sherot_macro.py) | 125.6 x 114.1 um, 14332 um2 | the channel, the bias 2 um above the core, fed from the core's vbp and vbpc lines, and the load beside the channel's trunks; iref and vdda on the top edge, clk on the left edge, the 17 select lines on the lower edge, outp, outn and vssa on the right edge |

The macro is signed off in signoff/sherot_macro.toml (kind analog): DRC, LVS against its schematic, its LEF,
extraction, and the settling row macro_settling on its flat extraction at tt, slow and fast. Its LVS netlist,
build/lvs/sherot_macro.spice, is the macro's schematic (spice/sherot_macro.spice and the cells below it) less the
estimated wire loads, which LVS would take for devices. `make layout` also writes the macro's abstract view,
build/lef/sherot_macro.lef, with Magic's `lef write -hide` (layout/lef.tcl): every port as a pin on its edge,
everything else as obstruction.

![The drawn macro](doc/sherot_macro.png)

The pictures are drawn by `make pictures` (layout/plot.py), which also draws the core alone
(doc/sherot_core.png).

The wire loads that stay in the parents' schematics come from the macro's extraction at tt (`signoff extract`
of the macro and of each leaf at commit 5e42262, capacitance only), as the macro's capacitance on each net less
the same net's capacitance in the leaves' own extractions, by hand. Couplings over 1 fF between nets are kept as
capacitors between those nets, and the rest goes to vssa.

| Wire load | Estimate before | Extracted | In the schematics |
|---|---|---|---|
| each gate line gp_*, gn_* (sherot_retiming.spice) | 10 fF to vssa | 0.34 to 0.79 fF, no coupling over 1 fF | 0.7 fF to vssa |
| ck and ckb trunks (sherot_retiming.spice) | 30 fF each to vssa | 0.64 and 0.65 fF, no coupling over 1 fF | 0.65 fF each to vssa |
| outp and outn (sherot_analog_wires.spice) | 10 fF each to vdda | 5.45 and 5.41 fF: 3.85 fF between them, 0.97 and 1.39 fF to vssa | 3.9 fF between them, 1.6 fF each to vssa |
| vbp (sherot_analog_wires.spice) | none | 12.70 fF: 5.83 fF to vbpc, 3.94 fF to vdda, 1.60 fF to vssa | 5.8 fF to vbpc, 3.9 fF to vdda, 2.9 fF to vssa |
| vbpc (sherot_analog_wires.spice) | none | 15.18 fF: 8.26 fF to vdda, 5.83 fF to vbp | 8.3 fF to vdda, 1.1 fF to vssa |

Decks that place leaves directly (driver, slice, latch race, headroom, linearity and the model bench's blocks)
carry the same loads.

## CPU time

The last .ci/run, of commit 8f3a827 on a clean clone, ended with exit 0 in 24 minutes 32 s of wall time on 8
cores and 9,738 CPU-seconds (162 minutes, user and system time of every process it started, from
`/usr/bin/time -v`), with no other simulation on the machine. It gave SIGNOFF PASS for seven configurations and
SIGNOFF OPEN for sherot (idle_tone) and sherot_iq (crosstalk), each open row listed in signoff/pending, and every
planted fault was caught. The .ci/run of commit 1c5a25b, which changes the documents alone, ended the same way
in 24 minutes 58 s and 10,040 CPU-seconds. That is well over twice the hour that the CI budget aims at. `make test` runs
signoff/sherot.toml and signoff/sherot_iq.toml each in a lane of its own beside the other configurations, which
run one after another, because the long single runs of convert, crosstalk and convert_iq leave cores free. With
sherot_iq.toml in the second lane, as in the run of commit 472d84c, CI took 28 minutes 34 s and 10,364
CPU-seconds, and run one after another the configurations would take over 40 minutes. The sharing of cores also
inflates the CPU time: convert's analysis took 2,831 s against 1,345 s when the configurations ran one after
another (CI run of commit 6829756, 18 minutes 0 s and 5,417 CPU-seconds). The I/Q pair takes 3,123 s of analysis
for its model bench (52 s a die, against the plan's 10 s; failure note "Pair model bench over its CPU budget"),
1,799 s for the crosstalk bench, 724 s for its convert bench and 704 s for the pair macro's LSB deck. On a
2-core machine the same CPU time takes about 81 minutes, less where fewer processes share the cores, inside
CI's two hours.

The table gives each bench's ngspice analysis time summed over its runs in the CI run of commit 8f3a827, with
three lanes sharing the 8 cores, beside the CI runs of commits 6829756 and 21dd153, which ran one configuration
at a time.

| Bench | Runs in CI | Analysis time, CI run of 8f3a827 (s) | Analysis time, CI run of 6829756 (s) | Analysis time, CI run of 21dd153 (s) |
|---|---|---|---|---|
| convert | tt, slow, fast | 2,831 | 1,345 | 2,222 |
| settling | tt, slow, fast, with a 1 ns step over 4.5 us | 1,081 | 564 | 545 |
| model | 20 samples at each of tt, slow and fast; ngspice only, the model's 12 records a die add about 3 to 4 s of Verilator CPU | 1,268 (21.1 a sample) | 503 (8.4 a sample) | 511 (8.5 a sample) |
| linearity | tt, slow, fast | 903 | 426 | 382 |
| agreement | tt: the convert deck and the model bench's blocks | 454 | 351 | 580 |
| macro settling (sherot_macro.toml) | tt, slow, fast, on the extracted macro | 869 | 339 | |
| headroom | tt, slow, fast | 403 | 258 | 266 |
| convert_acc | tt, 64 samples with accumulated rotation | 296 | 197 | |
| fullscale | tt, slow, fast | 339 | 158 | 169 |
| fault crossed_top_unit | fullscale at tt, slow and fast on the patched copy | 132 | 114 | 128 |
| driver | tt, slow, fast | 122 | 85 | 80 |
| slice (sherot_retiming.toml) | tt, slow, fast | 213 | 74 | 53 |
| noise | tt, slow, fast | 50 | 30 | |
| fault_seven_finger_unit | dies 1 and 2 of the model bench at tt, after the leaves' GDS is rebuilt | 18 | 14 | 10 |
| latch_race | slow | (its deck prints no analysis time) | (its deck prints no analysis time) | |
| logic | once, Icarus, and once for each of its two faults | not printed by ngspice | about 3 of process CPU a run | |
| flow | once, OpenROAD-flow-scripts with 2 cores | not measured apart | about 137 of process CPU (hand run beside a second flow) | |
| iq_model (sherot_iq.toml) | 20 samples at each of tt, slow and fast, the pair's blocks and two model records a die | 3,123 (52.1 a sample) | | |
| crosstalk (sherot_iq.toml) | tt, slow, fast, two runs each | 1,799 | | |
| convert_iq (sherot_iq.toml) | tt, 64 samples, both channels' logic in d_cosim | 724 (370 in a hand run at commit e695c78 with two other simulations on the machine) | | |
| lsb (sherot_iq_macro.toml) | tt, slow, fast, on the extracted pair macro | 704 | | |
| fault iq_crossed_q | dies 1 and 2 of the pair's model bench at tt on the patched copy | 42 | | |

Summed over every bench, corner, sample and fault, ngspice's analysis time was 15,372 s in the run of 8f3a827,
4,457 s in the run of 6829756 and 4,947 s in the run of 21dd153. The 8f3a827 sum exceeds the run's CPU time, so
ngspice's analysis time also counts time spent waiting for a core, and the shared cores stretch it.

The convert deck run alone on an otherwise idle machine took 364, 505 and 388 CPU-seconds at tt, slow and fast
(`/usr/bin/time` of `signoff sim`, hand runs at commit 2e28326). Each small configuration was run alone with
`/usr/bin/time` on the leaves of commit 21dd153, before the low cells were redrawn and the slice bench grew to
three slices (process CPU of the whole `signoff run`, user and system, DRC, LVS and extraction included):
sherot_bias 12.5 s, sherot_load 15.0 s, sherot_lsb 20.0 s, sherot_retiming 76.2 s and sherot_core 29.5 s. The macro's configuration alone took 541 CPU-seconds and 3 minutes 43 s of wall time at
commit 866f185 (`/usr/bin/time` of `signoff run`, with other simulations sharing the machine).

## Running

The main job runs the convert bench at the typical corner and plots its settled samples against the fitted
line (doc/convert_tt.png). It checks for NumPy and matplotlib first and installs them where they are missing:

    make convert

The tests run the Python tests, then `signoff run` on every configuration in signoff/:

    make test

`.ci/run` installs what the tests use, builds everything from source (`make all`: the logic's Verilator model
for d_cosim, the real-number model's sample bench in Verilator, every leaf's GDS, the channel's and the macro's
GDS, the macro's LEF and its LVS netlist) and runs `make test`.

`make flow` takes the logic through the kit's stock OpenROAD-flow-scripts flow and prints the flow bench's
figures, as the flow bench does in CI.

`make curves` draws the datasheet's curves from the records of the last `signoff run signoff/sherot.toml`
(python/sherot/curves.py; SPEC=folder names another run's spec folder).

`make crossings` runs each block's shortest bench once at the corner crossings that the supply and
temperature ranges allow, outside CI, and writes doc/crossings.rst.

`make pictures` draws the pictures of the drawn core, of every drawn leaf and of the macro (doc/sherot_core.png,
doc/sherot_leaves.png and doc/sherot_macro.png) from the GDS that `make layout` writes.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, which this project needs: runs the benches at every corner, checks every drawn leaf and the macro (DRC, LVS, LEF, extraction) and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every transistor bench, with the kit's PSP models through OSDI |
| Verilator | the logic, compiled by ngspice's vlnggen for d_cosim, and the real-number model's sample bench (`make model`) |
| Icarus Verilog 13 | the logic bench: the logic with the real-number model |
| KLayout with its Python module | every leaf's layout script with the kit's PCells, the placing scripts of the channel and the macro, and the pictures |
| Magic and netgen | extraction and LVS of every drawn leaf and of the macro, run by signoff; Magic also writes the macro's LEF (layout/lef.tcl) |
| Python 3.11 with NumPy and pytest | measurement code (python/sherot) and its tests; matplotlib for the plots of `make convert` and `make curves` |
| OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and OpenROAD | the logic's synthesis, place and route on the kit's standard cells (flow bench, `make flow`), and OpenSTA for its timing and power |
| IHP SG13G2 in $PDK_ROOT | device models and PCells |

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one SPICE subcircuit for each analog block; the parents: the retiming group sherot_retiming.spice, the channel sherot_channel.spice, the analog top sherot_analog.spice with its wiring loads in sherot_analog_wires.spice, and the macro's schematic sherot_macro.spice |
| layout/ | each leaf's KLayout script, the placing scripts of the channel and the macro, the shared drawing helpers (draw.py), the LEF script for Magic (lef.tcl) and the picture script (plot.py) |
| rtl/ | the logic (sherot_logic.sv), its d_cosim wrapper (sherot_cosim.sv) and the pair's wrapper of two logic blocks (sherot_iq_cosim.sv) |
| model/ | the real-number model (sherot_model.sv) and its sample bench (sherot_model_bench.sv) |
| flow/ | the flow bench's OpenROAD-flow-scripts configuration, SDC and OpenSTA scripts |
| bench/ | ngspice testbench decks and their includes, the model bench's block circuit, and the logic bench |
| python/sherot/ | stimulus, line fit, INL, SFDR, unit figures, the model, agreement and flow benches, record checks, the datasheet's curves and the crossings run |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | sherot.toml, the locked limits sherot.limits.toml, one configuration for each drawn leaf or group of leaves (sherot_core, sherot_bias, sherot_lsb, sherot_load, sherot_retiming) and for the macro (sherot_macro), and the open items in pending |
| doc/ | datasheet, design review table, corner crossings (generated), notes on design failures, plots |

## Benches

The benches are plain ngspice decks in bench/, apart from four command benches: model, agreement, logic and
flow. The whole-circuit benches (convert, fullscale and settling)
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
| settling | steps 0 to 511, 511 to 0, 0 to 256 and 256 to 0, each held three periods, with a 1 ns time step | error_lsb (full-scale steps) and half_error_lsb (half-scale steps) 100 ns after each rising edge; settle_up_ns, settle_down_ns, settle_half_up_ns and settle_half_down_ns, the time after each edge from which the output stays within 0.5 LSB of its final value; overshoot_lsb, the largest excursion past the final value |
| headroom | retiming, bias, core and low cells at the top level; every select line steps 0 to 1 to 0 through 2 kOhm, so the switches move on two rising edges | headroom_mv: least Vsd - Vdsat over every finger's source (vdda to its mid node) and cascode (mid node to the unit's source node), over every low cell's stack of sources and of cascodes, and over the reference pair, from 100 ns before the first step to the end; finger_mv, lsb_mv and reference_mv give each part. The output path's margins, printed apart and left out of headroom_mv: switch, cascode and finger of top unit 0, middle unit 0 and the low cells at code 511 (600 to 1000 ns) and code 0 (400 to 500 ns and from 1100 ns), each on the side whose output is at its full-scale level (switch_top_511_mv, cascode_top_511_mv, finger_top_511_mv and the like, the low cells' the least of three with each cell's switch also apart). The saturation voltages come from schematic replicas in the deck: a unit finger on vbp and vbpc with its drain following top unit 0's source node, and a switch of each size tied to its unit's source node and to the output |
| linearity | all 512 codes at rotation zero in Gray order, switch gates driven from the code bits and their complements through 2 kOhm (the latches and drivers are left out); each code held until the output settles (55 ns, plus 5 ns for each bit position of the bit that moved) and sampled at the close of its hold, in one ngspice process | inl_lsb (differential, endpoint; post script python/sherot/measure.py) |
| driver | four latches on the same data, each through its own 2 kOhm, and the same clock, each driving its own driver: top unit 0 and the three low cells; 13 more latches as clock load; both edges | crossing_v (level where gp and gn cross), node_dv_mv (excursion of top unit 0's source node), lsb_dv_mv (largest excursion of a low cell's source node) |
| latch_race | one latch with 16 more as clock load and a driver as its load; data to 1.32 V through 2 kOhm with 0.2 ns edges, rising after one falling clock edge and falling after the next, its delay stepped down from 0.6 ns in 100, 20 and 5 ps to the first miss | margin_ps (0.2 ns less the earliest delay still held) |
| model | command, for each die: the bias, core, low cells and loads on transistors in one transient of 150 ns holds (every unit alone on outp, all on outn, 32 codes of the tone in climbing order, all on outp, and a full-scale step with 0.2 ns gate edges), gates from bench sources through 2 kOhm; then the model's sample bench in Verilator with rtl/sherot_logic.sv over 4096 samples of the -1 dBFS tones of 193 and 1361 cycles with LW-DEM and with accumulated rotation, of the 193-cycle tone with rotation held, and of the 193-cycle tone at -6 and -20 dBFS in all three modes; and one record with accumulated rotation that holds every code in climbing order for 14 samples, of which the last 7 are read | sfdr_dbc, sfdr_held_dbc, sfdr_1361_dbc, dem_gain_db, dem_gain_hit, sfdr_acc_dbc, sfdr_acc_1361_dbc, acc_gain_db, acc_gain_hit, sfdr_held_m6_dbc, sfdr_m6_dbc, sfdr_acc_m6_dbc and the same at m20, idle_tone_dbfs (the largest tone at fs/7, 2fs/7 or 3fs/7 over every code, from a 7-point DFT of each code's period averages, against a full-scale sine of 255.5 of the die's differential LSB) with idle_tone_code and idle_tone_multiple, static_error_lsb, the model's parameters, and the array's figures finger_var, gain_error_pct, static_sfdr_dbc, static_sfdr_held_dbc and static_dem_gain_db (python/sherot/model_bench.py) |
| agreement | command at tt: the model bench's blocks of the die, then the convert deck on the same netlist, and the model on the convert codes | rms_error_lsb, worst_error_lsb over the 128 settled samples, in the die's own differential LSB (python/sherot/agreement.py) |
| flow | rtl/sherot_logic.sv through the kit's stock OpenROAD-flow-scripts flow (flow/config.mk, flow/constraint.sdc) in build/flow, run once for all corners. OpenSTA times the routed design with its extracted parasitics at the slow and the fast Liberty, each alone, under the SDC's 5% derate. It reports the power at the typical Liberty, with each code bit's toggle rate and duty taken from the full-scale tone of 193 cycles in 4096 samples, and dem_en, dem_acc and rst_n high (the accumulated mode) | drc_violations, setup_slack_ns, hold_slack_ns and earliest_output_ns (worst of both corners, with each corner's own beside it), power_uw (python/sherot/flow.py, which fails where an output moves under 0.5 ns after the falling edge) |
| logic (Icarus) | reset with unknown code, dem_en and dem_acc; every code 0 to 511 with rotation active and again held; then in the accumulated mode 4096 LFSR codes with dem_acc and dem_en toggled and a reset in the stream, and a ramp 0 to 511 of four samples a code with a reset in its middle; one sample a period | failures (samples whose selection or settled model output is wrong, periods under reset whose output is not code 0, and reset checks whose selection is not all zero), reset_unknowns (unknown output bits under and just after every reset) |
| convert_acc | 64 samples of round(255.5 + 255.5 sin(2 pi 7 k / 64)) at tt with the accumulated rotation on (the deck raises vacc of whole.inc to vddd before the run, behind its 50 Ohm), each sample read 240 ns after the rising edge that applies it, with the convert deck's charge tolerance, breakpoints and time steps | max_error_lsb (post script python/sherot/measure.py fit_acc) |
| noise | the bias from the bench reference, the core, the low cells and the loads with the 1 pF next stage, switch gates on DC sources; operating points at codes 0 and 511, then .noise on v(outp, outn) from 1 kHz to 2 MHz at code 511 and at code 256 (top units 0 to 3 to outp), and at 100 kHz alone | lsb_mv, quantisation_uv (LSB / sqrt(12)), density_nv (code 256, 100 kHz), noise_uv and noise_full_uv (codes 256 and 511, 1 kHz to 2 MHz), noise_to_quantisation_db, and each group's share of the noise power at both codes (post script python/sherot/noise.py, which fails where the loads make no noise or the devices miss the total by over 1%) |
| core (sherot_core.toml) | the core alone with its gates from bench sources through 1 kOhm, the bias and load around it, all units to outp then to outn, as operating points | core_ua |
| bias (sherot_bias.toml) | the drawn bias from the bench reference, and one schematic finger on vbp and vbpc with its drain held at 0.6 V, over 3 us | finger_ua, the finger's current averaged over the last microsecond |
| lsb (sherot_lsb.toml) | the bias on its schematic, the drawn low cells with outp and outn held at 0.15 V, and a schematic finger with its own switch into 0.15 V; every cell to outn, then each cell to outp in turn, 2 us each | lsb_error_lsb, the largest error of the three cells against the finger's current over 8, 4 and 2 |
| load (sherot_load.toml) | the drawn loads, 32 uA into each side through 10 MOhm, with the next stage | load_ohm (the load farther from 4 kOhm), load_match_pct (100 x \|load_p / load_n - 1\|) |
| slice (sherot_retiming.toml) | the drawn clock buffer and three drawn slices (latch and driver) on the same clock and data, with 14 more latches as clock load and the trunk loads of the macro's extraction; the clock pin through 50 Ohm, data through 2 kOhm to each latch, moving 0.5 ns after a falling edge; the slices drive a top unit's switch pair fed 8 uA, a middle unit's fed 1 uA and a low cell's fed 125 nA | crossing_v, delay_ns (clock pin's rising edge to the crossing of gp and gn, top slice), delay_mid_ns, delay_lsb_ns, segment_skew_ps (largest spread of the three crossings, both data directions), skew_ps (ck against ckb, both edges) |
| macro settling (sherot_macro.toml) | the extracted macro, its 17 select lines from bench sources through 2 kOhm, moving 0.5 ns after a falling edge, the clock pin through 50 Ohm, the bench reference and the 1 pF next stage on each output; codes 0, 511, 0, 255, 256 and 255, each held two periods, with a 2 ns time step | error_lsb, the largest error 100 ns after the rising edge of the steps 0 to 511, 511 to 0, 255 to 256 and 256 to 255 against each code's level at the close of its hold, in the run's own (V(511) - V(0)) / 511; lsb_mv, that LSB; carry_lsb, the step from 255 to 256 in LSB; setup_error_lsb, the same error on the step from 0 to 255 |
| iq_model (sherot_iq.toml) | command, for each die: the pair's schematic over the extracted bias, core, low cells and loads, each switch pair driven from its select line through 2 kOhm (bench/iq_blocks.inc), in one transient of 2 us holds that read unit k of both channels together; then each channel's real-number model with its own logic on i = cos and q = sin (-1 dBFS, 193 cycles in 4096 samples, LW-DEM) | gain_match_pct, image_rejection_dbc, sfdr_i_dbc, sfdr_q_dbc (python/sherot/iq_bench.py) |
| crosstalk (sherot_iq.toml) | the pair's schematic with its retiming, select lines from bench sources through 2 kOhm (bench/crosstalk_codes.inc); two runs, one holding q at 511 while i rests at 256, steps 0 and 511 in turn for 16 periods and rests again, the other holding i at 0 while q does the same from 255 | crosstalk_lsb (largest shift of the held channel's period average, rising edge to rising edge, from its two quiet periods), peak_lsb (python/sherot/crosstalk.py) |
| convert_iq (sherot_iq.toml) | the pair with both channels' logic in one d_cosim library (bench/iq_logic.inc, rtl/sherot_iq_cosim.sv) sharing clk, rst_n, dem_en and dem_acc (low); 64 samples of round(255.5 + 255.5 cos(2 pi 7 k / 64)) on i and of the sine on q (bench/convert_iq_codes.inc), each read 240 ns after the rising edge that applies it | max_error_lsb_i, max_error_lsb_q (python/sherot/measure.py fit_iq), p_analog_uw (vdda power of the pair over the 64 periods) |
| lsb (sherot_iq_macro.toml) | the extracted pair macro, both channels at code 0 and then 511 from bench sources | lsb_i_mv, lsb_q_mv |

The logic bench, bench/sherot_logic_bench.sv, is a self-checking SystemVerilog testbench that signoff runs
through Icarus (`iverilog -g2012`, `vvp -n`). It drives rtl/sherot_logic.sv and feeds its selection to the
real-number model, which reads tests/cases/logic_equal_units.txt: equal units, loads of 4 kOhm, an output
resistance of 1e15 Ohm, a time constant of 2 ns and a delay of 1 ns. One sample is applied each period. Every
code 0 to 511 is applied with rotation active and again with it held, both with dem_acc low. The bench then
applies 4096 codes of a 16-bit LFSR (seed 0xace1, nine shifts a sample) and a ramp from 0 to 511 of four samples
a code, both in the accumulated mode. In the scrambled stream dem_acc is low for 200 samples and dem_en for
another 200, and both follow LFSR bits for 500 more. A reset of two periods, with code, dem_en and dem_acc at x,
is asserted once in the scrambled stream and once in the middle of the ramp, each while the sums are not zero.
The bench computes every rotation on its own: LW-DEM's bits, zero, or in the mode each ring's plain total of its
bits since the mode was entered, taken modulo 7. It stops with `$fatal` if the stream does not enter the mode
from rotation off, from LW-DEM and from reset, and leave it to each of them. Just after each falling edge it
checks the count of units in each segment and the whole seven-unit pattern of both rings. Just before the second
rising edge after the register took the code, it checks that (vout / (4000 x 125 nA) + 511) / 2 equals the code
within 1e-3 LSB, or code 0 for a period under reset. Unknown output bits are counted on a named 17-bit vector
(Icarus's `$isunknown` is unreliable on a concatenation) under, over each falling edge of, and just after every
reset. The run stops with an error if the outputs are not unknown before the first reset, since the count could
then see nothing. A missing or short parameter file, or a check short of its count (7168 selections, 7172
outputs, 12 reset checks), ends the run with `$fatal` and no figure.

The stimulus of the convert bench, bench/convert_codes.inc, is generated by `make bench/convert_codes.inc`
(python/sherot/stimulus.py) and committed; so is the convert_acc bench's, bench/convert_acc_codes.inc, by
`make bench/convert_acc_codes.inc`, the pair's convert bench's, bench/convert_iq_codes.inc, by
`make bench/convert_iq_codes.inc`, the crosstalk bench's select lines, bench/crosstalk_codes.inc, by
`make bench/crosstalk_codes.inc`, and the linearity bench's, bench/linearity_codes.inc, by
`make bench/linearity_codes.inc` (python/sherot/staircase.py).

The plan gives the linearity bench as operating points. Solved as a DC sweep, the driver's regenerative
break-before-make loop folds the transfer, most codes fell back to gmin stepping and the slow corner took over
90 minutes. The plan also holds the latches transparent. The bench drives the switch gates from bench sources
instead, because the latches' and drivers' stiff nodes made each time step about ten times as costly and put the
slow corner over its CPU budget, while a static transfer needs only the gates' levels. The design failure note
"Linearity sweep over its time limit" gives the runs, the INL with and without the latches and drivers, and the
charge tolerance that the linearity and convert decks use.

## Open items

signoff/pending lists every row, cell and fault of the specification that is not met or not built yet, each
with its reason, and CI prints it. It holds none of the specification's now, and two of the project's own. The
idle_tone row's worst die reads -49.72 dBFS at slow against at most -50 dBFS (failure note "Idle tone of
accumulated rotation over its row at slow"), so signoff/sherot.toml ends in SIGNOFF OPEN. The note records three
attempts, each run in NumPy on the model bench's unit currents (python/sherot/idle_study.py): with the mode's rule
and the drawn fingers 1.8% of dies at slow lie over the row, and holding the middle ring at LW-DEM in the mode
would meet it but departs from the mode's rule, so none was taken. The pair's crosstalk row reads 0.0335, 0.0361
and 0.0499 LSB at tt, slow and fast against at most 0.01 LSB, so signoff/sherot_iq.toml ends in SIGNOFF OPEN
(failure note "Crosstalk of the pair through the shared bias"). Its three attempts are recorded in
signoff/attempts/crosstalk_1.txt to crosstalk_3.txt: two sizes of ideal decoupling, and a resistor of 500 kOhm
to each channel's lines, which met the row but stopped the pair's model bench on 5 of 60 dies. A lower output resistance of the
bias on vbp, a change of the drawn bias leaf, is not tried yet. The accumulated
rotation's logic is also over the plan's power budget for the mode, 19.38 uW against 2 uW (failure note
"Accumulated rotation's logic over its power budget"). No check judges that budget, so it stands here and not
in signoff/pending, which keeps only rows under which a check fails. The stretch rows dem_gain, static_dem_gain and acc_gain are missed, as the Results section
gives, and gate nothing. Design failures met so far, with their causes and fixes, are in
doc/failures/. The design review table is doc/design_review.rst, and the corner crossings are in
doc/crossings.rst.
