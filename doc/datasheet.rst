Sherot datasheet
================

Sherot is a 9-bit, 4 MS/s current-steering transmit DAC for the baseband of a narrowband IoT sensor-node radio,
on the sg13_lv devices of IHP SG13G2 at 1.2 V. It steers 63.875 uA of cascoded PMOS current between two
internal 4 kOhm rppd loads and delivers a differential voltage of about ±256 mV. The code is split 3+3+3. The
two upper segments each hold seven equal units on a ring, and lightweight dynamic element matching (LW-DEM)
rotates the start of each ring by lower bits of the same code, so the rotation needs two barrel shifters and no
pseudo-random generator. The three lowest bits drive binary cells of 500, 250 and 125 nA. There is no trim.

.. code-block:: text

   code[8:0], dem_en, dem_acc, rst_n
      |
   sherot_logic: register on the falling edge of clk, rotation encoder, two 7-unit rotators
      | sel_top[6:0]  sel_mid[6:0]  sel_lsb[2:0]
      v
   sherot_macro (drawn analog macro)
     sherot_analog
       sherot_bias <-- iref; vbp, vbpc to the channel
       sherot_channel
         sherot_retiming: 17 x sherot_latch (transparent while clk is high) <-- sherot_clkbuf <-- clk
                          17 x sherot_driver (low crossing) --> gp/gn pairs
         sherot_core (7 x 8 uA, 7 x 1 uA) + sherot_lsb (500, 250, 125 nA)
     sherot_load (2 x 4 kOhm rppd to vssa)
      v
   outp, outn --> next stage (1 pF each)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 1.08 to 1.32 V
   * - vddd, vssd
     - supply
     - logic supply, same range as vdda
   * - iref
     - input
     - 2 uA reference current drawn out of the pin; the pin sits near vdda - 0.6 V
   * - clk
     - input
     - 4 MHz sample clock, 50% duty cycle
   * - rst_n
     - input
     - asynchronous reset of the logic, active low; clears the register to code 0
   * - dem_en
     - input
     - 1 rotates both rings, 0 holds both rotations at zero
   * - dem_acc
     - input
     - with dem_en high, 1 selects accumulated rotation and 0 LW-DEM
   * - code[8:0]
     - input
     - offset-binary sample, held around the falling edge of clk
   * - outp, outn
     - output
     - differential voltage across the internal loads, 0 to 0.3 V on each pin; the next stage is 1 pF on each

The analog blocks form one drawn macro, sherot_macro, of 125.6 x 114.1 um, with every pin on its edge. Its
abstract view, build/lef/sherot_macro.lef, is written from the GDS by ``make layout`` and gives each pin's shape
on its edge and the rest of the macro as obstruction. The logic is placed and routed apart, and its 17 select
lines reach the macro's lower edge.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Macro pin
     - Edge, layer
     - Function
   * - vdda
     - top, Metal2
     - analog supply
   * - iref
     - top, Metal3
     - reference current
   * - clk
     - left, Metal3
     - sample clock, into the clock buffer
   * - sel_top0 to sel_top6, sel_mid0 to sel_mid6, sel_lsb0 to sel_lsb2
     - lower, Metal2
     - select lines from the logic, one latch input each
   * - outp, outn
     - right, Metal3
     - outputs across the internal loads
   * - vssa
     - right, Metal2
     - analog ground, also the substrate tie of every block

Operation
---------

The code is offset binary. B8 to B6 select the top segment (8 uA units), B5 to B3 the middle segment (1 uA
units) and B2 to B0 the binary cells. In each upper segment the three bits select 1, 2 and 4 adjacent units of
the seven on its ring. At rotation zero, unit 0 follows the bit of weight 1, units 1 and 2 the bit of weight 2,
and units 3 to 6 the bit of weight 4. With rotation r, unit u follows the bit that unit (u - r) mod 7 follows at
rotation zero. B2 to B0 rotate the middle ring and B5 to B3 the top ring, both taken modulo 7, and the top three
bits rotate nothing. A selected unit steers its current to outp, so v(outp) - v(outn) rises with the code, from
about -256 mV at code 0 to +256 mV at code 511 (one LSB is about 1 mV differential).

Because the rotation is taken from the code itself, the converter stays a static function of the code. The
rotation moves the segment errors into higher-order spurs rather than into noise.

A second mode, accumulated rotation, turns each ring by the running sum of the same bits. With dem_en and dem_acc
high, the middle ring's rotation at sample k is r_mid(k) = (r_mid(k-1) + B2..B0(k)) mod 7 and the top ring's is
r_top(k) = (r_top(k-1) + B5..B3(k)) mod 7. The sums are cleared by rst_n and held at zero while dem_en or dem_acc
is low, so the first sample in the mode rotates as LW-DEM does. The selection then depends on the code's
history, and the mismatch of the units spreads into the noise floor instead of standing as harmonics. The rings,
the rotators and the analog blocks are the same in every mode, and no pseudo-random generator is used.

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - dem_en
     - dem_acc
     - Mode
   * - 0
     - x
     - rotation held at zero
   * - 1
     - 0
     - LW-DEM, each ring rotated by lower bits of the same code
   * - 1
     - 1
     - accumulated rotation

