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

Bench over its share of the CI budget
-------------------------------------

The clean-clone signoff run spent 221 CPU-minutes in the 13 iq runs, against
200 for the whole signoff run on a 2-core machine. The trim took 672 to 1443
CPU-seconds a run, the measure 52 to 240 and the range 100 to 430. Device
evaluation sets the cost. About 75% of it is matrix load, at 3.6 Newton
iterations a time point, and ``.option klu`` gave nothing, so the savings come
from fewer time points and fewer devices. The bench now runs as follows:

- The trim runs at 30 steps an input cycle, and range and measure stay at 50.
  The measure run judges the trimmed code at 50 steps, so a coarse trim can
  only cost phase error and can never pass a wrong code.
- Every run loads I with div4's first stage and the two followers that clock
  the second stage, in a subcircuit ``div4_first`` that the bench cuts from
  div4. Elements on the nets of the second stage (``m2_*``, ``s2_*``,
  ``out_p``, ``out_n``) are dropped with the c2c followers behind them. Once
  div4 is drawn and its nets lose these names, the bench stops with an error
  and the cut must be redone on the extracted cell.
- The trim stops after 22 decisions, and the last 6 must lie within 2 LSB.
- The measure run reads skew and duty over half a comparator period
  (7.58 ns) after 6 ns. The range runs keep a whole period.

We compared each change with the bench as it was on one netlist (schematic,
cells of the divider with the cascoded tails and a bias start-up with a
3.9 MOhm pull-up),
with runs by hand. A code is the settled code of the trim, and a skew is read
at the pins at 50 steps. CPU-seconds of runs that ran side by side are
comparable, while others moved by up to 50% with the load of the machine, so
the Newton iterations are given where they decide.

.. list-table::
   :header-rows: 1

   * - Change
     - Runs compared
     - Before
     - After
     - CPU
   * - div4 first stage in place of div4 and the c2c followers
     - measure at code 45, typ with plant
     - -0.2403°, 50.006 %
     - -0.2381°, 50.007 %
     - 62 s to 55 s
   * - the same
     - measure at code 42, fast with plant
     - +0.1018°, 50.005 %
     - +0.1045°, 50.005 %
     -
   * - the same
     - range at code 127, fast, half period
     - +8.7654°
     - +8.7695°
     -
   * - the same
     - trim at 50 steps, slow with plant
     - code 52
     - code 52, same trace
     -
   * - trim at 30 steps, not 50
     - typ with plant (50 steps with the whole div4)
     - code 45, untrimmed +3.123°
     - code 46, untrimmed +3.057°
     - 402 700 iterations at 30 steps
   * - the same
     - slow with plant
     - code 52, untrimmed +2.968°
     - code 52, same trace, +2.902°
     - 549 700 to 390 300 iterations
   * - the same
     - fast with plant (50 steps with the whole div4)
     - code 42, untrimmed +2.981°
     - code 41, untrimmed +2.905°
     - 538 600 iterations at 30 steps
   * - trim at 40 steps, not 50, whole div4
     - mismatch sample 3
     - code 63, untrimmed -0.621°
     - code 63, same trace, -0.619°
     - 592 700 to 508 300 iterations
   * - trim at 30 steps, not 50
     - mismatch sample 1
     - code 66, untrimmed -0.076°
     - code 66, same trace, -0.072°
     - 591 200 to 408 000 iterations
   * - the same
     - mismatch sample 3
     - code 71, untrimmed -0.609°
     - code 71, same trace, -0.606°
     - 592 500 to 406 600 iterations
   * - 22 decisions with 6 held, not 24 with 8
     - the traces above and four older ones
     - codes 46, 52, 41, 66, 71
     - codes 46, 52, 42, 65, 72
     - 8% of the trim
   * - measure over half a period
     - code 45, typ with plant
     - -0.2381°, 50.007 %
     - -0.2346°, 50.010 %
     - 55 s to 33 s
   * - the same
     - code 42, fast with plant
     - +0.1045°, 50.005 %
     - +0.1314°, 50.008 %
     -
   * - range over half a period (not taken)
     - code 0, fast, whole div4
     - -9.0991°
     - -9.0486°
     - about half
   * - ``reltol=5e-3`` (not taken)
     - measure at code 45, typ, half period
     - -0.2346°, 20 737 iterations
     - -0.2312°, 19 669 iterations
     -

