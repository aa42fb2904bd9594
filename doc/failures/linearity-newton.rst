Linearity sweep over its time limit
===================================

Cause
-----

The first linearity bench solved each of the 512 codes as a DC operating point, in a ``.dc`` sweep. A switch
gate that moves by the full supply between two points takes Newton out of reach of the last solution in the
PSP models, so most points fell back to gmin stepping. A core alone with ideal gate sources needed gmin
stepping at every step at tt and slow, and none when the same gate step was split into 100 steps. At tt the
sweep cost 1478 CPU-seconds, at fast 2989, and at slow 6 to 21 s a point (hand runs over Gray indices 0 to 31
and 256 to 287), so the slow run did not finish within 60 and then 90 minutes in CI, although it ran as four
processes.

Tried and dropped (hand runs, 32 codes at slow): ``itl2`` up to 500, ``gmin``, ``gminfactor``, ``abstol``,
``vntol``, KLU, ``noopiter`` and an ``optran`` fallback; none removed the gmin stepping. ``rshunt`` of 10 GOhm
removed it at tt, but moved the output by up to 0.81 mV (1.6 LSB), so it is not used.

Fix
---

The bench now holds each code, in Gray order, until the output settles, in one transient with the latches
held transparent, and samples the output at the close of each hold (python/sherot/staircase.py). A hold is
55 ns, plus 5 ns for each bit position of the bit that moved. Over Gray indices 0 to 31 the samples agree with
the DC operating points within 2.6 uV at tt, 2.9 uV at slow and 4.9 uV at fast, under 0.01 LSB (hand runs,
schematic); with 40 ns holds the error was 16 uV. The cost is about 3 to 5 CPU-seconds a code at every corner,
and the sweep runs as eight processes.

Stall at the fast corner
------------------------

In the first CI run of the held codes, the piece of Gray indices 448 to 511 at fast stopped with 'timestep too
small' at node iref, 4.6 ns into the step from code 262 to 258 (the 500 nA cell turning off); a hand run of
the same deck stops at the same point. The sweep then resumed such a piece from the operating point of the code
it was holding, which turned a stall into a pass and took an operating point for the transition that the bench
claims. The resume is gone. Every deck now feeds iref from a bench reference of 2 uA with 100 MOhm of source
impedance and 2 pF of pin capacitance, as a real reference and pin would, and a stall fails its bench.

One process a corner
--------------------

The eight pieces cost 3,450 to 3,940 s of analysis time a corner under load, most of it in time steps forced by
the truncation error of tiny device charges. With ``.option chgtol=1e-12`` in the deck, the 512 codes run as one
ngspice process a corner. Over all 512 codes at tt, the samples agree with the same
deck at the default charge tolerance within 1.9 uV (0.002 LSB), and the INL reads 0.060 against 0.060 LSB, at
310 against 1,087 CPU-seconds (hand runs of one process each, schematic core, after the repairs to the bias and
the low cells). The pieces of the held-code sweep differed from one process only in where each piece started,
and the default-tolerance run stands for them here.
The convert deck takes the same tolerance. At tt its 128 samples agree with the default tolerance within 2.4 uV
(0.002 LSB), and the analog power reads 0.3% lower, at 235 against 694 CPU-seconds (hand runs, extracted core).

On the extracted core the deck takes 386 CPU-seconds at tt and 650 at slow run alone, over the budget of 600 at
slow. A charge tolerance of 1e-11 or 4e-12 took 706 and 721 s, and holds of 45 ns in place of 55 ns took 684 s,
with the INL unchanged (0.056 LSB, hand runs at slow). The time goes into the 511 transitions, where the latches
and drivers switch, rather than into the holds. Holding the time step under 20 ns did not cut it either
(394 s at tt), and it moved the INL from 0.063 to 0.109 LSB.

Gates driven from the bench
---------------------------

A static transfer needs only the switch gates' levels, so the bench now drives every gate from bench sources
through 2 kOhm, with the code bits and their complements in Gray order, and leaves the latches, drivers and
clock buffer out. Their stiff nodes made each time step about ten times as costly. The INL reads 0.0632,
0.0564 and 0.0755 LSB at tt, slow and fast against 0.063, 0.057 and 0.075 with the latches and drivers, at
74, 65 and 56 CPU-seconds of analysis time against 386, 650 and 373 (signoff sim of each corner, extracted
core). The slow corner is within its budget again.