Timing
------

The logic registers code, dem_en and dem_acc on the falling edge of clk and settles its 17 select lines within a few
nanoseconds. The latches are transparent while clk is high, so every switch moves on the rising edge of clk,
half a period after the code was sampled, and the output settles from that edge. The latches close on the
falling edge while the register launches the next code, so no select line may move within 0.5 ns of the
falling edge at the clk pin. The flow's SDC states this as a minimum output delay of -0.5 ns against the
falling edge, and its maximum output delay requires every select line to settle 5 ns before the rising edge.

rst_n clears the register and both rotation sums asynchronously to code 0, which steers every unit to outn.
dem_en and dem_acc are registered with the code, so a change of rotation mode takes effect on the same rising edge
as the code that follows it.

The latch race bench drives one latch's data 0.2 ns after the falling edge at the clk pin, at the slow corner
with the data swinging to 1.32 V, and moves the data earlier in steps until the latch fails. The latch still
holds data that moves 0.41 ns before the edge (a margin of 610 ps over the 0.2 ns, CI run of commit 6829756).
The routed logic's earliest select line moves 0.61 ns after the falling edge at the clk pin (flow bench, fast
Liberty), so the latches keep about 0.8 ns of margin at that arrival. Both figures are taken at the pin, so the clock buffer's delay to the
latches is inside them.

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run`` in the .ci/run of commit 6829756 on a clean clone. The corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The
source column says where a figure comes from. "Extracted" means transistors with the netlist of every analog
leaf extracted from its drawn layout (capacitance only), and the retiming, channel and analog top on their
schematics with the loads of the wires between the leaves from the macro's extraction. "Extracted macro" means
the flat extraction of the whole drawn macro. "Model" means the real-number model with its parameters
from that corner's and die's block runs on the extracted leaves. A model row gives the worst of 20 dies, each
with its own mismatch draw.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 20

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Conversion: largest settled-sample error from a fitted line, 128-sample coded sine, rotation active
     - at most 1 LSB
     - 0.044 LSB
     - 0.040 LSB
     - 0.058 LSB
     - extracted, mismatch off
   * - SFDR, -1 dBFS, 193 cycles in 4096 samples, worst of 20 dies
     - at least 55 dBc
     - 63.63 dBc
     - 62.65 dBc
     - 64.31 dBc
     - model
   * - Full scale (512 LSB of output current)
     - 61.44 to 66.56 uA
     - 64.72 uA
     - 64.88 uA
     - 64.64 uA
     - extracted
   * - Differential endpoint INL, rotation held
     - at most 0.25 LSB
     - 0.062 LSB
     - 0.056 LSB
     - 0.074 LSB
     - extracted, mismatch off
   * - Settling error 100 ns after the clock edge, full-scale step
     - at most 0.5 LSB
     - 0.0024 LSB
     - 0.0053 LSB
     - 0.0020 LSB
     - extracted
   * - Settling error 100 ns after the clock edge, steps 0 to 511, 511 to 0, 255 to 256 and 256 to 255
     - at most 0.5 LSB
     - 0.0023 LSB
     - 0.0052 LSB
     - 0.0018 LSB
     - extracted macro
   * - Settling error 100 ns after the clock edge, half-scale step (0 to 256 and back)
     - at most 0.5 LSB
     - 0.050 LSB
     - 0.060 LSB
     - 0.069 LSB
     - extracted
   * - Time after the clock edge to stay within 0.5 LSB, slowest of the four steps
     -
     - 31.3 ns
     - 43.7 ns
     - 38.9 ns
     - extracted
   * - Largest overshoot past the final value, four steps
     -
     - 0.25 LSB
     - 0.05 LSB
     - 3.64 LSB
     - extracted
   * - Power of the analog blocks, 4 MS/s full-scale sine
     - at most 180 uW
     - 86.6 uW
     -
     -
     - extracted
   * - Power of the routed logic, 4 MS/s full-scale sine, accumulated rotation on
     - (total below)
     - 19.38 uW
     -
     -
     - routed block, OpenSTA
   * - Total power
     - at most 200 uW
     - 106.0 uW
     -
     -
     - sum of the two above
   * - Model agreement: rms sample error against the transistors, 128 samples
     - at most 0.5 LSB
     - 0.0141 LSB
     -
     -
     - model against extracted
   * - SFDR, -1 dBFS, 1361 cycles in 4096 samples, worst of 20 dies (stretch)
     - at least 55 dBc
     - 63.59 dBc
     - 62.59 dBc
     - 64.27 dBc
     - model
   * - Dies whose LW-DEM SFDR beats held rotation by 6 dB (stretch)
     - at least 11 of 20
     - 3 of 20
     - 3 of 20
     - 3 of 20
     - model
   * - Median SFDR gain of LW-DEM over held rotation
     - (6 dB, stretch)
     - 3.20 dB
     - 3.33 dB
     - 2.97 dB
     - model
   * - Worst SFDR with rotation held, of 20 dies
     -
     - 56.23 dBc
     - 55.24 dBc
     - 56.89 dBc
     - model
   * - Differential LSB, (V(511) - V(0)) / 511, median of 20 dies
     -
     - 1.012 mV
     - 1.105 mV
     - 0.920 mV
     - extracted
   * - Differential LSB of the extracted macro, (V(511) - V(0)) / 511, mismatch off
     -
     - 1.011 mV
     - 1.104 mV
     - 0.919 mV
     - extracted macro
   * - Headroom: least Vsd - Vdsat of every finger, every low cell's stack and the reference pair
     - at least 0 mV
     - 31.2 mV
     - 22.3 mV
     - 31.2 mV
     - extracted
   * - Level of the falling switch gate where the rising one passes it
     - at most 0.15 V
     - 0.047 V
     - 0.029 V
     - 0.060 V
     - extracted
   * - Excursion of a low cell's switch source node on an edge
     - at most 50 mV
     - 20.0 mV
     - 14.2 mV
     - 26.9 mV
     - extracted
   * - Finger mismatch: variance of the seven middle units over their mean squared, mean of 20 dies
     - at most 1.0e-4 (tt), 1.44e-4 (slow)
     - 6.21e-5
     - 8.16e-5
     - 5.14e-5
     - extracted
   * - Model against the same die's array at 32 codes, largest of 20 dies
     - at most 0.1 LSB
     - 0.039 LSB
     - 0.042 LSB
     - 0.048 LSB
     - model against extracted