Every code of the 30-step trim lies within 1 LSB of the 50-step trim, and in
both samples the trace is the same decision for decision. The older traces of
24 decisions (typ, slow and fast on this netlist, sample 5 on the first qdiv)
give the same codes within 1 LSB when read at 22 decisions with 6 held. A
behavioural model of the integrator with a first-order detector settles within
17 decisions up to a 10 ns time constant at every target code. The slow traces
fit a 15 ns constant, where 22 decisions with 6 held miss the same 8 targets
out of 1260 as 24 with 8. Cutting to 20 decisions would miss 83 of them, so the
trim keeps 22.

We also ran the trim at 25 steps a cycle on the same netlist, each against the
30-step trim read at 22 decisions with 6 held. It settled on the same code at
typ and slow with the plant (46 and 52) and in mismatch sample 1 (65), but on
70 against 72 in sample 3, 2 LSB away. It also saved no CPU that we could see
on the loaded machine (715 to 742 CPU-seconds a trim), so the trim stays at 30
steps.

The range over half a period moved the skew at code 0 at fast by 0.051°, over
the 0.05° we allow for a bench change, so the range keeps a whole comparator
period. A looser ``reltol`` saved 5 to 8% of the Newton iterations and was left
out.

The bench as it now stands took these CPU-seconds, by hand on the machine
shared by about eight runs. The runs before are the signoff run at typ and the
runs by hand at slow, fast and in both samples on the same netlist, whose
sample runs we stopped after the trim.

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - Range
     - Trim
     - Measure
     - Total before
     - Total after
     - Code, skew, duty after
   * - typ with plant
     - 143 s to 117 s
     - 1182 s to 635 s
     - 83 s to 37 s
     - 1409 s
     - 788 s
     - 46, -0.061°, 50.010 %
   * - slow with plant
     - 180 s to 89 s (half period)
     - 1274 s to 753 s
     - 87 s to 39 s
     - 1541 s
     - 881 s
     - 52, -0.455°, 49.989 %
   * - fast with plant, bias start-up with a 50 kOhm pull-up
     - 197 s to 117 s
     - 1443 s to 810 s
     - 110 s to 45 s
     - 1750 s
     - 972 s
     - 42, +0.131°, 50.008 %
   * - mismatch sample 1
     - none
     - 1215 s to 642 s
     - 36 s
     - about 1290 s
     - 678 s
     - 65, -0.074°, 49.947 %
   * - mismatch sample 3
     - none
     - 1216 s to 619 s
     - 34 s
     - about 1290 s
     - 653 s
     - 72, +0.462°, 50.107 %

The range figures moved by at most 0.011° (typ -13.198° and +12.722°, fast
-9.097° and +8.795°, slow at half a period -21.011° and +20.315°). A corner run
now takes 790 to 970 CPU-seconds and a sample run about 670, so the 13 runs
come to about 155 CPU-minutes on this machine against about 290 before. Scaled
to the clean-clone run, which took 221, that is about 120 CPU-minutes. The 80
we aimed at for this bench are not met, because the trim still holds 22
comparator periods of the whole detector path at 30 steps a cycle.

At fast, the bias start-up with the 3.9 MOhm pull-up lost its operating point
in the range run at code 0 once div4's second stage was out, although the whole
div4 found it. The start-up with the 50 kOhm pull-up found it in both range
runs, so we take this for the start-up of that bias and not for the deck.

Mismatch samples are redrawn by a change of the deck
----------------------------------------------------

The mismatch of the kit is drawn with ``agauss`` for every device instance,
in the order in which ngspice expands the deck, so a sample keeps its seed but
becomes another circuit when a device is added or removed ahead of others. With
div4's second stage out, sample 1 trimmed to code 66 instead of 58 and sample 3
to 71 instead of 63, both at 50 steps. At a fixed code 63, sample 3 read
-0.499° with the whole div4 and -0.893° with its first stage. The samples above
are therefore compared on the same deck at 50 and 30 steps. The ten samples of
a signoff run are new circuits after this change, so the samples that find no
operating point need not be 2 and 4 any more.

