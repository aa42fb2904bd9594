Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by reading and arithmetic, with a
small NumPy model of the selection rule for the mismatch figures. A second reading of the plan and the
specification added case 10. Each case below names the failing case, its severity, the fix taken into the plan,
and the test or run of the project that covers it. "Not built yet" means that the covering part does not exist
and the case stands in signoff/pending.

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
     - settling bench, headroom_mv held at 0 mV or more at every corner (row headroom)
   * - 2
     - Switch gates that cross at 0.4 V leave both switches half on, so the source node rises toward 0.9 V on every
       edge and the source and cascode leave saturation. Settled samples do not show it.
     - misleads
     - Low-crossing driver: the gate turning on falls below 0.15 V before the other one rises past it at the slow
       corner.
     - driver bench, crossing_v at most 0.15 V (row crossing) and node_dv_mv, and headroom_mv over the step
   * - 3
     - A finger sigma of 1.5% at tt grows to about 1.8% at slow once the kit's mobility and width terms are counted,
       and then about one set of 20 seeds in seven misses 55 dBc.
     - misses a row
     - Finger sigma at most 1.0% at tt and 1.2% at slow with every kit term, about 7 um2 of gate a finger.
     - unit bench, 30 samples at tt and slow (stretch rows finger_sigma_tt and finger_sigma_slow); spurs row not
       built yet
   * - 4
     - The rotation is a function of the code itself, so the converter stays static in the code. Models at 1% to 3%
       give a median LW-DEM gain of 3.3 to 4.8 dB, short of the 6 dB stretch row.
     - misleads (stretch)
     - The expected figure is stated. The finger sigma is never raised to chase the gain.
     - not built yet (dem_gain stretch row from the model)
   * - 5
     - A share of 0.5 of seeds gaining 6 dB does not ensure a median of 6 dB (ten at 6.5 dB and ten at 2.0 dB give a
       median of 4.25 dB).
     - misleads (stretch)
     - The bar is a share of 0.55, 11 of 20 seeds.
     - not built yet (dem_gain row)
   * - 6
     - Once the core is drawn the benches simulate its extracted netlist, so a fault patched into the core's
       schematic alone no longer reaches them.
     - blocks sign-off
     - A fault in a drawn block patches the schematic and the layout script and rebuilds the GDS. The full-scale
       fault crosses gp and gn of one top unit in the analog top, which is never drawn.
     - fault crossed_top_unit (spec:full_scale); the seven-finger fault is not built yet
   * - 7
     - At the fast corner a flip-flop output can move 0.15 to 0.25 ns after the falling edge, inside the 0.2 ns that
       the slow latch needs, while no constraint bounds the logic's earliest output.
     - misleads
     - Every deck gives the d_cosim outputs 0.5 ns after the falling edge at every corner. The flow's SDC bounds the
       earliest output (see case 10 for its sign).
     - the decks' 0.5 ns delay (bench/logic.inc); latch race run at slow; logic_hold row not built yet
   * - 8
     - With mismatch off every selection of the same size gives the same current, so the agreement row cannot see
       a model that mishandles a die's unit currents.
     - misleads
     - The model bench compares one die's array at 32 codes as operating points with the model's static values.
     - not built yet (static_error_lsb, at most 0.1 LSB)
   * - 9
     - Three convert runs, the agreement run, 60 model samples and a spurs fault rerun add up to 45 to 60 minutes
       of CI.
     - misleads
     - Model samples of at most 15 s with the model compiled once, minutes = 45 on the long benches, and the spurs
       fault as a two-sample command fault if its rerun exceeds five minutes.
     - CPU time of every bench recorded in the README
   * - 10
     - A minimum output delay of +0.5 ns on sel_top, sel_mid and sel_lsb puts the hold requirement 0.5 ns before the
       falling edge. An output moving 0.30 ns after the edge then shows +0.80 ns of hold slack where the true slack
       is -0.20 ns, and hold repair pads nothing.
     - misleads
     - The SDC states ``set_output_delay -min -0.5 -clock_fall`` against clk on the three buses, and the flow
       script fails where the earliest routed output arrival after the falling edge at the pin is under 0.5 ns.
     - not built yet (flow bench, logic_hold row)
