I/Q trim loop design failures
=============================

Code updated on the rising edge
-------------------------------

The first integrator sampled the comparator's decision on the falling edge and
moved the code on the next rising edge. A behavioural model of the loop (the
integrator against a first-order detector with the 5 ns time constant) needed
up to 32 decisions to settle. Each decision then reflected the code of two
updates before, so every gear overshot by one extra step before it saw a
change of sign. The code now moves on the same falling edge, which leaves half
a cycle (1.5 time constants) for the detector before the next decision. The
same model settles within 17 decisions for every target code, so the trim run
is bounded at 32.

Settled code judged against the last code
-----------------------------------------

The bench first called the code settled when every later code lay within one
LSB of the last one. In the fine gear the integrator dithers over three codes
around its target, and a trace that ended on the edge of that band was
reported as not settled. The settled band may now span 2 LSB over the last 8
decisions, and the settled code is the one held most often in that window.

Bridge delays
-------------

The smoke deck showed ctrl_clk reaching the integrator 1 ns late, because
adc_bridge has its own rise_delay and fall_delay, 1 ns by default, besides the
dac_bridge edges. The bench sets them to 10 ps.

Trim run over its CPU budget
----------------------------

The trim run at the typical corner first took 826 CPU seconds for 502 ns
against a budget of 300 s, with the whole c2c behind div4. c2c's input
followers now stand in for the converter, which brought it to 666 s. The deck
still holds 145 transistors, most of them npn13G2 with self-heating nodes, and
runs at about 3 ms a time step at 50 steps an input period. Short runs with a
stand-in divider put div4 at roughly a third of that time, because both of its
stages switch in every step. Loading I with a copy of qload (div4's input
stage) in the trim run alone would bring it to roughly 400 s. The bench still
loads I with the whole div4, so the budget is not met.

Bench CPU against the plan
--------------------------

The first cut ran the range at 200 steps an input cycle in every run, trimmed
for 32 decisions (501 ns) and measured 30 ns at 200 steps, which cost 19 to 41
CPU-minutes a run in CI. The bench now works as follows:

- The range run (codes 0 and 127) runs at the three corners only, because its
  rows are judged there. A mismatch sample prints a note in its place.
- Range and measure run at 50 steps a cycle, each over one comparator period
  (15.15 ns) after 6 ns.
- The trim stops after 24 decisions (380 ns). The traces enter their final band
  within 17, and the last 8 show the dither band that gives the settled code.
- The trim run loads I with a copy of qload in place of div4 and the c2c
  followers. qload is div4's input stage, so the load on I is the same, while
  both stages of div4 switched in every step. The measure run keeps div4.

Before the step was changed we compared 50 and 200 steps a cycle on the same
netlist (schematic, typical models, ``iq`` bench by hand):

.. list-table::
   :header-rows: 1

   * - Figure
     - 50 steps
     - 200 steps
     - Difference
   * - skew at code 0, typ
     - -6.519°
     - -6.499°
     - 0.020°
   * - skew at code 127, typ
     - +6.589°
     - +6.577°
     - 0.012°
   * - skew at code 10, typ, 15 fF planted on Q
     - -0.330°
     - -0.322°
     - 0.009°
   * - phase error of mismatch sample 5 at its trimmed code 60
     - 0.835°
     - 0.858°
     - 0.023°

Every difference is below 0.05°, which is small against the 1.5° and 6° rows,
so 50 steps a cycle is used. At 200 steps the range run took 431 CPU-seconds
and the measure 221 to 238, against 109 and 52 to 61 at 50.

The budget of the plan is not met. A time step costs two to three times the
3 ms that the plan assumed, measured while the machine was shared by eight
runs. The trim run holds 161 000 steps, and its CPU sets the figure:

.. list-table::
   :header-rows: 1

   * - Run (schematic, by hand or ``signoff sim``)
     - Range
     - Trim
     - Measure
     - Total
   * - typ, wider corrector, qload on I in the trim
     - 143 s
     - 1182 s
     - 83 s
     - 23.5 min
   * - fast, wider corrector, qload on I in the trim
     - 197 s
     - 1443 s
     - 110 s
     - 29.2 min
   * - mismatch sample 5, first qdiv, div4 in the trim
     - none
     - 1049 s
     - 61 s
     - 18.5 min

Thirteen runs at these rates take about 280 CPU-minutes against the 70 of
the plan. A trim run at 25 steps a cycle at typ settled on the same code (45)
and read the untrimmed skew 0.03° apart, in 673 CPU-seconds, but one corner is
too little evidence to halve the step of the trim, so the bench keeps 50.

Trim that could not fail
------------------------

The untrimmed skews of the first cut (-0.65° to +0.70°) already passed the
1.5° rows, so a trim that did nothing would have passed as well, and mismatch
sample 5 trimmed from 0.28° to 0.93°. The bench now prints the untrimmed skew
(skew_untrimmed_deg), read at mid code over the comparator period that ends
0.5 ns before the first decision of the trim run.

The corner runs carry a planted skew, a plain 7.5 fF capacitor on each side of
Q in the bench only. It delays Q by about 3° at the pins, which the trim must
remove to pass the iq_planted row (planted_error_deg, at most 1.5°). The same
trim serves the iq_phase_corners row. The range run and the mismatch samples
carry no plant.

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - Plant
     - Untrimmed
     - Code
     - Trimmed
   * - typ, first qdiv
     - 15 fF
     - +5.91°
     - 10
     - -0.33°
   * - typ, qdiv with the wider corrector
     - 7.5 fF
     - +3.12°
     - 45
     - -0.24°
   * - fast, qdiv with the wider corrector
     - 7.5 fF
     - +2.98°
     - 42
     - +0.10°
   * - slow, qdiv with the wider corrector
     - 7.5 fF
     - +3.03°
     - 52
     - -0.44°
   * - mismatch sample 5, first qdiv
     - none
     - -0.42°
     - 60
     - -0.83°

The three corner runs share one netlist. Sample 5 still trims away from zero, toward the offsets of the detector and
the comparator, as the plan expects until both offsets are cancelled.

Integrator file not found
-------------------------

A trim run in a folder with a capital letter in its name stopped with "Unable to
open input file", because ngspice lowers the case of the d_cosim sim_args and
Icarus then looked for another folder. The deck now names the compiled
integrator as ./iq_cosim.vvp, relative to the run folder where ngspice starts.

Trim cost
---------

The trim at 50 steps a cycle costs 1015 to 1443 CPU-seconds a run, so the 13
runs of a signoff run come to about 280 CPU-minutes against the 70 planned. We
tried two savings in the trim run alone: 25 steps a cycle, and a copy of qload
in place of div4 on I. At typ without mismatch the trim settled on the same code
as before (45), in 673 CPU-seconds instead of 1182. In mismatch sample 1 it did
not. The cheap trim read the untrimmed skew as -0.57 degrees, settled on code 75
and left +1.67 degrees, while the full trim (50 steps, div4 on I) read +0.14
degrees, settled on code 58 and left -0.84 degrees (both measured at 50 steps
with div4). So the trim runs at 50 steps a cycle with div4 again, and the CPU
stays over its budget (ci-cpu in signoff/pending).