The sample 1 comparison under "Trim cost" met the same effect. Its cheap trim
loaded I with qload and read an untrimmed skew of -0.57° against +0.14°, which
no change of the time step explains. Its code 75 against 58 does not show that
25 steps are too coarse.

Trim too slow for its CPU share
-------------------------------

The clean-clone signoff run spent 188 of its 276 CPU-minutes in the 13 iq
runs, against 200 for everything. The trim needed 22 comparator periods
because the detector reached only about 72% of a code step in the 7.58 ns
between the integrator's update and the next decision, so the gear-shift
integrator overshot (typ trace 48 32 40 48 56 52 48 44 46 48 47 46 45 ...).
We changed three things:

- iqdet averages with 0.2 pF instead of 0.78 pF and its followers drive
  0.5 pF instead of 1 pF, which leaves 0.2%, 2.7% and -1.2% of an 8 LSB code
  step at the comparator at typ, slow and fast (I/Q detector design failures,
  "Averaging too slow for the trim").
- The integrator approximates from code 64 in steps of 32, 32, 16, 16, 8, 4,
  2 and 1 LSB, one a decision, and then tracks at 1 LSB for every two
  decisions of one sign. The repeated large steps let a later decision undo
  one taken on a detector that had not settled. An enable that falls before
  the approximation ends starts it again from code 64.
- The trim stops after 14 decisions and takes the code after the last one.
  The run counts as settled only if the last four decisions include both
  signs and their codes lie within 1 LSB, otherwise the bench fails. The
  decisions are read from the comparator output d, 0.5 ns before each
  falling edge of ctrl_clk, and each code must move against the sign of its
  decision. The first decision is taken at the first rising edge of ctrl_clk
  at 11.9 ns, which lies 42 I periods after the 2 ns of the earlier runs, so
  the comparator samples the detector's ripple at the same phase. The
  untrimmed skew is read from 6 ns to 0.5 ns before the first update.

A behavioural model of the trim (two detector poles and a corrector delay,
targets from 0.3 to 127 in steps of 0.01 LSB) ends every target within 1 LSB
after 14 decisions for step residuals up to 4% at the decision. Only targets
that lie on a code, about 93 of the 12 700, fail the settle check there, and
a real target never lies exactly on one. With poles of 1.95 and 1.3 ns and
1 ns of corrector delay (5.6% left) 358 targets fail it, so the check does
catch a detector that is too slow.

The runs below are schematic, typ, slow and fast with the planted skew by
``signoff sim`` and mismatch samples 1, 3 and 8 at typ by hand with the
bench's own trim and measure runs and signoff's sample headers. Codes and
skews are those of the measure run at 50 steps. The runs before are the
clean-clone CI run of the bench as it was (corners) and the runs by hand
recorded above (samples 1 and 3 on the netlist of that time).

.. list-table::
   :header-rows: 1

   * - Run
     - Code before
     - Skew before
     - Code
     - Trace
     - Skew, duty
   * - typ with plant
     - 46
     - -0.061°
     - 46
     - settled
     - -0.061°, 50.01 %
   * - slow with plant
     - 52
     - -0.455°
     - 52
     - settled
     - -0.444°, 49.989 %
   * - fast with plant
     - 42
     - +0.131°
     - 41
     - 32 64 48 32 40 44 42 41 41 41 42 42 41 41
     - +0.011°, 50.008 %
   * - sample 1
     - 65
     - -0.074°
     - 66
     - 96 64 80 64 72 68 66 65 65 66 66 65 65 66
     - +0.065°, 49.947 %
   * - sample 3
     - 72
     - +0.462°
     - 70
     - 96 64 80 64 72 68 70 71 71 70 70 71 71 70
     - +0.163°, 50.105 %
   * - sample 8
     - not recorded
     - -1.40°
     - 58
     - 32 64 48 64 56 60 58 59 59 58 58 59 59 58
     - -1.407°, 49.955 %

The other seven samples, run the same way, all passed the settle check:

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed
     - Code
     - Skew, duty
     - Trim CPU
   * - 2
     - +1.081°
     - 64
     - +1.044°, 50.012 %
     - 522 s
   * - 4
     - -0.293°
     - 68
     - +0.295°, 50.035 %
     - 497 s
   * - 5
     - -1.205°
     - 68
     - -0.763°, 50.161 %
     - 477 s
   * - 6
     - -1.442°
     - 72
     - -0.310°, 50.099 %
     - 464 s
   * - 7
     - +1.189°
     - 56
     - -0.004°, 49.865 %
     - 491 s
   * - 9
     - -0.016°
     - 64
     - -0.145°, 50.133 %
     - 513 s
   * - 10
     - -1.374°
     - 72
     - -0.293°, 49.974 %
     - 475 s

