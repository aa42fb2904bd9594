Sherot datasheet
================

Sherot is a 9-bit, 4 MS/s current-steering transmit DAC for the baseband of a narrowband IoT sensor-node radio,
on the sg13_lv devices of IHP SG13G2 at 1.2 V. It steers 63.875 uA of cascoded PMOS current between two
internal 4 kOhm rppd loads and delivers a differential voltage of about ±256 mV. The code is split 3+3+3. The
two upper segments each hold seven equal units on a ring, and lightweight dynamic element matching (LW-DEM)
rotates the start of each ring by lower bits of the same code, so the rotation needs two barrel shifters and no
pseudo-random generator. The three lowest bits drive binary cells of 500, 250 and 125 nA. There is no trim.

.. code-block:: text

   code[8:0], dem_en, rst_n
      |
   sherot_logic: register on the falling edge of clk, rotation encoder, two 7-unit rotators
      | sel_top[6:0]  sel_mid[6:0]  sel_lsb[2:0]
      v
   sherot_retiming: 17 x sherot_latch (transparent while clk is high) <-- sherot_clkbuf <-- clk
                    17 x sherot_driver (low crossing) --> gp/gn pairs
      v
   sherot_core (7 x 8 uA, 7 x 1 uA, drawn) + sherot_lsb (500, 250, 125 nA) <-- vbp, vbpc <-- sherot_bias <-- iref
      v
   outp, outn --> sherot_load (2 x 4 kOhm rppd to vssa) --> next stage (1 pF each)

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
   * - code[8:0]
     - input
     - offset-binary sample, held around the falling edge of clk
   * - outp, outn
     - output
     - differential voltage across the internal loads, 0 to 0.3 V on each pin; the next stage is 1 pF on each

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

Timing
------

The logic registers code and dem_en on the falling edge of clk and settles its 17 select lines within a few
nanoseconds. The latches are transparent while clk is high, so every switch moves on the rising edge of clk,
half a period after the code was sampled, and the output settles from that edge. The latches close on the
falling edge while the register launches the next code, so no select line may move within 0.5 ns of the
falling edge at the clk pin. The flow's SDC states this as a minimum output delay of -0.5 ns against the
falling edge, and its maximum output delay requires every select line to settle 5 ns before the rising edge.

rst_n clears the register asynchronously to code 0, which steers every unit to outn. dem_en is registered with
the code, so a change of rotation mode takes effect on the same rising edge as the code that follows it.

The latch race bench drives one latch's data 0.2 ns after the falling edge at the clk pin, at the slow corner
with the data swinging to 1.32 V, and moves the data earlier in steps until the latch fails. The latch still
holds data that moves 0.155 ns before the edge (a margin of 355 ps over the 0.2 ns). The routed logic's earliest
select line moves 0.59 ns after the falling edge at the clk pin (flow bench, fast Liberty), so the latches keep
about 0.75 ns of margin at that arrival. Both figures are taken at the pin, so the clock buffer's delay to the
latches is inside them.

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run`` in the .ci/run of commit a67d5a5 on a clean clone. The corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The
source column says where a figure comes from. "Extracted" means transistors with the core's netlist extracted
from its drawn layout (capacitance only) and every other analog block on its schematic with estimated wire
loads. "Model" means the real-number model with its parameters from that corner's and die's block runs on
the extracted core. A model row gives the worst of 20 dies, each with its own mismatch draw.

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
     - 0.059 LSB
     - extracted, mismatch off
   * - SFDR, -1 dBFS, 193 cycles in 4096 samples, worst of 20 dies
     - at least 55 dBc
     - 63.98 dBc
     - 62.86 dBc
     - 64.74 dBc
     - model
   * - Full scale (512 LSB of output current)
     - 61.44 to 66.56 uA
     - 64.72 uA
     - 64.87 uA
     - 64.64 uA
     - extracted
   * - Differential endpoint INL, rotation held
     - at most 0.25 LSB
     - 0.063 LSB
     - 0.056 LSB
     - 0.076 LSB
     - extracted, mismatch off
   * - Settling error 100 ns after the clock edge, full-scale step
     - at most 0.5 LSB
     - 0.0001 LSB
     - 0.0005 LSB
     - 0.0005 LSB
     - extracted
   * - Power of the analog blocks, 4 MS/s full-scale sine
     - at most 180 uW
     - 85.8 uW
     -
     -
     - extracted
   * - Power of the routed logic, 4 MS/s full-scale sine
     - (total below)
     - 7.94 uW
     -
     -
     - routed block, OpenSTA
   * - Total power
     - at most 200 uW
     - 93.7 uW
     -
     -
     - sum of the two above
   * - Model agreement: rms sample error against the transistors, 128 samples
     - at most 0.5 LSB
     - 0.0145 LSB
     -
     -
     - model against extracted
   * - SFDR, -1 dBFS, 1361 cycles in 4096 samples, worst of 20 dies (stretch)
     - at least 55 dBc
     - 63.94 dBc
     - 62.81 dBc
     - 64.70 dBc
     - model
   * - Dies whose LW-DEM SFDR beats held rotation by 6 dB (stretch)
     - at least 11 of 20
     - 5 of 20
     - 5 of 20
     - 4 of 20
     - model
   * - Median SFDR gain of LW-DEM over held rotation
     - (6 dB, stretch)
     - 3.58 dB
     - 3.58 dB
     - 3.22 dB
     - model
   * - Worst SFDR with rotation held, of 20 dies
     -
     - 60.63 dBc
     - 59.38 dBc
     - 61.47 dBc
     - model
   * - Differential LSB, (V(511) - V(0)) / 511, median of 20 dies
     -
     - 1.014 mV
     - 1.107 mV
     - 0.922 mV
     - extracted
   * - Headroom: least Vsd - Vdsat of every finger and the reference pair
     - at least 0 mV
     - 31.5 mV
     - 22.8 mV
     - 30.0 mV
     - extracted
   * - Level of the falling switch gate where the rising one passes it
     - at most 0.15 V
     - 0.071 V
     - 0.057 V
     - 0.079 V
     - schematic
   * - Excursion of a low cell's switch source node on an edge
     - at most 50 mV
     - 15.3 mV
     - 13.3 mV
     - 21.2 mV
     - schematic
   * - Finger mismatch: variance of the seven middle units over their mean squared, mean of 20 dies
     - at most 1.0e-4 (tt), 1.44e-4 (slow)
     - 4.83e-5
     - 6.36e-5
     - 4.00e-5
     - extracted
   * - Model against the same die's array at 32 codes, largest of 20 dies
     - at most 0.1 LSB
     - 0.029 LSB
     - 0.029 LSB
     - 0.041 LSB
     - model against extracted