The settling times and the overshoot come from the settling bench with a 1 ns time step, within about 1 ns and
0.07 LSB of a 0.2 ns step in a hand run on the schematic at tt. The time to stay within 0.5 LSB jumps by about
10 ns where the overshoot comes close to 0.5 LSB, because the output then leaves the band once more.

Each drawn leaf is signed off alone on its extracted netlist with rows of its own.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 20

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Current of one finger on the bias's vbp and vbpc, drain at 0.6 V
     - 0.97 to 1.03 uA
     - 1.012 uA
     - 1.014 uA
     - 1.011 uA
     - extracted bias
   * - All 63 fingers of the core steered to outp, less all to outn
     - 60.48 to 65.52 uA
     - 63.71 uA
     - 63.86 uA
     - 63.63 uA
     - extracted core
   * - Largest error of the 125, 250 and 500 nA cells against a finger over 8, 4 and 2
     - at most 0.05 LSB
     - 0.027 LSB
     - 0.024 LSB
     - 0.032 LSB
     - extracted low cells
   * - Each output load, the one farther from 4 kOhm
     - 3.6 to 4.4 kOhm
     - 4.000 kOhm
     - 4.357 kOhm
     - 3.641 kOhm
     - extracted load
   * - Mismatch of the two loads, worst of 20 samples
     - at most 0.5%
     - 0.25%
     -
     -
     - extracted load
   * - Level where the driver's gates cross, one slice
     - at most 0.15 V
     - 0.049 V
     - 0.030 V
     - 0.064 V
     - extracted slice
   * - Clock pin's rising edge to the crossing of gp and gn, one slice
     - at most 20 ns
     - 9.2 ns
     - 11.7 ns
     - 8.5 ns
     - extracted slice
   * - Skew between ck and ckb
     - at most 30 ps
     - 8.8 ps
     - 24.7 ps
     - 10.7 ps
     - extracted clock buffer