The worst of the ten is sample 8 at 1.407°, against 1.40° in the last CI run,
and the duty cycle lies between 49.865 % and 50.161 %.

The range moved by less than 0.01° (typ -13.201° and +12.727°, slow -21.027°
and +20.333°, fast -9.092° and +8.790°). Sample 3 trims 2 LSB lower than before
because the detector's own mismatch changed with its capacitors.

CPU
---

The trim now covers 228 ns instead of 348 ns. On the machine shared by about
eight runs it took these CPU-seconds:

.. list-table::
   :header-rows: 1

   * - Run (schematic)
     - Range
     - Trim
     - Measure
     - Total
   * - typ with plant
     - 93 s
     - 500 s
     - 36 s
     - 629 s
   * - slow with plant
     - 133 s
     - 433 s
     - 45 s
     - 611 s
   * - fast with plant
     - 172 s
     - 628 s
     - 45 s
     - 844 s
   * - sample 1
     - none
     - 469 s
     - 44 s
     - 513 s
   * - sample 3
     - none
     - 469 s
     - 41 s
     - 510 s
   * - sample 8
     - none
     - 461 s
     - 45 s
     - 506 s
   * - samples 2, 4 to 7, 9, 10
     - none
     - 464 to 522 s
     - 34 to 44 s
     - 499 to 561 s

The bench as it was, run by hand on the same netlist at typ with the plant,
settled on the same code 46 (trace 48 32 40 48 44 46 45 45 45 45 46 ...,
the old integrator on the faster detector) and read -0.061° and 50.010 % at
it. Its trim took 692 CPU-seconds for 22 decisions against 500 for the new
14, so a run now costs 24 to 30% less. The 13 runs above took 122
CPU-minutes, against about 165 for the bench as it was at these rates, and
not the 95 that the CI share asks for.

We weighed two more savings and left them:

- An earlier first decision, about 7 ns instead of 11.9 ns, would save 2% of
  the trim but leave the detector less time to settle from the start.
- 25 steps a cycle in the trim saved no CPU that we could see when it was
  tried with the old integrator, and moved one sample by 2 LSB.

Trimmed skew read in a start transient
--------------------------------------

The trim run now goes on for 11.6 ns after the last update, and prints the
skew and duty on the pins from 4 ns after that update over half a comparator
period (skew_held_deg, duty_held_pct), at 30 steps a cycle. We compared them
with the measure run at the same code in every run. At typ and slow they
agree within the bench's 0.05° and 0.02 % (-0.096° against -0.061°, and
-0.451° against -0.444°), at fast they do not (-0.102° against +0.011°, duty
50.001 % against 50.008 %), and in the mismatch samples they are far apart:

.. list-table::
   :header-rows: 1

   * - Sample, code
     - Measure run, 6 to 13.6 ns
     - Trim run, held
     - 50 steps, settled
   * - 1, 66
     - +0.065°, 49.947 %
     - +0.233°, 49.972 %
     - not run
   * - 3, 70
     - +0.163°, 50.105 %
     - +0.238°, 50.351 %
     - +0.242°, 50.356 %
   * - 8, 58
     - -1.407°, 49.955 %
     - +0.167°, 50.350 %
     - +0.181°, 50.361 %

The pins are AC-coupled with a high-pass of about 8 ns. In
sample 8 the pins start with -18.6 mV of differential offset on I and
+23.0 mV on Q, which has fallen below 1 mV by 100 ns, and a run at code 58
and 50 steps reads the skew move from -1.407° in the measure window to
+0.181° after 60 ns. The offset decays with the pins' high-pass, so we take it
for the coupling capacitors recharging from the operating point at the start
of the run, which under mismatch is not the average of the switching outputs.
The measure run therefore judges the samples on a pin
offset that the chip does not have in operation, while the trim run's held
figures agree with the settled 50-step run within 0.02° and 0.02 %. The
measure run still judges the trimmed code, because the held figures at 30
steps are 0.11° off at fast, and the worst sample reads 1.41° of the 1.5°
allowed where its settled skew is 0.18°. A measure run that waits about
60 ns for the pins would read the samples as they operate, at roughly 180
more CPU-seconds a sample run at 50 steps.

