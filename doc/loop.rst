Loop model
==========

The loop model in ``model/loop.py`` is what the ``model`` bench runs with the
figures it measures on the transistor blocks at each corner. How the benches
measure those figures, and how the closed loop is run on transistors, is in
doc/benches.rst.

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

CPU
---

The whole top holds 95 npn13G2, 180 MOS devices, 119 kit resistors and 55 MIM
capacitors. In a 3 ns run of the whole top by hand at typ, at 2.4 ps steps, it took
about 3.8 Newton iterations a time point.
In the ``signoff sim`` run of the loop bench at typ, the 0.5 us closed-loop run
took 1721 CPU-seconds (28.7 minutes) and the whole bench, with the search and
the probe, 1939 CPU-seconds. In CI, with seven other runs sharing the machine,
the same run took 1909 CPU-seconds (31.8 minutes, 1.8 over the 30 that the
plan allows) and the bench 2151. The plan's 0.8 us would take about 46 minutes, so
the run is held to 0.5 us: by then the model is within about 25 ppm, and the
transistor loop within 43 ppm. CI closes the transistor loop at typ only.
The slow and fast corners need the specification's two-run form, which is not
built yet.