The logic meets its own rows. The self-checking bench in Icarus finds no failure over every code with rotation
active and held, over a scrambled stream and a ramp with accumulated rotation, the controls toggled and resets in
the stream, no output is unknown after any reset, and the routed block has no routing violation. Its worst setup
slack is 23.85 ns and its worst hold slack 0.107 ns over the slow and fast Liberty with a 5% derate (the hold
slack at fast is the flow's hold margin of 0.1 ns plus 6.6 ps).

Rows of the accumulated rotation, the project's own:

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 20

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Conversion with accumulated rotation, 64-sample coded sine
     - at most 1 LSB
     - 0.029 LSB
     -
     -
     - extracted, mismatch off
   * - SFDR with accumulated rotation, -1 dBFS, 193 cycles, worst of 20 dies
     - at least 65 dBc
     - 68.71 dBc
     - 67.61 dBc
     - 69.56 dBc
     - model
   * - The same, 1361 cycles
     - at least 65 dBc
     - 67.78 dBc
     - 66.68 dBc
     - 68.61 dBc
     - model
   * - Dies whose accumulated rotation beats held rotation by 6 dB (stretch)
     - at least 11 of 20
     - 8 of 20
     - 8 of 20
     - 8 of 20
     - model
   * - Largest idle tone at a multiple of fs/7 over every constant code, worst of 20 dies
     - at most -50 dBFS
     - -50.78 dBFS
     - -49.72 dBFS (not met)
     - -51.53 dBFS
     - model

Spurs and the model
-------------------

.. image:: spectrum_tt.png

.. image:: sfdr_dies.png

The spurs come from the real-number model, model/sherot_model.sv, run with the logic over 4096 samples of each
tone. For each die the model bench first runs the die's blocks on transistors: every unit alone on outp, both
loads (voltage over current of each), the full-scale current, 32 codes of the tone, each held until settled, and a
full-scale step. The model then takes each unit's current, both load resistances, one output resistance, and a
time constant with a delay. The output resistance is set by the full-scale current against the sum of the
units read alone, and is shared by the units in proportion to their weights. Its median is 15.4 MOhm at tt.
The median time constant is 4.40, 5.23 and 3.64 ns and the median delay 0.45, 0.41 and 0.48 ns at tt, slow and
fast. Each spectrum is taken from the model's output averaged from one rising edge to the next, which is the
held waveform that a reconstruction filter sees.

The delay is counted from the switch gates' edges, so the retiming's own delay from the clock pin (the slice
delay, 9.2, 11.7 and 8.5 ns at tt, slow and fast) is not in it. A period average is a two-tap filter of the
static record whose second tap grows with the delay, so the delay moves the 1361-cycle figure and leaves the
193-cycle one alone. On the ideal quantised record of the 1361-cycle tone, with each corner's median time
constant, the retiming's delay lowers the SFDR by 0.37, 0.47 and 0.34 dB at tt, slow and fast (from 73.25 to
72.88 dBc at tt), while the 193-cycle figure stays at 73.42 dBc. These figures were computed by hand with the
project's SFDR code on the ideal record, outside any bench. The stretch row spurs_1361 therefore reads a few
tenths of a dB high.

The model has one time constant and no code-dependent dynamics, so the 1361-cycle figure differs from the
193-cycle one only by the hold and the settling. The block runs show one code-dependent term that the model
leaves out: the bias nodes recover from a switching edge over some hundreds of nanoseconds, and readings 150 ns
after a large step still moved by up to 8 uV over their last 50 ns (under 0.01 LSB) in a hand run of the
blocks at tt.

LW-DEM lifts the worst die's SFDR by 7.4, 7.4 and 7.4 dB at tt, slow and fast over the worst die with rotation
held, and its median gain over held rotation is 3.0 to 3.3 dB, with 3 dies of 20 gaining 6 dB or more at each
corner. The dem_gain stretch row, which asks for 11 of 20, is
not met. Because the rotation is a function of the same code, the converter stays static in the code, and the
gain stays near the 3 to 5 dB that the design review predicted. The finger mismatch is never raised to chase it.

Rotation modes
--------------

.. image:: sfdr_levels.png

The model bench plays every die in all three modes on the same block run. The table gives the SFDR of a
193-cycle tone in 4096 samples at three levels, worst of 20 dies at each corner (model bench, CI run of commit
6829756, drawn and printed by ``make curves``). A quantiser alone gives 73.4, 68.6 and 48.4 dBc at -1, -6 and
-20 dBFS.

.. list-table::
   :header-rows: 1
   :widths: 16 34 16 16 16

   * - Level
     - Mode
     - tt
     - slow
     - fast
   * - -1 dBFS
     - rotation held
     - 56.2 dBc
     - 55.2 dBc
     - 56.9 dBc
   * - -1 dBFS
     - LW-DEM
     - 63.6 dBc
     - 62.6 dBc
     - 64.3 dBc
   * - -1 dBFS
     - accumulated rotation
     - 68.7 dBc
     - 67.6 dBc
     - 69.6 dBc
   * - -6 dBFS
     - rotation held
     - 55.8 dBc
     - 54.7 dBc
     - 56.7 dBc
   * - -6 dBFS
     - LW-DEM
     - 51.9 dBc
     - 50.9 dBc
     - 52.6 dBc
   * - -6 dBFS
     - accumulated rotation
     - 63.2 dBc
     - 62.2 dBc
     - 63.8 dBc
   * - -20 dBFS
     - rotation held
     - 43.2 dBc
     - 42.1 dBc
     - 44.1 dBc
   * - -20 dBFS
     - LW-DEM
     - 35.2 dBc
     - 34.0 dBc
     - 36.1 dBc
   * - -20 dBFS
     - accumulated rotation
     - 44.5 dBc
     - 43.5 dBc
     - 45.3 dBc

