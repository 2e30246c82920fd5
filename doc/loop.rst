Loop model
==========

The loop model in ``model/loop.py`` is what the ``model`` bench runs with the
figures it measures on the transistor blocks at each corner. How the benches
measure those figures, and how the ``loop`` bench runs the closed loop on
transistors, is in the notes on the model and loop benches.

The model advances one reference cycle at a time.
Between reference edges the filter (C1 at node in, R2 and C2 to ground, R3 to
C3 at vtune) is linear, so its state at the end of a period, and the integral
of v_tune that sets the oscillator's phase, come exactly from one matrix
exponential. We use it in two forms.

- The linear sampled form takes the PFD's pulse as a charge i_cp times the
  phase error, delivered at the reference edge. A reference cycle is then a
  four-state update of (v_in, v_nz, v_tune, theta), with theta the advance of
  the divided edges in seconds, and its z-transform gives the loop gain L(z).
  Bandwidth and peaking come from L/(1 + L). L(z) equals the sum of the
  averaged gain L_c(s) = i_cp Z(s) K_VCO / (s N) over every multiple of f_ref,
  which the tests check.
- The event-driven form (``settle``) integrates the filter exactly over each
  pump pulse and places every divided edge on the exact phase, with a tristate
  PFD of zero reset delay. It serves large steps (relock, cold start) and the
  comparison with the transistor loop. A run starts at whichever first edge is
  earlier, so a divided clock that starts early pumps down until the first
  reference edge.

Every function takes the five filter elements at the corner as
``values=FilterValues(c1, r2, c2, r3, c3)``, because rppd and cap_cmim move
about 10% with the corners. The event-driven form also takes the measured
characteristics below. Tables are two columns (voltage, value), interpolated
linearly and extended from their end segments.

=============================================== ================== ========
Input                                           Argument           Unit
=============================================== ================== ========
oscillator frequency against v_tune at the code ``vco``            Hz
up and down current against the pump output     ``i_up``, ``i_dn`` A
pump net charge a cycle with no phase error     ``q_offset``       C
vdda deviation against time                     ``ripple``         V
oscillator pushing                              ``pushing``        Hz/V
=============================================== ================== ========

Pump and filter as the loop sees them
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The characterisation hands the model the pump and filter as they act in the
loop, not as each block measures alone.

- The PFD and pump are run into the filter (lpf with its preset switches off,
  every capacitor started at the lock voltage) for 12 reference cycles at the
  calibrated code, with the divided clock 47 ps late, in phase and 47 ps
  early, and the net charge of the last 8 cycles is read through a 0 V source. The in-phase charge is
  ``q_offset``. The up gain is the late charge less the in-phase charge over
  the held up current times 47 ps, and the down gain likewise. ``i_up`` and
  ``i_dn`` are the held currents times their gains, and the gains measured at
  the calibrated code are applied at every code. A gain outside 0.5 to 2 stops
  the bench.
- The pump, the preset switches, vmon and the oscillator's tuning port load
  the in and vtune nodes. One AC point at 10 MHz into each node, with every
  block around it at its operating point, gives the two admittances, and the
  capacitance that the five elements do not account for is added to C1 and
  C3.

Bandwidth, peaking, relock, the spur and the agreement all use these values.
The 47 ps error is half the loop bench's starting step. The charge runs use
reltol 2e-4 and steps of up to 40 ps. Against steps of up to 5 ps at the
default reltol, steps of up to 20 ps moved the in-phase charge by 0.5 fC and
the gains by 1.6% at typ, and 40 ps moved the in-phase charge by a further
0.12 fC.

.. list-table:: Pump and filter as the loop sees them (schematic, loop bench by hand)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - in-phase charge into the filter, fC
     - +6.5
     - +8.2
     - +3.7
   * - up gain
     - 1.04
     - 0.80
     - 1.09
   * - down gain
     - 1.01
     - 0.87
     - 1.02
   * - load on C1, fF
     - 213
     - 244
     - 199
   * - load on C3, fF
     - 402
     - 384
     - 411

On the settling waves at typ, the agreement was 31.7% with the held-node
offset (+1.2 fC) and no loads, 22.1% with the charge into the filter and the
gains, and 14.1% with the loads as well.

At the nominal values (500 uA, 150 MHz/V) the model gives the figures below.
The half-period delay that stood in for the sampling overstates the bandwidth
by 3.8%, so the ``model`` bench reports the sampled form.

