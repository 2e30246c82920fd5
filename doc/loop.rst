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
     - +3.6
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

Relock and supply ripple
~~~~~~~~~~~~~~~~~~~~~~~~

``relock_time`` starts from the filter's voltages, holds the C1 and C2 nodes
at the preset voltage through the switch resistance for the preset time (C3
follows through R3), then closes the loop with a given phase error at the
stored code's oscillator characteristic. It returns the time from the start of
the preset until every average of the divided clock over 8 reference cycles
stays within 100 ppm of 264 MHz. A run whose last eight windows are not all in
range gives infinity, and a run too short for eight windows is refused.

With nominal elements, a linear oscillator and a 100 ns preset from 0.40 V to
0.575 V, the worst relock over K_VCO of 150 and 188 MHz/V, lock points of
0.50, 0.575 and 0.64 V and phase errors of -0.99 to +0.99 of a period was
1.31 us (model), against 1.5 us budgeted and 3 us allowed. A phase error near
a whole period takes longest.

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
  comes from the two starts and the fast pushing from the frequency just
  after the swap. ``ripple_pp`` takes the settled figure, and the fast one is
  added as a step that relaxes with 15 ns (fitted once at typ).
- Feedback. The delay through div4 and c2c (loaded by tspc) from I to the
  1.056 GHz edge moves for a 10 mV step of vdda, and the loop copies that
  step onto the output through its reference transfer.
- Buffer. The delay of obuf into the mixer-switch load reaches the pins
  directly.

The figures below are from ``signoff sim`` runs of the ``model`` bench on the
schematics. The three ripple runs take 47 to 66 CPU-seconds of a bench of 7 to
8.5 CPU-minutes.

============================== ============ ============ ============
Ripple, model bench            typ          slow         fast
============================== ============ ============ ============
code, lock voltage             28, 0.587 V  10, 0.645 V  51, 0.556 V
pump current                   558 uA       539 uA       649 uA
settled pushing                -8.40 MHz/V  -10.13 MHz/V -5.51 MHz/V
fast pushing                   -34.4 MHz/V  -9.18 MHz/V  -45.2 MHz/V
feedback delay step            -0.201 ps    -0.289 ps    -0.137 ps
buffer delay step              -0.004 ps    -0.009 ps    -0.0002 ps
pushing part                   1.08 ps      1.03 ps      1.26 ps
feedback part                  0.24 ps      0.36 ps      0.16 ps
buffer part                    0.004 ps     0.009 ps     0.0002 ps
``ripple_pp_ps``               1.33 ps      1.40 ps      1.42 ps
============================== ============ ============ ============

The specification allows 5 ps. The fast pushing at slow is close to the
settled one, while at typ and fast it is four to eight times larger, so the
pushing part there rests on the 15 ns relaxation fitted at typ.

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

A 1200-cycle ``settle`` takes 1 to 2 CPU-seconds.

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

The figures below are from ``signoff sim`` runs of the ``loop`` bench on the
schematics, one a corner, on the working tree of 2026-12-21.

.. list-table:: Loop bench, two-run form (schematic, ``signoff sim``)
   :header-rows: 1

   * - Figure
     - Run
     - typ
     - slow
     - fast
     - Limit
   * - lock_v (code)
     - search and tuning curve
     - 0.587 (28)
     - 0.645 (10)
     - 0.556 (51)
     -
   * - lock_ppm
     - settling
     - 7.46
     - 6.18
     - 6.92
     - at most 100
   * - phase_drift_ps
     - settling
     - 1.50
     - 1.28
     - 1.32
     - at most 2
   * - step_error_pct
     - settling against the model
     - 15.3
     - 11.0
     - 13.0
     - at most 20
   * - static_phase_ps, vtune_peak_v
     - settling
     - -16.9, 0.672
     - -18.9, 0.735
     - -9.0, 0.637
     -
   * - top_held_v, top_held_ppm
     - held oscillator
     - 0.629, +29
     - 0.703, +322
     - 0.597, +20
     -
   * - top_lock_v, top_start_v
     - ten cycles
     - 0.627, 0.627
     - 0.686, 0.685
     - 0.596, 0.596
     -
   * - start_ppm
     - ten cycles
     - +14.7
     - +59.2
     - +36.4
     - -100 to 100
   * - enable_offset_mv, probe_error_ps
     - ten cycles
     - +1.35, 29.6
     - +1.56, 29.2
     - +1.15, 29.2
     -
   * - count_error
     - ten cycles
     - 0
     - 0
     - 0
     - exactly 0
   * - correction_sign (correction_fc)
     - ten cycles
     - +1 (284 fC)
     - +1 (300 fC)
     - +1 (250 fC)
     - at least 1
   * - swing_vpp, V
     - ten cycles
     - 1.685
     - 1.612
     - 1.695
     - at least 1.2
   * - power_mw
     - ten cycles
     - 62.6
     - 54.4
     - 73.4
     - at most 98 (typ)

The start is not exactly in lock. C2 ends the settling run 1.5 to 3.5 mV
above the mean of C1 and C3, because the slow settling through R2 and C2 has
not died out at 1 us. C1 and C3 follow C2 while the pump is off, and vtune
stands 1.2 to 1.6 mV above ``top_lock_v`` at the first counted edge
(``enable_offset_mv``). At slow the held run finds the top 322 ppm fast at the
voltage that the curve's end tangent gives, which is why the bench measures
the top's lock voltage and does not take it from the curve alone.

.. list-table:: Loop bench CPU (CPU-seconds, ``signoff sim``, the runs above)
   :header-rows: 1

   * - Part
     - typ
     - slow
     - fast
   * - characterisation (filter, search, tuning ramp, pump, node loads)
     - 169
     - 221
     - 220
   * - settling run, 1 us, with the tuning port
     - 446
     - 401
     - 423
   * - held oscillator run, 14 ns
     - 42
     - 57
     - 52
   * - ten cycles on the whole top, about 54 ns
     - 546
     - 514
     - 631
   * - whole bench
     - 1205
     - 1196
     - 1326

The three corners took 62.1 CPU-minutes with the machine's 8 cores loaded,
against the 50 that the plan gives the loop bench. The ten cycles take about
19000 time points, against 21600 for the start from a preset level, and the
settling run about 44500. A typ run of an earlier cut of this form, without
the held run, took 853 CPU-seconds in all (134, 313 and 404 for the three
parts) while the machine was less loaded, so the figures move by a third with
the load. What
was tried on the CPU is in the loop bench failure notes.