Below full scale LW-DEM is worse than held rotation on the worst die, because its rotation is a fixed function of
the code and its error gathers into harmonics that grow as the tone shrinks. Accumulated rotation spreads the
error into the floor, and its median die lies within 1 dB of the quantiser at every level and corner. Its gain
over held rotation at -1 dBFS has a median of 4.3 to 5.2 dB, and 8 of 20 dies gain 6 dB or more at each corner,
so the stretch row acc_gain (11 of 20) is not met. The gain is bounded because the mode levels off near the
quantiser's 73.4 dBc, and a die whose held SFDR already lies above about 67 dBc cannot gain 6 dB.

The mode's cost is idle tones. A constant code whose middle or low bits are not zero turns each ring with a
period of 7 samples, which puts tones at fs/7, 2fs/7 and 3fs/7 (571, 1143 and 1714 kHz at 4 MS/s). The model bench
holds every code for 14 samples in one record with the mode on and reads the last 7 samples of each. Over every
constant code, the largest tone against a full-scale sine reads -50.8 dBFS at tt, -49.7 dBFS at slow and
-51.5 dBFS at fast on the worst of 20 dies, each time die 13 at code 219 and 3fs/7, and the median die reads
-57.5, -56.3 and -58.3 dBFS. The slow figure lies 0.3 dB over the project's row of -50 dBFS, which stands open. Drawn from each corner's
finger spread, 1.8% of dies at slow, 0.4% at tt and 0.1% at fast carry a tone over -50 dBFS (python/sherot/idle_study.py
on the model bench's unit currents at commit 6681b60, settled values).
LW-DEM and held rotation have no idle tones.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Mode
     - Rotation logic
     - Logic power at typical, full-scale tone
     - Idle tones, worst of 20 dies
   * - rotation held (dem_en low)
     - the same routed block in every mode
     - 10.06 uW
     - none
   * - LW-DEM (dem_en high, dem_acc low)
     - the same routed block in every mode
     - 12.20 uW
     - none
   * - accumulated rotation (dem_en and dem_acc high)
     - the same routed block in every mode
     - 19.38 uW (flow bench)
     - -50.8, -49.7 and -51.5 dBFS at tt, slow and fast

The routed logic holds 285 cells and 3458 um2 of cells, against 180 cells and 2079 um2 before the mode was added. The first two
power figures are OpenSTA on the routed logic of commit a932c88 with the flow bench's activity and dem_acc or
dem_en held low, by hand; the third is the flow bench's own. A zero-delay gate-level simulation of the routed
netlists, by hand, reads 10.71 uW in LW-DEM and 12.02 uW in the accumulated mode, against 6.74 uW for the logic
before the mode. The mode's logic is over its budget of 2 uW (failure note "Accumulated rotation's logic over its
power budget"), while the total with the analog blocks stays far inside 200 uW.

Output noise
------------

The output noise is estimated from a small-signal noise analysis of the bias, the core, the low cells and the
loads, with the 1 pF next stage on each output and the switch gates held by DC sources (noise bench). It is an
estimate, because ngspice has no periodic noise analysis: the switching of the cells and the noise folded by
the 4 MS/s sampling are left out, and the bench reference is taken as noiseless apart from its 100 MOhm. The
figures come from the CI run of commit 6829756, every leaf extracted.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Differential LSB
     - 1.011 mV
     - 1.104 mV
     - 0.919 mV
   * - Quantisation noise, LSB / sqrt(12), over 2 MHz
     - 291.9 uV
     - 318.7 uV
     - 265.4 uV
   * - Noise density at 100 kHz, code 256
     - 22.0 nV/sqrt(Hz)
     - 22.4 nV/sqrt(Hz)
     - 21.3 nV/sqrt(Hz)
   * - Noise from 1 kHz to 2 MHz, code 256
     - 29.7 uV
     - 29.9 uV
     - 28.9 uV
   * - The same against the quantisation noise
     - -19.8 dB
     - -20.6 dB
     - -19.2 dB
   * - Noise from 1 kHz to 2 MHz, code 511
     - 84.5 uV
     - 92.8 uV
     - 76.6 uV
   * - Shares at code 256: loads, core, low cells, bias
     - 29.9, 69.1, 0.9, 0.01%
     - 25.1, 74.0, 1.0, 0.01%
     - 34.3, 64.8, 0.9, 0.01%
   * - Shares at code 511: loads, core, low cells, bias
     - 3.7, 7.4, 3.2, 85.7%
     - 2.6, 6.7, 3.1, 87.7%
     - 4.9, 8.0, 3.3, 83.9%

At mid-scale the core's finger sources make about 65 to 74% of the noise power and the rppd loads 25 to 34% (the
thermal noise of each 2 kOhm segment, 8.1 uV rms over 2 MHz), the low cells 1%. The bias adds almost nothing at
mid-scale, because its noise reaches both outputs alike and cancels in the differential output. At full scale
(code 511) the bias's noise reaches outp alone, and the reference pair then makes most of the noise power. Even
there the noise stays more than 10 dB below the quantisation noise of the same full scale (LSB / sqrt(12) over the
2 MHz Nyquist band).