====================== ================== ========================
Model, nominal values  Sampled loop       Half-period delay
====================== ================== ========================
-3 dB bandwidth        4.28 MHz           4.45 MHz
peaking                0.83 dB            0.86 dB
====================== ================== ========================

The corner values matter as much. With fast elements (R2 7.14 kOhm, C2
56.2 pF, the other three about 10% down) and a loop gain 1.42 times nominal,
the delayed form gives 5.69 MHz against 6.27 MHz with typical elements, and
the sampled form gives 5.44 MHz. A 10% lower R2 alone lowers the sampled
bandwidth by 10.8%.

Noise transfer
~~~~~~~~~~~~~~

The reference acts only through its samples. The oscillator's phase, the
pump's current and the filter's resistors act continuously, and the loop
corrects them only through their samples. With L the sampled and L_c the
averaged loop gain, the transfers to the phase at I (4.224 GHz) are:

================================= ==============================================
Source                            Transfer to the phase at I
================================= ==============================================
reference phase (rad)             16 L_c / (1 + L)
oscillator phase (rad)            (1 + L - L_c) / (1 + L) / 2
voltage on v_tune (V)             2 pi f_I K_VCO / (s f_VCO) (1 + L - L_c) / (1 + L)
pump current into node in (A)     Z(s) times the line above
================================= ==============================================

Aliases of the noise from other multiples of f_ref are left out. R2 and R3
enter through their own transimpedances to v_tune. The pump density given to
``output_phase_noise`` is that of a pump held on, scaled by the part of the
period in which it conducts. ``jitter_rms`` integrates L(f) at I from 10 kHz to
100 MHz on a log-log interpolation, sigma_t = sqrt(2 integral L df) / (2 pi
f_I), and refuses a spectrum that does not span that range. At the nominal
values a -150 dBc/Hz reference floor gives 62 fs, and R2 and R3 at 125 C give
29 fs (model).

Relock
~~~~~~

``relock_time`` starts from the filter's voltages, holds the C1 and C2 nodes
at the preset voltage through the switch resistance for the preset time (C3
follows through R3), then closes the loop with a given phase error at the
stored code's oscillator characteristic. It returns the time from the start of
the preset until every average of the divided clock over 8 reference cycles
stays within 100 ppm of 264 MHz. A run whose last eight windows are not all in
range gives infinity, and a run too short for eight windows is refused.

The ``model`` bench relocks as the sequencer does after a loss of lock. The
preset holds the level the calibration closed the loop at for eight ctrl_clk
cycles (121 ns), at the voltage that vpre gives for that select at the corner.
The pump acts through its output characteristic: up and down held on at the
calibrated code, each swept from 0 V to vdd in 49 points and scaled by its
charge gain, so that a long pulse that drives C1 toward a rail loses current
as the pump does. The in-phase charge is added at every reference edge. The
starting phase error runs from -0.99 to +0.99 of a reference period in 11
steps, and the filter starts at the rail farther from the level, since the
hold brings C1 and C2 to within a microvolt of it at the measured switch from
either rail. ``relock_us`` is the worst of the 11, and ``relock_worst_share``
the phase that gave it.

A start of +0.99 of a period took longest at every corner. The up pulse then
lasts almost a whole period and drives C1 toward vdd, where the pump's up
side runs out of headroom, and the loop has to take back nearly a whole cycle
of phase.

.. list-table:: Relock from the stored code (model bench, schematic)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``relock_us``, starts of -0.99 to +0.99
     - 1.58
     - 1.76
     - 1.48
   * - worst start, share of a period
     - +0.99
     - +0.99
     - +0.99
   * - the same bench before, starts of -0.4 to +0.4, constant currents, nominal level
     - 0.94
     - 0.88
     - 0.97

The specification allows 3 us.

With nominal elements, a linear oscillator and a 100 ns preset from 0.40 V to
0.575 V, the worst relock over K_VCO of 150 and 188 MHz/V, lock points of
0.50, 0.575 and 0.64 V and phase errors of -0.99 to +0.99 of a period was
1.31 us (model), against 1.5 us budgeted and 3 us allowed.

Supply ripple
~~~~~~~~~~~~~

