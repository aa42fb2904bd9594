Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reading and arithmetic, with a
small NumPy model of the selection rule for the mismatch figures. A second reading of the plan and the
specification added case 10. A review of the first cut on the schematic, with short simulations at one corner
each, added cases 11 to 17, and a review of the plan for the model, the array bench and the CI budget added
cases 18 to 21. A review of the signed-off converter, with short runs at one corner each, added cases 22 to 27,
a review of the plan for drawing every leaf added cases 28 and 29, and a review of the drawn leaves, with short
runs at one corner each and a scan of the leaves' wells, labels and edges, added cases 30 to 39. A review of the plan for the work beyond the specification added cases 40 and 41. Each case below
names the failing case, its severity, the fix taken into the plan, and the test or run of the project that covers
it. Every covering part is built, and the row of case 40 is not met at slow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 1.08 V and -40 C, with the switch n-well on vdda, the switch source node sits near 0.65 V, and a source
       device at gm/Id 6 leaves the cascode 30 to 80 mV, out of saturation.
     - blocks the design
     - Source at gm/Id near 12 and cascode near 18, and each switch pair in an n-well tied to its own source node.
     - headroom bench, headroom_mv held at 0 mV or more at every corner (row headroom, case 17)
   * - 2
     - Switch gates that cross at 0.4 V leave both switches half on, so the source node rises toward 0.9 V on every
       edge and the source and cascode leave saturation. Settled samples do not show it.
     - misleads
     - Low-crossing driver: the gate turning on falls below 0.15 V before the other one rises past it at the slow
       corner.
     - driver bench, crossing_v at most 0.15 V (row crossing), node_dv_mv and lsb_dv_mv (row lsb_kick), and
       headroom_mv over the steps
   * - 3
     - A finger sigma of 1.5% at tt grows to about 1.8% at slow once the kit's mobility and width terms are counted,
       and then about one set of 20 seeds in seven misses 55 dBc.
     - misses a row
     - Finger sigma at most 1.0% at tt and 1.2% at slow with every kit term, about 7 um2 of gate a finger.
     - model bench, 20 dies at tt, slow and fast (rows finger_mismatch_tt, finger_mismatch_slow, static_sfdr
       and spurs)
   * - 4
     - The rotation is a function of the code itself, so the converter stays static in the code. Models at 1% to 3%
       give a median LW-DEM gain of 3.3 to 4.8 dB, short of the 6 dB stretch row.
     - misleads (stretch)
     - The expected figure is stated. The finger sigma is never raised to chase the gain.
     - model bench, stretch rows dem_gain and static_dem_gain: a median gain of 3.6, 3.6 and 3.2 dB at tt, slow
       and fast over 20 dies, 5, 5 and 4 of them gaining 6 dB (model on the extracted core)
   * - 5
     - A share of 0.5 of seeds gaining 6 dB does not ensure a median of 6 dB (ten at 6.5 dB and ten at 2.0 dB give a
       median of 4.25 dB).
     - misleads (stretch)
     - The bar is a share of 0.55, 11 of 20 seeds.
     - dem_gain row (model bench), judged as the mean of a 0 or 1 figure against 0.55
   * - 6
     - Once the core is drawn the benches simulate its extracted netlist, so a fault patched into the core's
       schematic alone no longer reaches them.
     - blocks sign-off
     - A fault in a drawn block patches the schematic and the layout script and rebuilds the GDS. The full-scale
       fault crosses gp and gn of one top unit in the analog top, which is never drawn.
     - fault crossed_top_unit (spec:full_scale) and fault_seven_finger_unit, which patches the core's schematic
       and layout script together and fails spec:spurs_two_dies
   * - 7
     - At the fast corner a flip-flop output can move 0.15 to 0.25 ns after the falling edge, inside the 0.2 ns that
       the slow latch needs, while no constraint bounds the logic's earliest output.
     - misleads
     - Every deck gives the d_cosim outputs 0.5 ns after the falling edge at every corner. The flow's SDC bounds the
       earliest output (see case 10 for its sign).
     - the decks' 0.5 ns delay (bench/logic.inc); latch race row at slow; logic_hold row (flow bench)
   * - 8
     - With mismatch off every selection of the same size gives the same current, so the agreement row cannot see
       a model that mishandles a die's unit currents.
     - misleads
     - The model bench compares one die's array at 32 codes as operating points with the model's static values.
     - model bench, static_error_lsb, held at 0.1 LSB or less by the project's own row static_error
   * - 9
     - Three convert runs, the agreement run, 60 model samples and a spurs fault rerun add up to 45 to 60 minutes
       of CI.
     - misleads
     - Model samples of at most 15 s with the model compiled once, minutes = 45 on the long benches, and the spurs
       fault as a two-sample command fault if its rerun exceeds five minutes.
     - CPU time of every bench recorded in the README; the seven-finger fault reruns two dies at tt
       (spurs_two_dies)
   * - 10
     - A minimum output delay of +0.5 ns on sel_top, sel_mid and sel_lsb puts the hold requirement 0.5 ns before the
       falling edge. An output moving 0.30 ns after the edge then shows +0.80 ns of hold slack where the true slack
       is -0.20 ns, and hold repair pads nothing.
     - misleads
     - The SDC states ``set_output_delay -min -0.5 -clock_fall`` against clk on the three buses, and the flow
       script fails where the earliest routed output arrival after the falling edge at the pin is under 0.5 ns.
     - flow bench: logic_hold row, and the script fails where an output moves under 0.5 ns after the edge
   * - 11
     - The settling deck probed a device inside the core (top unit 0's finger and its saturation voltages). Once
       the core is drawn, benches simulate its extracted netlist, which is flat with renumbered devices, so those
       probes end in an ngspice error and void settling at every corner.
     - blocks a row
     - No deck probes a device inside the core. The settling deck reads the outputs only. Headroom moved to a bench
       of its own with the core at the deck's top level, and the layout labels every finger's mid node with its
       schematic name, so that the extracted nets keep the names the deck probes.
     - settling and headroom rows on the extracted core at every corner
   * - 12
     - The unit bench read middle unit 0 alone across 30 dies, which mixes the bias error common to every finger
       with that finger's own mismatch.
     - misleads
     - The array bench reads all 17 units of one die. The finger figure is the die's variance of its seven middle
       units over their mean squared, and the die's full scale is a separate figure.
     - array bench, rows finger_mismatch_tt and finger_mismatch_slow (20 dies), die_full_scale (stretch)
   * - 13
     - The reference cascode sat 20 mV into triode at ff, 1.32 V, 85 C and 8 mV at ff, 1.08 V, 85 C, while the
       headroom figure looked at top unit 0 alone. The bias also holds a local loop (vbp, copy, sink, vbpc,
       reference cascode).
     - misleads
     - The reference cascode takes its own gate 47 mV above vbpc, from a 47 kOhm rppd in the cascode-gate branch,
       so both reference devices saturate at every corner. The headroom figure includes the reference pair. A loop-
       breaking run (.ac with the copy device's gate driven apart from vbp, hand run on the schematic) gives a DC
       loop gain of -30.7 dB at tt, -28.5 dB at slow and -32.1 dB at fast, with 180 degrees of phase, so the loop
       needs no compensation.
     - headroom row at every corner; the crossings run (doc/crossings.rst)
   * - 14
     - The linearity sweep resumed a piece that stopped with 'timestep too small' at node iref, and every deck fed
       iref from an ideal 2 uA source on a pin with no capacitance.
     - misleads
     - Every deck feeds iref from a bench reference of 2 uA with 100 MOhm of source impedance and 2 pF of pin
       capacitance. A stall fails its bench, and the resume is gone.
     - linearity at every corner, one ngspice process a corner
   * - 15
     - Linearity ran as 24 processes, 3,450 to 3,940 s of analysis time a corner under load, and dominated CI.
     - misleads
     - Linearity runs as one process a corner, holding each code in one transient, with a charge tolerance of
       1e-12. Convert takes the same tolerance.
     - the README's CPU table
   * - 16
     - The kit's DRC deck traces nets through transistor channels, so a switch well tied to its source node counts
       as vdda and only NW.b (0.62 um) is held, where the layout rules ask 1.8 um between wells on different nets.
     - misleads
     - Every switch well is drawn 1.8 um or more from every other well, and the layout script checks that spacing
       itself and fails when it is broken.
     - layout/sherot_core.py (make layout); drc
   * - 17
     - An output compliance cannot stand for headroom. Measured from the full-scale level it cannot go negative,
       and while the switch saturates, raising outp leaves the stack behind it alone. The reference pair is not on
       outp at all.
     - misleads
     - The headroom bench compares each finger's node voltages (vdda to its mid node, mid node to the unit's source
       node) at code 511 and over both full-scale steps with the saturation voltages of a replica finger, and
       includes the reference pair's own margins. Since the bias is drawn, the replica is a schematic finger in
       the headroom deck, on vbp and vbpc with top unit 0's drain voltage.
     - headroom row at every corner
   * - 18
     - The model turns currents into volts with a fixed 4 kOhm, while the kit's rppd runs about 9% high at slow and
       9% low at fast, which is 20 LSB at code 483 against the static error row's 0.1 LSB. With mismatch on, the
       two loads differ by about 0.4 LSB.
     - blocks a row
     - The model takes both loads of its corner and sample from a block run, and every LSB is the die's own
       differential LSB.
     - model bench, which reads both loads of each die, and the rows static_error and agreement
   * - 19
     - With one time constant, a period average from the rising edge is a two-tap filter of the static record, so
       the 1361-cycle record stays the 193-cycle one reordered. Averaged from the falling edge instead, the 1361
       tone drops 6 dB.
     - misleads
     - The model's output is averaged from rising edge to rising edge, and the datasheet states that the model has
       no code-dependent dynamics unless a block run gives one.
     - spurs and spurs_1361 rows; the datasheet's note on the model's dynamics
   * - 20
     - The plan's items add to about 3,900 CPU-s, and the array and model benches would read the same 17 units of
       the same dies twice.
     - misleads
     - The summed CPU of all benches stays under one hour. The unit bench is gone, and the model bench will absorb
       the array bench.
     - the README's CPU table; the model bench reads each die once and the array bench is gone
   * - 21
     - The seven middle units of one die give a sigma that spreads by about 29% from die to die. At 0.72% one of 20
       dies reads over 1.0% with 78% probability, so a correct design would print unmet.
     - misleads
     - Each die's variance of its middle units over their mean squared is judged with the statistic mean, against
       1.0e-4 at tt and 1.44e-4 at slow, the squares of the finger budgets.
     - rows finger_mismatch_tt and finger_mismatch_slow
   * - 22
     - The headroom bench read the core's fingers and the reference pair only. At ss, 1.08 V and -40 C with code
       511 the low cells' switch source nodes sit about 60 mV above a top unit's, because their 0.3/0.13 um
       switches need more gate drive, so a change to the low cells that ate their margin would show only as INL.
     - low
     - Every low cell's mid and source nodes are labelled in the drawn cell and the headroom figure includes each
       cell's stack of sources and of cascodes, against the saturation voltages of a unit finger, because each
       stack runs at a finger's current density.
     - headroom row at every corner (lsb_mv, its low-cell part)
   * - 23
     - The model counts its delay from the switch gates' edges, while the retiming adds about 10 ns from the clock
       pin. A period average is a two-tap filter of the static record, so that delay lowers the 1361-cycle tone's
       SFDR by a few tenths of a dB. The 193-cycle tone does not move.
     - low
     - The datasheet states the effect, computed on the ideal record with each corner's slice delay.
     - spurs_1361 stretch row; the datasheet's note on the model's delay
   * - 24
     - The settling bench read the error 100 ns after a full-scale edge only, and a one-pole model cannot show an
       overshoot or a slower half-scale step.
     - low
     - The settling bench adds a step from 0 to 256 and back, and prints the time to stay within 0.5 LSB after every
       edge and the largest overshoot past the final value, with a 1 ns time step. The datasheet states both. In
       the CI run of commit 21dd153 the overshoot reads 0.60, 0.05 and 4.19 LSB at tt, slow and fast, so the
       4.2 LSB that the review's run read at tt appears at fast in this bench.
     - settling and settling_half rows at every corner; settle_*_ns and overshoot_lsb printed
   * - 25
     - Every top unit's centroid is the array's centre, but the mean squared distance of a unit's fingers from it
       runs from 349 to 423 um2, so a quadratic gradient is not cancelled. A 1% bowl at 30 um gives about 0.05 LSB
       between top units.
     - low
     - None for the specification, which asks for a common centroid. The datasheet states the spread.
     - none
   * - 26
     - The linearity bench and the model bench's block run drive the switch gates from bench sources through
       2 kOhm, in place of the latches and drivers.
     - low
     - Kept. The drivers' static levels are the rails, so the figures do not move, and the README states it. The
       convert and agreement benches run the whole path from the logic.
     - conversion and agreement rows
   * - 27
     - The README gave the full scale as 1.1 to 1.4% above 64 uA, where fast read 1.0%.
     - low
     - The figure is corrected.
     - none
   * - 28
     - The core's switch wells reach within 0.69 um of its lower edge, so a drawn slice's vdda well 1.0 um below it
       would stand 1.69 um away, under the 1.8 um of NW.b1, which the kit's DRC deck does not hold, while the
       core's own check sees the core alone.
     - misleads
     - Every script that places drawn cells checks 1.8 um between wells on different nets on its flattened layout
       and fails the build. Each leaf's script runs the check on its own cell through the shared drawing module,
       and nothing in another well may stand within 1.11 um below the core.
     - each leaf's script, and the channel's and the macro's scripts on their flattened layouts, on every side of
       every cell (make layout)
   * - 29
     - The driver's two 40 fF MIM capacitors were 5.2 um squares, wider than the core's switch pitch of 4.7 um, so
       a row of slices could not sit under the switch row and the gate lines would jog.
     - misleads
     - Each capacitor is a 3.2 by 8.45 um rectangle of the same area, stacked along the driver, and the latch and
       driver are each drawn 4.7 um wide so that they stack into one slice at the switch pitch.
     - sherot_retiming configuration (DRC, LVS, and the slice's rows on its extraction); the macro's DRC and LVS,
       with the 17 slices under the switch row at its pitch and their gate lines running straight into the
       switch gates
   * - 30
     - The low cells were one row of 118.0 x 10.6 um, with a tap between every pair of fingers, their switch pairs at
       x = 12.7, 71.2 and 100.5 um, gp and gn 0.51 um apart where the driver's leave 0.68 um, outp and outn in the
       core's reverse order and their well on three edges. Three slices could not sit under their switches, and the
       macro would be about 118 um wide.
     - blocks the macro
     - The low cells are redrawn as two columns of nine places on the core's row pitch beside the core, a dummy at
       each end of each column, with their switch pairs continuing the core's switch row at 4.7 um, their gate
       lines on the driver's columns and their buses at the core's heights and order.
     - lsb_weight row (sherot_lsb.toml); the macro's DRC, LVS and macro_settling row
   * - 31
     - The headroom row's binding term was the bias's own reference pair, which never moves with outp, so a switch
       leaving saturation at full scale could not show. A replica switch put the top switch at -22 mV and the
       125 nA cell's switch at -113 mV at fast, code 511.
     - low
     - The headroom bench prints the output path's margins (switch, cascode and finger of a top unit, a middle unit
       and each low cell at codes 0 and 511, each output at its full-scale level) apart from the pair, from
       replica switches in the deck. The row stays the least margin of the stacks and the pair. The datasheet
       states where the switches leave saturation and what it costs in output resistance.
     - headroom row at every corner; switch_*, cascode_* and finger_* figures printed
   * - 32
     - The parents' wire loads were 10 fF on each gate line and 30 fF on each clock trunk, three to ten times the
       drawn wiring, all to ground, and none coupled into vbp or vbpc, the one wiring effect that had moved a row.
       A static row on the macro would see no coupling in its wiring.
     - misleads
     - The macro's row is the settling error on its extraction at every corner, with the select lines through
       2 kOhm and the clock through its real path. The parents' loads come from the macro's extraction, with the
       couplings over 1 fF (outp to outn, vbp to vbpc and to vdda, vbpc to vdda) kept between their nets.
     - macro_settling row at every corner (sherot_macro.toml); the README's table of wire loads
   * - 33
     - The convert deck's charge tolerance of 1e-13 cost about 1.5 times the Newton iterations of 1e-12 and bought
       nothing in the samples (within 0.002 LSB on a truncated run), while a tolerance change had only moved the
       stop of 'timestep too small' from one corner to another, so the macro's netlist could bring it back.
     - misleads
     - The deck runs at 1e-12 with a bench source that puts a breakpoint 5, 8, 11, 14 and 17 ns after every rising
       clock edge, over the drivers' switching, and steps of up to 50 ns between the edges. Its samples agree
       with the deck at 1e-13 within 0.0007 LSB at every corner, for 32% to 52% fewer Newton iterations (failure
       note "Convert run stopped after a driver's switching").
     - conversion and conversion_tt rows, agreement row; the README's CPU table
   * - 34
     - The slice bench loaded its driver with a top unit's switch pair only, while the middle and low switches,
       being smaller, cross about 1 ns earlier. That segment skew puts a spur of about -70 to -74 dBc into what a
       reconstruction filter sees, and no model carries it.
     - low
     - The slice bench drives a middle and a low slice from the same clock and prints their delays and the
       segment skew. The datasheet states the skew with its spur estimate.
     - slice bench (sherot_retiming.toml): delay_mid_ns, delay_lsb_ns and segment_skew_ps printed
   * - 35
     - The driver bench hung four drivers on one latch, four times a latch's load in the channel.
     - low
     - Each driver has its own latch on the same data and clock, with the clock still loaded by 17 latches.
     - crossing and lsb_kick rows at every corner
   * - 36
     - The clock-skew failure note gave 7 ps or less at every corner, a schematic figure, where the extracted
       buffer gives 23.1 ps at slow.
     - low
     - The note gives the extracted figures.
     - clock_skew row (sherot_retiming.toml)
   * - 37
     - The core's outer switch wells touch its left and right edges, so the keep-out holds on every side; the slice
       must face the core mirrored, or the latch's well stands 0.69 um from the core's switch wells; the core's
       and low cells' vbp, vbpc, outp and outn tracks stop short of their edges; and the substrate ties of the
       core and the low cells carry no metal, so their extraction ties the substrate to ground through 1 mOhm.
     - low
     - The channel mirrors every slice to face the switch row, joins the tracks across the gap between the core
       and the low cells, straps both substrate ties to the vssa rail, and checks the wells of its flattened
       layout on every side of every cell.
     - the channel's well check (make layout); the macro's DRC and LVS
   * - 38
     - The well check merges the wells before it measures, so touching wells on different nets pass it, and
       wells on the same net 0.62 to 1.8 um apart are flagged.
     - low
     - Kept. Touching wells on different nets short two nets, which LVS reports, and the low cells' finger well
       abuts the core's, so that the same-net wells merge.
     - the macro's LVS
   * - 39
     - 82 dummies with every terminal on vdda stay in every extracted netlist that a long run simulates.
     - low
     - None. They carry no current, and a run without them was not tried.
     - none
   * - 40
     - Accumulated rotation turns each ring with a period of 7 samples under a constant code whose middle or low
       bits are not zero, so the units' mismatch stands as tones at multiples of fs/7. Over every constant code of
       60 dies the worst read -52.1 dBFS (slow, code 219), where the plan said about -56, and no row saw it,
       because the transistor benches run without mismatch and the model played only sines.
     - misleads
     - The model bench plays one record with the logic in the mode that holds every code for 14 samples, and
       prints the worst idle tone of each die at every corner. The datasheet states it. On this run's dies the
       worst reads -49.72 dBFS at slow (die 13, code 219, 3 fs/7), over the row's -50 dBFS, and the row stands
       open in signoff/pending. Drawn from the fingers' spread, 1.8% of dies at slow lie over the row, so a set
       of 20 misses it about one time in three. Three attempts are recorded in the failure note "Idle tone of
       accumulated rotation over its row at slow", and none was taken.
     - model bench's idle_tone_dbfs, row idle_tone (at most -50 dBFS, every die at every corner)
   * - 41
     - A linear gradient puts a gain difference of the gradient times the distance between the two channels'
       centroids into the I/Q pair's gain match, mirrored or not. At 0.1% per 10 um and 64 to 80 um apart that
       is 0.64 to 0.80%, which with the random 0.55% misses the 1% budget, while the model, with no gradient,
       passes.
     - misleads
     - The gradient is stated as 1% per mm, from the drawn centroids. layout/sherot_iq.py finds each channel's
       77 current-source fingers in the drawn pair and puts their centroids 71.79 um apart, which gives 0.072%
       at 1% per mm, under the 0.1% at which the channels' fingers would share one centroid. The script stops the
       build where the figure exceeds 0.1%.
     - datasheet figure from the drawn layout (make layout)