Transfer and settling
---------------------

.. image:: transfer.png

The upper plot gives each corner's transfer against a nominal 1 mV a code. The gain follows the rppd loads,
about 9% high at slow and 9% low at fast. The lower plot gives the endpoint INL of the linearity bench, whose
every code is held at rotation zero until settled, with the switch gates driven from bench sources through
2 kOhm.

.. image:: settling_tt.png

The settling bench steps the whole converter from code 0 to 511 and back, then from 0 to 256 and back, and
reads the error 100 ns after each rising clock edge. The plot gives each step at tt against its final value,
with the 0.5 LSB band shaded. The output stays within 0.5 LSB from 29 to 44 ns after the edge, depending on the
step and corner. The largest overshoot is 3.64 LSB at fast, on a full-scale step, and 0.25 LSB at tt.

The macro's own settling bench runs the flat extraction of the whole drawn macro, with its select lines from
bench sources through 2 kOhm and its clock through the real clock buffer and latch tracks, so that coupling in
the macro's wiring reaches the output. It steps 0 to 511, 511 to 0, 0 to 255, 255 to 256 and 256 to 255. The
error 100 ns after the edge stays under 0.006 LSB at every corner, and the step from 255 to 256, where three top
units hand over to four, reads 0.94, 0.95 and 0.93 LSB at tt, slow and fast with mismatch off.

Every top unit's centroid lies at the centre of the core's array, so a linear gradient cancels. A quadratic
gradient does not, because the mean squared distance of a top unit's fingers from the centre runs from 349 um2
(units 2 and 3) to 423 um2 (unit 6). A bowl of 1% at 30 um from the centre puts 0.05 LSB between top units, and
0.03 LSB between the middle units, whose single fingers lie 18 to 368 um2 from the centre. These figures come
from the finger places of layout/sherot_core.py, computed by hand.

Output stage
------------

At the fast corner every switch works in triode on the side that carries the full scale, at code 511 on outp
and at code 0 on outn. The headroom bench reads the margin Vsd - Vdsat of each switch from replica switches on
the real source nodes and outputs: -22 mV for the top units' switches, -43 mV for the middle units' and -58, -87
and -113 mV for the 500, 250 and 125 nA cells' (extracted leaves, CI run of commit 6829756). At tt every switch is
saturated, the 125 nA cell's with 16 mV to spare, and at slow by 124 mV or more. The cascodes keep 0.52 V or more
at fast, so a unit's output resistance is still set by its cascoded finger. In a schematic replica at fast, run
by hand, a top unit reads 3.7 GOhm against 10.8 GOhm with its switch held saturated, and the array at code 511
0.45 GOhm against 1.37 GOhm. The INL that this adds through the loads is below 1e-4 LSB, and the full scale moves
by less than 0.002 LSB.

The middle units' and the low cells' switches are smaller than the top units', so their drivers cross earlier.
The middle slice leads the top slice by 0.80, 0.89 and 0.95 ns, and the low slice by 0.93, 1.03 and 1.11 ns, at
tt, slow and fast (slice bench, extracted latch, driver and clock buffer, CI run of commit 6829756). The skew is over long before a sample is read 240 ns after the edge, so the samples carry no
trace of it, but it shows in the mean over each period, which is what a reconstruction filter sees. A NumPy
estimate by hand, on the skews of a run at commit ccccdc0 (within 0.01 ns of these), with LW-DEM selection,
nominal units and one 4.5 ns pole, puts the skew alone at a spur of
-74.2, -73.3 and -72.7 dBc on the -1 dBFS tone of 193 cycles in 4096 samples. Each slice also crosses about
0.3 ns later on falling data than on rising data, and with that added the largest spur is a second harmonic of
-71.6, -70.2 and -72.3 dBc. The ideal 9-bit record alone reads 73.4 dBc on the same measure. The real-number
model carries neither effect.