Over the ten samples the held figures reach 0.55° at worst (samples 6 and 10)
and a duty cycle of 49.50 % to 50.35 %, against 1.41° and 49.865 % to
50.161 % in the measure runs.

The trimmed code is judged on the pins in the trim run
-------------------------------------------------------

The held window is the right reading and the measure run the wrong one, so
the bench now judges the trimmed code on the trim run's pins and has no
measure run. A 100 ns run at the fast corner with the plant, at code 41 and
50 steps a cycle, reads the skew move from +0.011° in the measure window to a
settled -0.085° after 50 ns (duty 50.008 % to 50.0002 %). The trim run's held
window read -0.1015° and 50.001 %, 0.016° and 0.001 % from the settled run.
In sample 8 the held window is 0.014° from the settled 50-step run, and in
sample 3 within 0.004°. The held window is read at 30 steps a cycle, 4 ns
after the last update, about 220 ns into the run, where the output coupling
has settled.

With this reading the ten samples (schematic, runs by hand with the
integrator and detector above) trim to 0.55° at worst (samples 6 and 10,
-0.548° and -0.546°), with duty 49.50 to 50.35 %. The corner runs with the
plant read -0.096° (typ), -0.451° (slow) and -0.102° (fast). Each run saves
the 36 to 45 CPU-seconds of the measure run. A fixed code given by hand
(`--code`) still gets its own run, which now reads the pins after 60 ns.

The untrimmed skew is still read in the period before the first decision,
inside the coupling's start transient, so in a mismatch sample it can be off
by as much as the 1.6° seen in sample 8. It is printed for the record and
judges nothing.

I/Q error read on rising edges
------------------------------

The bench judged the trimmed error on the rising zero crossings of the
differential pins. When I and Q have different duty cycles, their rising edges
move apart by half the difference, while the centres of their high halves, and
with them the fundamentals that the mixer's switches and the detector respond
to, stay where they are. The bench now judges the phase of the fundamental of
differential Q against differential I, less 90°, over the whole I periods of a
held window, and prints the rising, falling and midpoint skews beside it. The
range runs and the planted row use the same reading.

We read the trim waves of the ten mismatch samples again (``signoff sim``,
schematic, typ, the circuits and bench of commit 100c1ca at 30 steps a cycle).
The columns up to the duty of Q come from the window that the bench used,
4 ns after the last update (220.5 to 228 ns, 31 whole I periods). The last
column is the other code of the dither, held from the update at 186.2 ns to
the one at 216.5 ns and read from 190.2 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Last code
     - Fundamental
     - Rising
     - Falling
     - Midpoint
     - Duty of I
     - Duty of Q
     - Other code, fundamental
   * - typ with plant
     - 46
     - -0.264°
     - -0.096°
     - -0.096°
     - -0.096°
     - 50.000 %
     - 50.000 %
     - 45, -0.440°
   * - sample 1
     - 66
     - +0.347°
     - +0.233°
     - +0.361°
     - +0.297°
     - 49.972 %
     - 50.007 %
     - 65, +0.200°
   * - sample 2
     - 64
     - +0.890°
     - +0.361°
     - +1.469°
     - +0.915°
     - 49.937 %
     - 50.243 %
     - 63, +0.694°
   * - sample 3
     - 71
     - +0.302°
     - +0.394°
     - -0.106°
     - +0.144°
     - 50.354 %
     - 50.215 %
     - 70, +0.147°
   * - sample 4
     - 69
     - +0.233°
     - +0.221°
     - +0.148°
     - +0.185°
     - 50.071 %
     - 50.051 %
     - 68, +0.071°
   * - sample 5
     - 67
     - -0.764°
     - -0.381°
     - -1.437°
     - -0.909°
     - 49.860 %
     - 49.566 %
     - 68, -0.616°
   * - sample 6
     - 73
     - -0.290°
     - -0.382°
     - -0.378°
     - -0.380°
     - 50.345 %
     - 50.346 %
     - 72, -0.451°
   * - sample 7
     - 55
     - +0.016°
     - -0.528°
     - +0.346°
     - -0.091°
     - 49.504 %
     - 49.746 %
     - 56, +0.198°
   * - sample 8
     - 59
     - -1.010°
     - +0.324°
     - -2.373°
     - -1.024°
     - 50.351 %
     - 49.601 %
     - 58, -1.178°
   * - sample 9
     - 64
     - -0.424°
     - -0.223°
     - -0.492°
     - -0.357°
     - 49.916 %
     - 49.841 %
     - 63, -0.602°
   * - sample 10
     - 72
     - -0.373°
     - -0.546°
     - +0.045°
     - -0.251°
     - 49.697 %
     - 49.861 %
     - 73, -0.213°