The logic meets its own rows. The self-checking bench in Icarus finds no failure over every code with rotation
active and held, no output is unknown after reset, and the routed block has no routing violation. Its worst
setup slack is 24.36 ns and its worst hold slack 0.093 ns over the slow and fast Liberty with a 5% derate (the
hold slack at fast is the flow's hold margin of 0.1 ns less 7.5 ps).

Spurs and the model
-------------------

.. image:: spectrum_tt.png

.. image:: sfdr_dies.png

The spurs come from the real-number model, model/sherot_model.sv, run with the logic over 4096 samples of each
tone. For each die the model bench first runs the die's blocks on transistors: every unit alone on outp, both
loads (voltage over current of each), the full-scale current, 32 codes of the tone, each held until settled, and a
full-scale step. The model then takes each unit's current, both load resistances, one output resistance, and a
time constant with a delay. The output resistance is set by the full-scale current against the sum of the
units read alone, and is shared by the units in proportion to their weights. Its median is 15 MOhm at tt. The
time constant is 4.35, 5.18 and 3.59 ns and the delay 0.45, 0.41 and 0.48 ns at tt, slow and fast. The delay
is counted from the switch gates' edges, so the retiming's own delay from the clock pin is not in it. That
delay is common to every code and moves no spur. Each spectrum is taken from the model's output averaged from
one rising edge to the next, which is the held waveform that a reconstruction filter sees.

The model has one time constant and no code-dependent dynamics, so the 1361-cycle figure differs from the
193-cycle one only by the hold and the settling. The block runs show one code-dependent term that the model
leaves out: the bias nodes recover from a switching edge over some hundreds of nanoseconds, and readings 150 ns
after a large step still moved by up to 8 uV over their last 50 ns (under 0.01 LSB) in a hand run of the
blocks at tt.

LW-DEM lifts the worst die's SFDR by about 3 dB at every corner, and its median gain over held rotation is 3.2
to 3.6 dB, with 4 or 5 dies of 20 gaining 6 dB or more. The dem_gain stretch row, which asks for 11 of 20, is
not met. Because the rotation is a function of the same code, the converter stays static in the code, and the
gain stays near the 3 to 5 dB that the design review predicted. The finger mismatch is never raised to chase it.

Transfer and settling
---------------------

.. image:: transfer.png

The upper plot gives each corner's transfer against a nominal 1 mV a code. The gain follows the rppd loads,
about 9% high at slow and 9% low at fast. The lower plot gives the endpoint INL of the linearity bench, whose
every code is held at rotation zero until settled, with the switch gates driven from bench sources through
2 kOhm.

.. image:: settling_tt.png

The settling bench steps the whole converter from code 0 to 511 and back, and reads the error 100 ns after each
rising clock edge.

Area, power and bias
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Drawn core (the 14 upper units and their switch pairs)
     - 63.9 x 63.3 um, 4046 um2, from layout/sherot_core.py
   * - Routed logic
     - 180 cells, 2079 um2 of cells in a core of 3456 um2, die 96.4 x 96.4 um
   * - Analog power at tt, 4 MS/s full-scale sine
     - 85.8 uW (convert bench, vdda)
   * - Logic power at typical, same activity
     - 7.94 uW (flow bench, OpenSTA)
   * - Bias loop gain (vbp, copy, sink, vbpc, reference cascode)
     - -30.7, -28.5 and -32.1 dB at tt, slow and fast, 180 degrees (one loop-breaking .ac run at each corner,
       by hand, on the schematic)

.. image:: sherot_core.png

The bias has no amplifier and no self-biased branch, and its one local loop has a DC gain far below unity, so it
needs neither compensation nor start-up.

Known limits
------------

- The dem_gain stretch row is not met: 5, 5 and 4 of 20 dies gain 6 dB at tt, slow and fast, with a median gain
  of 3.6, 3.6 and 3.2 dB (model). The static stretch row static_dem_gain, from the same dies' unit currents alone,
  is likewise short.
- The model leaves out the slow recovery of the bias nodes after an edge and the retiming's delay from the clock
  pin, as stated above.
- No noise figure is given. ngspice has no periodic noise analysis and its devices are silent in transient, and
  no .noise estimate has been made.
- The crossings of the process, supply, temperature and passives ranges beyond the three corners were run once
  outside CI (doc/crossings.rst, ``make crossings`` at commit e3a2c6d): the driver, headroom, model, latch race
  and full-scale benches met all 150 figures at 15 crossings, the model bench with one die without mismatch.
- signoff/pending lists no open row.

The plots are drawn by ``python3 -m sherot.curves`` (python/sherot/curves.py) from the records of the same CI
run, and the picture of the core by layout/plot_core.py.