``ripple_pp`` gives the peak-to-peak movement of the I edges for a 10 mV,
1 MHz square ripple on vdda. The open oscillator's triangle of phase is exact,
and the loop's correction is summed over the square's odd harmonics below
132 MHz. The I edges move by the same time as the oscillator's, although their
phase in radians is half. At nominal gain the movement is 0.093 ps per MHz/V
of pushing (0.104 ps at gain 0.85), against 0.296 ps with the loop open
(model).

The ``model`` bench prints the supply-ripple figure ``ripple_pp_ps`` at the
searched code, the lock voltage and the calibrated pump current. It is the sum
of three parts, which bounds the movement from above:

- Pushing. Two runs of the loaded oscillator start at vdda - 25 mV and
  vdda + 25 mV and swap to the other supply after 3 ns. The settled pushing
  comes from the two starts. After the swap the difference of the two runs,
  read in 0.5 ns windows over 20 ns, gives the pushing above the settled
  figure, and the start-up drift that both runs share drops out of it. That
  excess starts with a spike that can swing through zero within about 6 ns,
  and a slower part from the varactor's decoupled gate bias then peaks and
  relaxes. An exponential is fitted to the windows from that part's peak on
  (after the last window of the other sign), which gives the corner's time
  constant (``push_relax_ns``), and its amplitude at the swap is chosen so
  that its area equals the area of the windows plus the fitted tail
  (``push_fast_mhz_per_v`` is the settled figure plus that amplitude).
  ``ripple_pp`` takes the settled figure, and the exponential is added as a
  high-pass step.
- Feedback. The delay through div4 and c2c (loaded by tspc) from I to the
  1.056 GHz edge moves for a 10 mV step of vdda, and the loop copies that
  step onto the output through its reference transfer.
- Buffer. The delay of obuf into the mixer-switch load reaches the pins
  directly.

The area is what moves the edges, because the excess dies out within a few
tens of nanoseconds, well inside the ripple's 500 ns half period. Placing it
all at the swap, where the loop has had no time to act, overstates the
movement a little. With the gate-bias taps decoupled (5 pF each), the slow part
peaks about 14 ns after the swap at slow, so a 12 ns read left one window past
the peak and the bench stopped there (CI run of commit 2af8597). Runs of 60 ns
by hand at the model bench's code and lock voltage at each corner (schematic)
show the fit over 20 ns within 2 % of the 60 ns area at typ (26.4 against
26.0 ns), 21 % long at slow (42 against 34 ns) and 21 % short at fast (7.5
against 9.7 ns). The read is 20 ns, about a minute of CPU a corner more than
12 ns.

.. list-table:: Supply ripple (model bench, schematic)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - code, lock voltage
     - 28, 0.587 V
     - 10, 0.645 V
     - 51, 0.556 V
   * - pump current
     - 570 uA
     - 466 uA
     - 638 uA
   * - settled pushing
     - -8.40 MHz/V
     - -10.13 MHz/V
     - -5.51 MHz/V
   * - fast pushing at the swap, fitted
     - -53.5 MHz/V
     - -50.9 MHz/V
     - -56.7 MHz/V
   * - time constant of the fast part, fitted
     - 13.5 ns
     - 15.8 ns
     - 10.0 ns
   * - feedback delay step
     - -0.201 ps
     - -0.289 ps
     - -0.137 ps
   * - buffer delay step
     - -0.004 ps
     - -0.009 ps
     - -0.0002 ps
   * - pushing part
     - 1.51 ps
     - 1.76 ps
     - 1.21 ps
   * - feedback part
     - 0.25 ps
     - 0.35 ps
     - 0.17 ps
   * - ``ripple_pp_ps``
     - 1.76 ps
     - 2.12
     - 1.37
   * - ``ripple_pp_ps`` with 15 ns at every corner, before
     - 1.40 ps
     - 1.40 ps
     - 1.49 ps

The specification allows 5 ps. The review of the logic, model and corners
estimated a relaxation of 60 ns at fast. The fitted fast corner relaxes in
10.0 ns, and the slow corner, whose excess rises more slowly, in 15.8 ns.

Gain calibration
~~~~~~~~~~~~~~~~

The logic counts divided edges (fb, 264 MHz) in gates of a whole number of
reference cycles (ref_clk, 264 MHz) and hands each count to the 66 MHz logic
once the gate has closed. The preset holds C1 and C2 at the selected level
through every gate, with the pump off, and each new level is held for eight
ctrl_clk cycles (121 ns) before its gate opens. The sequencer and the model
use the same counts:

.. list-table:: Counts of the search and calibration, as built
   :header-rows: 1

   * - Step
     - Level
     - Gate
     - Rule
   * - search trials
     - 0
     - 1024 reference cycles (3.9 us)
     - a bit stays while the count is at least 1024
   * - k against k + 1
     - 0
     - 2048 (7.8 us)
     - the nearer is kept; more than 4 counts off is cal_fail
   * - lock-point estimate
     - 0
     - 16384 (62 us)
     - e = count - 16384, centre c = round(-33 e / 272), clipped to -3 .. +3
   * - gain counts
     - c - 2, c + 2
     - 65536 each (248 us)
     - D = difference; D of 0 or less is cal_fail
   * - pump code
     -
     -
     - k = round(43520 / (33 D)) - 3, clipped to 0 .. 15

A level k is meant to be 0.575 + 0.025 k V, and the logic's arithmetic
assumes exactly that. One count of a 65536-cycle gate is 128.9 kHz at the
oscillator, so D is 107 at 138 MHz/V and 146 at 188 MHz/V. The 8192-cycle
counts of the plan would have made a count 1.03 MHz, and two counts 15 % of D
at 138 MHz/V. The two gain counts take 497 us, which keeps the cold start
above the plan's 150 us (cold-start in signoff/pending).

The bench emulates every count as an integer, truncated as a counter that
starts on an edge holds it, at the voltages vpre gives at the corner
(``preset_level_error_mv`` and ``preset_step_error_pct`` print the largest
error of the levels -5 to +5 that the calibration and relock use, and of a
0.1 V gain step). A search residual of more than 4 counts, or a gain count
difference of 0 or less, gives cal_fail as the sequencer's FAILED state does.
The bench then prints ``cal_fail = 1`` and stops with an error, so no corner
can pass on a failed calibration. The loop bench still calibrates at the
nominal levels through ``measure_blocks``, whose ``calibrate`` takes pump
code 15 on a flat count.

Error budget
^^^^^^^^^^^^

The loop gain that the calibration leaves, K_VCO at the lock voltage times
150 + 50 k uA over 170 MHz/V times 500 uA, must stay within 0.85 to 1.13. The
pump's own current against 150 + 50 k uA is outside the calibration and is
listed apart. The terms over the lock span are these:

- Count quantisation. The gate opens at any phase of the divided clock, so
  each gain count can read one more than the truncated value, and D can be
  one less or one more.
- Pump step. The code rounds the wanted current to a 50 uA step, half a step
  either way.
- Secant. D measures the secant over the two levels 0.1 V apart about the
  centre, and the centre lies up to one level step plus the estimate's error
  from the lock voltage. The recount can read one more as well, which can
  change the centre.
- Preset levels. A step between the gain levels that is (1 + e) times 0.1 V
  reads K_VCO (1 + e) times too high and sets the current as much too low.
  A common offset of every level moves the level-0 count, the estimate and the
  centre together. With K_VCO equal to 170 MHz/V they cancel, and otherwise
  the centre moves by the offset times (1 - K_VCO / 170 MHz/V).
- Settling of a level. The gate opens 121 ns after a level change and lasts
  248 us, so a settling error e that decays with a time constant tau moves
  the counted level by e tau / 248 us, 0.04 % of e for 100 ns.

The bounds below are the worst over the lock span at vpre's own levels
(model bench, schematic). The first sum adds each term at its own worst lock
voltage and overstates the total. The bench also adds the terms linearly as
they fall at each lock voltage: for 61 lock voltages it tries every centre
the recount can give and every count difference the gain counts can read,
rounds the pump code as the logic does, and keeps the lowest and highest
gains. That worst case is what we hold to the window. An rss sum is not used,
because the secant and pump-step terms of one lock voltage are fixed and do
not average.