The figures that the design review gives for sample 8 (-1.18° on the
fundamental, +0.17° on rising and -2.51° on falling edges) are those of code
58, the other code of its dither, where we read -1.178°, +0.166° and -2.525°.
At its last code 59 the same run reads -1.010°, +0.324° and -2.373°. I is high
0.75 % of a period longer than Q there, which moves the rising and falling
skews 1.34° either side of the fundamental. On the fundamental and the worse
code of each dither the worst sample is 8 at 1.18°, where the bench had
reported 0.55° (sample 10) on rising edges at the last code. The midpoint of
the two edges follows the fundamental within 0.16° in every sample. In the
typ run the duty cycles are equal, yet the fundamental lies 0.17° from both
edges, because I and Q differ in shape (their third and fifth harmonics
differ in size and phase), which moves the crossings against the
fundamentals.

Two faults of the shared measurements came out of the tests written for this
change. ``held_duty_pct`` cut the trace at the window's first and last rising
edges and so lost both of those periods. A glitch that pulls the difference
across zero adds a rise and a fall, which leaves one fall in each piece of the
split period, so the check for one fall a period never fired. The duty is now
read from the whole trace's edges, and a period more than 20 % off the median
raises. ``iq_error`` also takes out each period's mean before the fundamental
is taken, because a pin offset that decays leaked into it. On test signals
with offsets of 30 and -40 mV decaying over 8 ns on a 0.4 V swing, the reading
over 17 periods was 0.04° off, and 0.001° with the mean taken out.

The integrator dithers between two codes once it has settled, and the bench
read only the last one. It now reads every code held over the last four
decisions, from 3 ns after the update that set it, over 17 I periods (16 whole
periods at least), ending before the next rising edge of ctrl_clk. The run
ends with the window of the last update. The rows judge the code with the
larger error on the fundamental, and the duty cycle of I farthest from 50 %.

Trim at 20 steps a cycle
------------------------

Two clean-clone CI runs before this change spent 105 and 117 CPU-minutes in
the iq bench, 13 trims of 228 ns at 30 steps a cycle and three range runs over
a comparator period at 50. Before the step was changed we ran the bench of
commit 100c1ca with 20 steps a cycle in the trim, on the same schedule
(``signoff sim``, schematic, typ and samples 1 and 2), and read both runs with
the held windows above.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes held, 30 steps
     - Codes held, 20 steps
     - Fundamental, 30 steps
     - Fundamental, 20 steps
   * - typ with plant
     - 45, 46
     - 46, 47
     - -0.441°, -0.265°
     - code 46 -0.301°, code 47 -0.114°
   * - sample 1
     - 65, 66
     - 65, 66
     - +0.201°, +0.348°
     - +0.211°, +0.360°
   * - sample 2
     - 63, 64
     - 63, 64
     - +0.694°, +0.888°
     - +0.676°, +0.868°

Both samples follow the same trace decision for decision. At typ the traces
part at the eighth decision and the dither settles 1 LSB higher. At the
code both runs hold (46) the fundamental moves by 0.036°, and in the samples
by at most 0.020°. The duty cycle of I moves by at most 0.004 %. Every code
therefore lies within 1 LSB and every fundamental within 0.05°, and the trim
now runs at 20 steps a cycle.

The range now runs at 20 steps over 16 I periods from 6 ns. At typ it reads
-16.485° and +15.807° against -16.267° and +15.592° at 50 steps over a
comparator period. Over 16 periods from 6 ns the 50-step waves read -16.235°
and +15.560°, so the step moves the fundamental at the end codes by about
0.25°, where the edges move by 0.05°. The rows ask for ±6°, which the range
exceeds by 4.6° at fast and by more at typ and slow.