Area, power and bias
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Core (the 14 upper units and their switch pairs)
     - 63.9 x 63.3 um, 4046 um2
   * - Low cells (500, 250 and 125 nA with their switch pairs)
     - 15.0 x 57.9 um, 868 um2
   * - Bias
     - 37.9 x 13.3 um, 504 um2
   * - Loads
     - 31.4 x 34.1 um, 1070 um2
   * - Latch (17 in the converter)
     - 4.7 x 10.1 um, 47 um2
   * - Driver (17 in the converter)
     - 4.7 x 23.2 um, 109 um2
   * - Clock buffer
     - 7.4 x 14.4 um, 107 um2
   * - Drawn leaves in all, each once, plus 16 more latches and drivers
     - 9,247 um2
   * - Channel (retiming, core and low cells, placed)
     - 94.0 x 98.2 um, 9226 um2
   * - Analog macro (bias, channel and loads, placed)
     - 125.6 x 114.1 um, 14332 um2
   * - Routed logic
     - 285 cells, 3458 um2 of cells in a core of 5879 um2, die 113.1 x 113.1 um (flow bench)
   * - Analog power at tt, 4 MS/s full-scale sine
     - 86.6 uW (convert bench, vdda)
   * - Logic power at typical, same activity, accumulated rotation on
     - 19.38 uW (flow bench, OpenSTA)
   * - Bias loop gain (vbp, copy, sink, vbpc, reference cascode)
     - -30.6, -28.4 and -32.0 dB at tt, slow and fast, 180 degrees (one loop-breaking .ac run at each corner,
       by hand, on the bias's schematic with the copy drawn as a whole finger)

The areas are those that ``make layout`` prints for each cell's bounding box.

.. image:: sherot_leaves.png

.. image:: sherot_macro.png

The bias has no amplifier and no self-biased branch, and its one local loop has a DC gain far below unity, so it
needs neither compensation nor start-up.

I/Q pair
--------

sherot_iq holds one bias and two channels, i and q, each with its own retiming, core, low cells and load. The
two channels share the iref and clk pins and the bias lines vbp and vbpc, which feed 154 fingers. Each channel
takes its own code from its own logic instance (code_i, code_q), and the two logic instances share clk, rst_n,
dem_en and dem_acc. Because the bias is shared, the reference pair's error, which sets each die's gain, is
common to both channels, and the gain match rests on each channel's fingers and loads.

.. code-block:: text

   code_i[8:0] --> sherot_logic --> sel_*_i --+
   code_q[8:0] --> sherot_logic --> sel_*_q --+--> sherot_iq_macro
                                              |     sherot_iq
                                              |       sherot_bias <-- iref; vbp, vbpc to both channels
                                              |       sherot_channel i --> outp_i, outn_i
                                              |       sherot_channel q --> outp_q, outn_q
                                              |     sherot_load i, sherot_load q

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Macro pin
     - Edge
     - Function
   * - vdda
     - bottom
     - analog supply
   * - vssa
     - right
     - analog ground
   * - iref
     - right
     - reference current, 2 uA, shared by both channels
   * - clk
     - left
     - sample clock, one column to both clock buffers
   * - sel_top0_i to sel_lsb2_i
     - bottom
     - channel i's 17 select lines
   * - sel_top0_q to sel_lsb2_q
     - top
     - channel q's 17 select lines
   * - outp_i, outn_i, outp_q, outn_q
     - right
     - each channel's outputs across its own loads

The drawn pair, sherot_iq_macro, is 126.8 x 214.9 um (27,241 um2). Channel i and its load stand as in the
converter's macro with the bias above the core, and channel q with its load is the mirror image about a line
through the middle of the bias, so the two finger arrays face each other across it. vbp and vbpc run from core
to core on straight Metal3 lines past the bias. The macro passes DRC and LVS (1509 devices, 42 ports), and its
abstract view is build/lef/sherot_iq_macro.lef. On the macro's flat extraction each channel's differential LSB
reads 1.011 mV at tt, 1.104 mV at slow and 0.918 mV at fast on both channels (bench/iq_macro_lsb.sp,
signoff/sherot_iq_macro.toml, extracted layout, run of commit 041b928).

The kit's mismatch does not model a linear gradient, which changes the gain match by the gradient times the
distance between the channels' centroids. The centroids of each channel's 77 current-source fingers lie 71.79 um
apart on one vertical line (printed by layout/sherot_iq.py from the drawn layout), so a gradient of 1% per mm
gives a gain difference of 0.072%. That is under 0.1%, so the channels keep separate centroids.

.. image:: sherot_iq_macro.png

The pair's figures below come from signoff/sherot_iq.toml in the .ci/run of commit 8f3a827 on a clean clone, each
row the project's own. The model bench runs one die's bias, both channels and both loads on the extracted leaves
in one transient through the pair's schematic, reading unit k of both channels in the same hold, and then each
channel's real-number model with its own logic on a complex tone (i = cos, q = sin, -1 dBFS, 193 cycles in 4096
samples, LW-DEM). Its bench stands in its own channel that drives each switch pair from its select line, so the
retiming is left out of that deck.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure (source)
     - Limit
     - tt
     - slow
     - fast
   * - Gain match, i's differential gain over q's less one, largest of 20 dies (model bench, extracted leaves)
     - within 1%
     - 0.44%
     - 0.48%
     - 0.42%
   * - Image rejection, worst of 20 dies (model)
     - at least 45 dBc
     - 54.5 dBc
     - 53.8 dBc
     - 55.0 dBc
   * - SFDR of i and of q, worst of 20 dies (model)
     - at least 55 dBc
     - 63.7, 63.4 dBc
     - 62.7, 62.3 dBc
     - 64.4, 64.1 dBc
   * - Crosstalk, largest shift of the held channel's period average (crosstalk bench, extracted leaves)
     - at most 0.01 LSB
     - 0.0335 LSB (missed)
     - 0.0361 LSB (missed)
     - 0.0499 LSB (missed)
   * - Crosstalk, largest difference inside a period (same bench, printed)
     -
     - 0.16 LSB
     - 0.11 LSB
     - 0.30 LSB
   * - Conversion of i and q, largest settled-sample error from a fitted line, 64 samples (convert bench, extracted leaves, tt)
     - at most 1 LSB
     - 0.056, 0.030 LSB
     -
     -
   * - Analog power of the pair, bias and both channels (same bench, tt)
     -
     - 169.2 uW
     -
     -