.. list-table:: Calibration error budget (model bench, schematic)
   :header-rows: 1

   * - Term, %
     - typ
     - slow
     - fast
   * - count quantisation, two counts of D
     - 2.1
     - 2.1
     - 2.0
   * - pump step, half of 50 uA over the current wanted
     - 5.2
     - 5.1
     - 4.7
   * - secant against the tangent at lock
     - -13.0 to +6.4
     - -14.4 to +7.1
     - -13.6 to +5.1
   * - farthest centre from the lock voltage, mV
     - 22.7
     - 23.5
     - 24.1
   * - window left after the bounds, summed on the tighter side
     - -5.3
     - -6.6
     - -5.3
   * - gain extremes, terms added at each lock voltage
     - 0.840 to 1.099
     - 0.844 to 1.109
     - 0.845 to 1.033
   * - margin inside 0.85 to 1.13, vpre's levels
     - -1.2
     - -0.7
     - -0.5
   * - margin inside 0.85 to 1.13, ideal levels
     - -1.1
     - -0.7
     - +5.8
   * - pump's own current against 150 + 50 k uA, not calibrated
     - +3.7
     - -22.3
     - +16.0

The lowest gains fall near the top of the span (0.649 V at typ), where K_VCO
falls from 145 to 119 MHz/V over 30 mV and the centre 0.625 V can sit 24 mV
below lock. Its upper gain level (0.675 V) lies past the end of the tuning
curve (0.66 V at typ), on its end tangent (tuning-curve-end in
signoff/pending), so that part of the secant term is uncertain. Even with
ideal levels the worst case leaves the window at typ and slow, and the
secant term (K_VCO's slope across the window, vco-linearity) and the 50 uA
pump step are what spend it. A pump step of 25 uA would halve the second term.

Limits of the preset rows
^^^^^^^^^^^^^^^^^^^^^^^^^

The limits of the four vpre rows follow from what the gain window and the
relock row leave. The bench derives them at each corner from ideal levels
(0.575 + 0.025 k V exactly), with the lock span about 0.575 V:

- ``vpre_step_allowance_pct`` is the largest step error, of either sign, for
  which the gain extremes stay in the window. The error stretches the ladder
  about level 0, every level k at 0.575 + 0.025 k (1 + e) V, in steps of
  0.05 %.
- ``vpre_level_allowance_mv`` is the largest offset of every level, of either
  sign, that keeps the extremes in the window, in steps of 0.5 mV. The lock
  span moves with level 0, because the search runs there.
- ``relock_offset_allowance_mv`` is the largest offset of the relock's preset,
  of either sign and up to 400 mV, at which starts of -0.99 and +0.99 of a
  period still relock within 3 us. A settling error at the release adds to the
  start in the same way.
- ``preset_switch_allowance_ohm`` is the switch resistance at which the
  121 ns hold still brings C1 and C2 within that offset of the level from
  either rail.

Each allowance takes the whole of what is left, and errors that act
together must share it.

.. list-table:: Limits of the preset rows derived from the model (model bench, schematic)
   :header-rows: 1

   * - Row (limit now)
     - typ
     - slow
     - fast
     - Derived limit
   * - vpre_step_error (1 %), from the gain window, %
     - 0
     - 0
     - 4.25
     - none left at typ and slow
   * - vpre_level_error (5 mV), from the gain window, mV
     - 0
     - 0
     - 10
     - none left at typ and slow
   * - vpre_level_error and preset_settle, from the relock row, mV
     - 400 or more
     - 400 or more
     - 400 or more
     - 400 mV or more
   * - preset_switch (50 Ohm), from the relock row, Ohm
     - 6018
     - 5213
     - 5293
     - 5200 Ohm or more
   * - preset_settle (1 mV), from the calibration's gates, for 0.1 % of the step and a 100 ns settling time constant
     -
     -
     -
     - 250 mV

No row can be loosened. The gain window gives no positive limit for the step
and level errors at typ and slow, where the calibration's own terms already
spend it, and at fast it allows 4.25 % of step error or 10 mV of offset alone,
both looser than today's 1 % and 5 mV. The relock row allows offsets and
settling errors of 400 mV and switches of several kOhm, far beyond 5 mV,
1 mV and 50 Ohm. The rows therefore stay as they are, and vpre still misses
them at slow and fast. At fast, vpre's own levels (10.5 mV and 1.6 %) move the
calibration's low gain from 5.8 % inside the window to 0.5 % outside it.

Checks
~~~~~~

``tests/test_loop_model.py`` holds the model to independent answers:

- L(z) against the impulse-invariant sum, and the bandwidth from that sum
  within 1%.
- ``settle`` against the linear sampled form for steps of +5 ps and -5 ps,
  which must also mirror each other.
- The reference and oscillator shares adding to one, the in-band pump
  transfer against the static phase offset 2 pi f_I / (i_cp f_ref), and the
  resistor noise on v_tune against equipartition. No resistor goes to ground,
  so the total charge is fixed and the variance is kT (1/C3 - 1/(C1 + C2 + C3)).
- Relock after a small frequency step against the linear sampled form, and
  ``ripple_phase`` against the sampled loop stepped through the square and
  against ``settle`` with the same ripple.

``tests/test_calibration.py`` holds the calibration, the budget and the relock
of the model bench:

- A flat and a falling gain count and a search residual of 5 counts fail
  with their cause and the reset code, and the bench prints ``cal_fail = 1``
  and exits 1.
- A 0.1 V step read 2 % long reads K_VCO 2 % high (and 2 % short, 2 % low),
  the residual is counted at vpre's own level 0, and the centres and pump
  codes of both readings of each count come out as the sequencer's integer
  rule gives them.
- The budget of a straight curve has no secant term, and a parabola's secant
  is its slope at the centre. The window margin takes the tighter side in
  either order, and the step and level allowances stop exactly where the
  margin turns negative, and are 0 when it starts negative.
- The relock reports its worst phase in either order of the phases, starts
  from the measured level, and slows down with a pump that clips. The offset
  and switch allowances give known answers.

``tests/test_ripple.py`` holds the relaxation: exponentials of both signs and
9 to 18 ns come back within 1 %, a slow rise is fitted from its peak and keeps
its area within 25 % above, a spike of the other sign does not move the fit,
and an excess that does not relax, or is too short or garbled, fails.

A 1200-cycle ``settle`` takes 1 to 2 CPU-seconds, and a relock of 900 cycles
about 1 CPU-second.

Model bench results
~~~~~~~~~~~~~~~~~~~

The figures below are from ``signoff sim`` runs of the ``model`` bench on the
schematics, one a corner, on the loaded shared machine.

.. list-table:: Model bench (schematic, ``signoff sim``)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Limit
   * - preset level error, gain step error (vpre, levels -5 to +5)
     - 2.0 mV, 0.42 %
     - 1.5 mV, 0.90 %
     - 10.5 mV, 1.61 %
     -
   * - lock code, lock voltage, calibrated pump code
     - 28, 0.587 V, 8
     - 10, 0.645 V, 9
     - 51, 0.556 V, 8
     -
   * - ``bandwidth_mhz``, ``peaking_db`` at the searched lock point
     - 5.09, 0.90
     - 3.68, 0.89
     - 5.05, 0.96
     - 3 to 6, at most 1.5
   * - lock span
     - 0.494 to 0.661 V
     - 0.501 to 0.663 V
     - 0.518 to 0.658 V
     -
   * - ``bandwidth_worst_low_mhz``, ``bandwidth_worst_high_mhz`` over the span
     - 4.26, 5.29
     - 3.63, 4.58
     - 4.28, 5.21
     - at least 3, at most 6
   * - ``peaking_worst_db`` over the span
     - 0.92
     - 0.94
     - 1.04
     - at most 1.5
   * - loop gain over the span, with the pump's own currents
     - 0.876 to 1.108
     - 0.668 to 0.863
     - 0.981 to 1.197
     -
   * - ``relock_us``
     - 1.58
     - 1.76
     - 1.48
     - at most 3
   * - ``ripple_pp_ps``
     - 1.76
     - 2.12
     - 1.37
     - at most 5
   * - ``cpu_s``
     - 456
     - 615
     - 524
     -

The span rows take every pump code that the calibration can set at each of 15
lock voltages, with the pump's currents at that code (five codes at typ). The
loop gain over the span at slow stays below the window because the pump gives
about 78 % of 150 + 50 k uA there, which the calibration does not see (design
review, Review of the logic, model and corners, L10). The bandwidth still
holds, because R2 is 12 % higher at slow.

The bench took 7.6, 10.3 and 8.7 CPU-minutes at typ, slow and fast. A run of
the earlier bench at typ the same morning took 4.9, but the same decks ran 25
to 35 % slower in the final runs because more runs shared the machine, so at
equal load the bench costs about a fifth more than before. The two pushing
runs last 15.3 ns each in place of 5.3 ns (92 CPU-seconds at typ against 31),
the preset levels and the pump sweep take 8 s, and the relock and the
allowances about 20 s of Python, some 10 s more than the relock before. The plan allows 27 CPU-minutes for the three
corners, and these runs took 26.6.

Closed loop on transistors
--------------------------

The whole top holds 95 npn13G2, 180 MOS devices, 119 kit resistors and 55 MIM
capacitors. In a 3 ns run of the whole top by hand at typ, at 2.4 ps steps, it
took about 3.8 Newton iterations a time point, and a time point costs about
23.5 ms. A closed transistor loop of 440 ns would therefore take about 73
CPU-minutes a corner, so the ``loop`` bench takes the specification's two-run
form, and CI runs it at typ, slow and fast. The two runs, and how the ten
cycles start in lock from the settling run's end state, are described in the
notes on the model and loop benches (Loop bench).

The figures below are from the clean-clone CI run of commit dd53d6c, a whole
``signoff run`` on the schematics with the loop bench at each corner.

.. list-table:: Loop bench, two-run form (schematic, CI run of dd53d6c)
   :header-rows: 1

   * - Figure
     - Run
     - typ
     - slow
     - fast
     - Limit
   * - lock_v (code)
     - search and tuning curve
     - 0.628 (28)
     - 0.627 (12)
     - 0.569 (48)
     - 
   * - lock_ppm
     - settling
     - 7.23
     - 5.88
     - 9.18
     - at most 100
   * - phase_drift_ps
     - settling
     - 1.30
     - 1.26
     - 1.94
     - at most 2
   * - step_error_pct
     - settling against the model
     - 16.1
     - 13.1
     - 13.8
     - at most 20
   * - static_phase_ps, vtune_peak_v
     - settling
     - -25.9, 0.708
     - -21.9, 0.704
     - -10.5, 0.650
     - 
   * - top_held_v, top_held_ppm
     - held oscillator
     - 0.666, +53
     - 0.668, +49
     - 0.608, +11
     - 
   * - top_lock_v, top_start_v
     - ten cycles
     - 0.663, 0.663
     - 0.665, 0.665
     - 0.607, 0.607
     - 
   * - start_ppm
     - ten cycles
     - +34.7
     - +13.5
     - +28.5
     - -100 to 100
   * - enable_offset_mv, probe_error_ps
     - ten cycles
     - +1.16, 29.4
     - +1.18, 29.4
     - +1.09, 29.2
     - 
   * - count_error
     - ten cycles
     - 0
     - 0
     - 0
     - exactly 0
   * - correction_sign (correction_fc)
     - ten cycles
     - +1 (276 fC)
     - +1 (271 fC)
     - +1 (252 fC)
     - at least 1
   * - swing_vpp, V
     - ten cycles
     - 1.673
     - 1.560
     - 1.697
     - at least 1.2
   * - power_mw
     - ten cycles
     - 62.8
     - 54.4
     - 73.8
     - at most 98 (typ)

The start is not exactly in lock. C2 ends the settling run a few mV above the
mean of C1 and C3, because the slow settling through R2 and C2 has not died
out at 1 us. C1 and C3 follow C2 while the pump is off, and vtune stands 1.1 to
1.2 mV above ``top_lock_v`` at the first counted edge (``enable_offset_mv``).
The held run, at the voltage that the tuning curve gives for the ten cycles'
time step, finds the whole top 11 to 53 ppm fast, and the secant through it
puts the top's lock voltage 35 to 39 mV above the settling run's. That is why
the bench measures the top's lock voltage and does not take it from the
tuning curve alone.

.. list-table:: Loop bench CPU (CPU-seconds, CI run of dd53d6c)
   :header-rows: 1

   * - Part
     - typ
     - slow
     - fast
   * - characterisation (filter, search, tuning ramp, pump, node loads)
     - 257
     - 265
     - 286
   * - settling run, 1 us, with the tuning port
     - 442
     - 473
     - 464
   * - held oscillator run, 14 ns
     - 58
     - 57
     - 59
   * - ten cycles on the whole top, about 54 ns
     - 584
     - 576
     - 722
   * - whole bench
     - 1343
     - 1373
     - 1534

The three corners took 70.8 CPU-minutes in that run, which shared the machine
with other simulations, against 57.3 in the quiet CI run of commit 2af8597 and
the 50 that the plan gives the loop bench. The ten cycles take about 19000
time points and the settling run about 44500. What
was tried on the CPU is in the loop bench failure notes.