Decisions from a model of the integrator
-----------------------------------------

The trim must end settled and with both codes of its dither on the pins. We
took the integrator's reference model from its tests and closed it around a
detector of two equal poles behind 1 ns of corrector delay, fitted so that a
code step leaves a given share of itself at the next decision. The iqdet
bench measures that share (step_residual_pct, 0.71 %, 2.62 % and 0.12 % at
typ, slow and fast in the CI run of commit a814d12), and its row allows 5 %.
Over targets from 0.305 to 126.695 in steps of 0.01 LSB we counted the targets
that fail the settle check, end 1 LSB or more from their target, or hold a
single code over the last four decisions.

.. list-table::
   :header-rows: 1

   * - Approximation steps
     - Decisions
     - Worst from -5 % to +5 %
     - At -10 %
     - At +8 %
     - At +15 %
   * - 32, 32, 16, 16, 8, 4, 2, 1
     - 12
     - 1440
     - 2230
     - 2288
     - 4076
   * - 32, 32, 16, 16, 8, 4, 2, 1
     - 13
     - 0
     - 300
     - 216
     - 1206
   * - 32, 32, 16, 8, 4, 4, 2, 1, 1
     - 11
     - 920
     - 1190
     - 1456
     - 2758
   * - 32, 32, 16, 8, 4, 4, 2, 1, 1
     - 12
     - 0
     - 0
     - 0
     - 0

The integrator now approximates in nine steps, 32, 32, 16, 8, 4, 4, 2, 1 and
1 LSB, and the trim stops after 12 decisions. The repeated 4 LSB step undoes a
decision that still saw part of the 8 LSB step, and the repeated 1 LSB step
one that saw part of the 2 LSB step. The first three steps are those of the
earlier sequence, so the logic's own tests keep their codes. In the same model
every target ends within 1 LSB and settled from -10 % to +15 % of a step left
at the decision, and with 5 % left and a start error of 32 LSB at the first
decision. With 20 % left, 536 targets fail, so the check still sees a
detector that is too slow. Eight steps can do it in 11 decisions (32, 16, 16,
8, 4, 2, 1, 1), but that changes the code after the third step, which the
logic bench checks when it cuts the approximation short.

