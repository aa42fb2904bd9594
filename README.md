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

Every figure below comes from `signoff run signoff/sherot.toml` in the .ci/run of commit 4985ffa on a clean clone, on
the schematic (transistors with estimated
wire loads, no layout extracted yet), at the corners of the locked limits: tt (1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Rows not built yet are listed in signoff/pending.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| conversion_tt, conversion | convert.max_error_lsb | at most 1.0 LSB | 0.032 LSB | 0.030 LSB | 0.037 LSB |
| full_scale | fullscale.ifs_ua | 61.44 to 66.56 uA | 63.99 uA | 63.99 uA | 63.96 uA |
| linearity | linearity.inl_lsb | at most 0.25 LSB | 0.058 LSB | 0.054 LSB | 0.064 LSB |
| settling | settling.error_lsb | at most 0.5 LSB | 0.0001 LSB | 0.0001 LSB | 0.0005 LSB |
| power_analog | convert.p_analog_uw | at most 180 uW (tt only) | 85.1 uW | 76.1 uW | 95.0 uW |
| headroom (own row) | settling.headroom_mv | at least 0 mV | 78 mV | 60 mV | 92 mV |
| crossing (own row) | driver.crossing_v | at most 0.15 V | 0.073 V | 0.059 V | 0.081 V |
| (printed) | driver.node_dv_mv | 50 mV budget | 18.2 mV | 15.2 mV | 22.1 mV |
| finger_sigma_tt, finger_sigma_slow (stretch) | unit.finger_ua, sigma/mean of 30 samples | at most 1.0% (tt), 1.2% (slow) | 0.69% (30 samples) | 0.80% (30 samples) | |

The power at slow and fast is printed by the same bench. The limit applies at tt alone. The finger's mismatch
includes the kit's threshold, mobility, width and length terms, and the reference's own mismatch through the
bias. The spurs, agreement, logic and flow rows wait for the real-number model, the Icarus bench and the routed
logic.

The time of each bench run, as ngspice prints it (Total analysis time, in seconds, one thread a process), in
the same run, where up to 30 ngspice processes shared the 8 cores, so the figures are wall times under that
load rather than CPU times alone:

| Bench | tt | slow | fast |
|---|---|---|---|
| convert | 1906 | 2031 | 1953 |
| linearity (sum of eight pieces) | 8146 | 9308 | 8223 (one piece resumed) |
| fullscale | 147 | 174 | 164 |
| settling | 247 | 283 | 291 |
| driver | 68 | 77 | 81 |
| unit (one sample) | 4 | 2 | |

Run alone, one linearity piece of 64 codes takes about 300 s at tt and 350 s at slow (hand runs). The spec
check of that CI run took 2037 s and the whole .ci/run about 37 minutes on 8 cores, over the 30-minute aim;
the convert runs end last, slowed by the linearity pieces that share the cores at the start. On a 2-core
machine the same work would take well over an hour.

![Settled samples of the convert bench at tt](doc/convert_tt.png)

The plot is made by `make convert` from the convert bench at tt (schematic).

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
| `signoff` | the project's sign-off, which this project needs: runs the benches at every corner and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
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

## Benches

The benches are plain ngspice decks in bench/. The whole-circuit benches (convert, fullscale and settling)
include bench/whole.inc, which places the analog top, the logic in d_cosim, the load and the 1 pF next-stage
capacitors (kit cap_cmim). The load is placed beside the analog top rather than inside it, so that a bench can
read the current into the outp load with ngspice's `.probe`. The logic drives the latch inputs through dac
bridges with 0.2 ns edges, 0.5 ns after each falling clock edge at every corner, and 2 kOhm in series. The clock
reaches the IP through 50 Ohm with 0.2 ns edges, and the code pins through 50 Ohm with 1 ns edges.

| Bench | Stimulus | Figures |
|---|---|---|
| convert | 128 samples of round(255.5 + 255.5 sin(2 pi 7 k / 128)), rotation active, each sample read 240 ns after the rising edge that applies it | max_error_lsb (post script python/sherot/measure.py), p_analog_uw (vdda power over the 128 periods) |
| fullscale | code 0, then 511, three periods each | ifs_ua = (I(outp) at 511 - I(outp) at 0) x 512/511 |
| settling | steps 0 to 511 and 511 to 0 | error_lsb 100 ns after each rising edge, headroom_mv (least Vsd - Vdsat of top unit 0's source and cascode over both steps) |
| linearity | all 512 codes at rotation zero in Gray order, latches held transparent, select lines driven through 2 kOhm; each code held until the output settles (55 ns, plus 5 ns for each bit position of the bit that moved) and sampled at the close of its hold; run as eight parallel pieces of the index range by python/sherot/sweep.py, which resumes a piece that stops with 'timestep too small' from the operating point of the code it was holding | inl_lsb (differential, endpoint) |
| driver | one latch, driver and top unit 0 of the core, both edges | crossing_v (level where gp and gn cross), node_dv_mv (excursion of the unit's source node) |
| unit | middle unit 0 steered alone to outp | finger_ua, for the 30-sample mismatch rows |

The stimulus of the convert bench, bench/convert_codes.inc, is generated by `make bench/convert_codes.inc`
(python/sherot/stimulus.py) and committed; so is the linearity bench's, bench/linearity_codes.inc, by
`make bench/linearity_codes.inc` (python/sherot/staircase.py). The sweep writes each piece's own codes.

The plan gives the linearity bench as operating points. Solved as a DC sweep, most codes fell back to gmin
stepping and the slow corner took over 90 minutes; the held codes agree with the DC operating points within
0.01 LSB over Gray indices 0 to 31 at each corner (hand runs on the schematic). The design failure note
"Linearity sweep over its time limit" gives the runs.

## Open items

signoff/pending lists every row, cell and fault of the specification that is not met or not built yet, each
with its reason, and CI prints it. Design failures met so far, with their causes and fixes, are in
doc/failures/. The design review table is doc/design_review.rst.