The gain match is the random part alone, because the two channels share the reference pair. The linear
gradient adds the 0.072% per 1% per mm given above.

The two channels share vbp and vbpc. A channel that steps between mid-scale and either end of its range moves each
unit's switch source node by about 3.8 mV, and the core couples that node to vbp (44.5 fF) and vbpc (18 fF), so
both lines take a small charge that reaches the other channel at once. The shift moves every finger of the other
channel by the same fraction, which cancels between its outputs at mid-scale and counts fully at codes 0 and 511.
The crosstalk bench therefore holds one channel at 511 (q) or 0 (i) while the other steps 0 and 511 in turn for 16
periods from mid-scale and back, and the held channel's period average moves by up to 0.05 LSB, five times the
project's limit of 0.01 LSB. A channel held at mid-scale moves by about 1e-4 LSB, and the bench reads under 0.0004
LSB with both channels held (hand runs at commit 0e9448d). Hand runs that split the lines at tt, on copies of the
bench's deck at commit 4585d56, show that vbp carries most of the kick: an ideal vbp for both channels reads 0.0048
LSB, and decoupling would need well over 100 pF on each line. A resistor of 500 kOhm from each line to each channel
met the row (0.0044, 0.0034 and 0.0081 LSB at tt, slow and fast, commit e54c7b2), but the fingers' gate current in
it lowered each channel's gain by about 0.5% and varied with the output voltage, and the pair's model bench stopped
on 5 of 60 dies, so it was not taken. The row stands open with three recorded attempts, and a lower output
resistance of the bias on vbp, which changes the drawn bias leaf, is the way left (failure note "Crosstalk of the
pair through the shared bias").

The pair's convert bench runs both channels on transistors with their logic in d_cosim, a coded cosine of 7 cycles
in 64 samples on i and the sine on q, LW-DEM. Both logic blocks are compiled into one library
(rtl/sherot_iq_cosim.sv), because ngspice's Verilator shim keeps its state in the library and one run cannot hold
two instances of it (failure note "Pair convert bench and the d_cosim shim"). The pair's analog power, 169.2 uW
at tt, is under twice the single converter's 86.6 uW, since the bias is shared. With the accumulated rotation on,
the logic of each channel adds the 19.4 uW given above.

Known limits
------------

- The dem_gain stretch row is not met: 3 of 20 dies gain 6 dB at each of tt, slow and fast, with a median gain
  of 3.2, 3.4 and 2.9 dB (model). The static stretch row static_dem_gain, from the same dies' unit currents alone,
  is likewise short.
- The model leaves out the slow recovery of the bias nodes after an edge and the retiming's delay from the clock
  pin, as stated above.
- The benches other than the macro's own simulate the leaves' extractions with the parents on their
  schematics. The loads of the wires between the leaves in those schematics come from the macro's extraction at
  tt, by hand, with couplings under 1 fF sent to vssa.
- The segment skew between the top, middle and low slices is stated above from a NumPy estimate and is not
  carried by the model.
- The output noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices
  are silent in transient.
- With accumulated rotation the worst idle tone at slow reads -49.7 dBFS, over the project's row of -50 dBFS
  (die 13 of 20, code 219), and 8 of 20 dies gain 6 dB over held rotation, short of the stretch row's 11.
- The rotation logic with accumulated rotation is over its power budget of 2 uW.
- The crossings of the process, supply, temperature and passives ranges beyond the three corners were run once
  outside CI (doc/crossings.rst, ``make crossings`` at commit a7af5b4, every leaf extracted). The driver,
  headroom, model, latch race and full-scale benches met all 150 figures at 15 crossings, the model bench with
  one die without mismatch.
- The I/Q pair's crosstalk row (0.01 LSB) is not met; see "I/Q pair".
- signoff/pending lists the idle tone at slow and the pair's crosstalk as open, and no row of the specification.

The plots are drawn by ``python3 -m sherot.curves`` (python/sherot/curves.py) from the records of the same CI
run, and the pictures of the layouts by layout/plot.py (``make pictures``).