The first decision waits for the detector to settle from the start of the
run. With the code held at 64, the comparator input read over an I period
(runs by hand with the bench's deck at 20 steps, schematic) stood this far
from its settled value:

.. list-table::
   :header-rows: 1

   * - Run
     - 4 ns
     - 5 ns
     - 6 ns
     - At 11.5 ns
   * - typ with plant
     - 3.3 mV
     - 1.6 mV
     - 0.75 mV
     - 41.95 mV
   * - slow with plant
     - 7.1 mV
     - 4.0 mV
     - 2.2 mV
     - 41.50 mV
   * - fast with plant
     - 3.6 mV
     - 1.4 mV
     - 0.56 mV
     - 35.41 mV
   * - sample 8
     - 3.6 mV
     - 1.7 mV
     - 0.76 mV
     - 13.19 mV

The trim settles about 17.5, 11.5 and 22.5 LSB below code 64 at typ, slow and
fast with the plant and 5.5 LSB below it in sample 8, so 1 LSB is about 2.4,
3.6, 1.6 and 2.4 mV at the comparator.
At 5 ns every run lies within about 1 LSB, and the first decision is now taken
at the ctrl_clk rise at 5.08 ns, 13 I periods after 2 ns, so that the
comparator still samples the detector's ripple at the phase of the earlier
runs. The untrimmed error is read from 6 ns to 0.5 ns before the first update.

The trim against the ten samples
--------------------------------

With these changes (``signoff sim``, schematic, the circuits of commit 100c1ca,
20 steps a cycle, 12 decisions) the corner runs with the plant and the ten
mismatch samples at typ read as follows. The fundamental and the edges are
those of the judged code.

.. list-table::
   :header-rows: 1

   * - Run
     - Codes held
     - Judged code
     - Fundamental
     - Rising
     - Falling
     - Duty of I, farthest
   * - typ with plant
     - 46, 47
     - 46
     - -0.301°
     - -0.113°
     - -0.115°
     - 49.999 %
   * - slow with plant
     - 52, 53
     - 52
     - -0.791°
     - -0.453°
     - -0.454°
     - 50.001 %
   * - fast with plant
     - 41, 42
     - 41
     - -0.406°
     - -0.158°
     - -0.154°
     - 49.999 %
   * - sample 1
     - 65, 66
     - 66
     - +0.359°
     - +0.261°
     - +0.377°
     - 49.972 %
   * - sample 2
     - 63, 64
     - 64
     - +0.868°
     - +0.420°
     - +1.486°
     - 49.929 %
   * - sample 3
     - 70, 71
     - 71
     - +0.306°
     - +0.450°
     - -0.121°
     - 50.372 %
   * - sample 4
     - 68, 69
     - 69
     - +0.241°
     - +0.233°
     - +0.143°
     - 50.076 %
   * - sample 5
     - 67, 68
     - 67
     - -0.756°
     - -0.399°
     - -1.497°
     - 49.850 %
   * - sample 6
     - 72, 73
     - 72
     - -0.425°
     - -0.556°
     - -0.555°
     - 50.356 %
   * - sample 7
     - 55, 56
     - 56
     - +0.173°
     - -0.390°
     - +0.528°
     - 49.492 %
   * - sample 8
     - 58, 59
     - 58
     - -1.184°
     - +0.157°
     - -2.604°
     - 50.369 %
   * - sample 9
     - 63, 64
     - 63
     - -0.593°
     - -0.263°
     - -0.822°
     - 49.902 %
   * - sample 10
     - 71, 72
     - 71
     - -0.502°
     - -0.724°
     - -0.099°
     - 49.677 %

Every sample but 10 settles on the codes of its re-read dither above (sample
10 on 71 and 72 against 72 and 73), and sample 8 reads -1.184° at code 58
against -1.178° there. The worst of the ten is 1.18°,
inside the 1.5° of iq_phase and over the 0.5° of the stretch row in five
samples, and the duty cycle of I lies between 49.49 % and 50.37 %. The
detector's and comparator's offsets set where the trim nulls, and these
figures will move when those blocks are sized for matching. With the plant the
corners read 0.30°, 0.79° and 0.41°. The range reads -16.51° and +15.83° at
typ, -25.61° and +24.74° at slow and -11.19° and +10.64° at fast.

CPU of the bench
----------------

These are CPU-seconds of the runs above, on the machine shared by about eight
runs (load near 9 on 8 cores). ngspice's own count of Newton iterations does
not depend on the load, so it is given beside them.

.. list-table::
   :header-rows: 1

   * - Run
     - Range
     - Trim
     - Total
     - Trim iterations
   * - typ with plant
     - 26 s
     - 298 s
     - 324 s
     - 150 926
   * - slow with plant
     - 33 s
     - 274 s
     - 307 s
     - 139 349
   * - fast with plant
     - 46 s
     - 408 s
     - 454 s
     - 248 968
   * - samples 1 to 10
     - none
     - 267 to 305 s
     - 267 to 305 s
     - 150 974 to 155 783

The 13 runs come to 65.0 CPU-minutes, against the 60 we aimed at. To compare
the bench with the one before on equal terms, we ran the trim decks of sample 1
of both by hand at the same time on a quieter machine (load 3 to 5). The deck
of commit 100c1ca (30 steps a cycle, 228 ns) took 244 222 iterations and
427.6 CPU-seconds, the present one 155 783 iterations and 264.2 CPU-seconds,
0.62 of it. At those 1.7 ms an iteration the 13 runs above, about 2.1 million
iterations, would sum 59 CPU-minutes. The CPU-seconds of one deck moved by up
to a fifth with the load over the day (the present sample 1 trim took 264 s in
the comparison, 305 s and 317 s in two ``signoff sim`` runs), so the CPU of a
CI run follows the load on its machine.

The fast trim rejects 7533 time points, against 1 at slow and 661 at typ, and
costs 1.6 times as many iterations. Over the first 60 ns of that deck
``trtol=14`` left its 2229 rejections as they were, and a fixed-code run at
fast, which has no integrator, rejects 3 in 30 ns. We take the rejections for
the co-simulation's events and not for the truncation error of the step.
