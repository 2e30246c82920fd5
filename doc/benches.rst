Model and loop benches
======================

The command bench ``model/characterise.py`` serves the signoff benches
``model`` and ``loop``. It measures the blocks at the corner through the header
and netlist that signoff gives, so every block figure belongs to that corner's
schematic (or to the extracted cell, once a block is drawn). The loop model in
``model/loop.py`` then works from those figures. Each bench prints its figures
as ``name = value`` and ends with ``cpu_s``, the CPU seconds of the script and
every ngspice run it started.

Model bench
-----------

The bench runs these steps in order. Every oscillator run loads the tank as in
the top: coil, quadrature divider, both output buffers with the stated
mixer-switch load on their pins, qload, div4 and c2c, with the bias block. The
tank starts from a 4 mV imbalance, and every transient takes 50 steps an
oscillator cycle.

#. Filter. Each of C1, R2, C2, R3 and C3 is placed alone from its own line of
   the lpf subcircuit. The resistors are read at the operating point with 1 V
   across, the capacitors from one AC point at 1 MHz. The same deck reads the
   on-resistance of the C2 preset switch pair with 10 mV across at 0.575 V.
   These five values go to every model computation of the bench.
#. Search. One run per trial code with vtune held at 0.575 V, read from 3 to
   4 ns. The successive approximation keeps a bit while the frequency is still
   above 8.448 GHz, then the nearer of k and k + 1 is kept, as the logic does.
#. Tuning curve. One run at the searched code: 3 ns at 0.35 V, a 7 ns ramp to
   0.80 V, 1.5 ns held and a 7 ns ramp back down. Each point is four
   oscillator cycles. The ramp is fast against the varactor's own bias
   network, so each point is read against the varactor's channel voltage less
   the shift of its gates from their operating point, both averaged over the
   point. In steady state neither node carries DC current, so that is the
   tuning voltage at which the varactor sees the same bias. The nodes are
   found in the vco subcircuit (the devices with ``rfmode=1``, their gates
   grouped by the replica that holds them). With two replicas the gate shift
   is a weighted mean of the two groups, and the weight (in steps of 0.1) that
   leaves the smallest fit residual is kept. A degree 5 polynomial through the
   rising and falling points gives f(v) and its tangent K_VCO(v). Outside the
   fitted range the curve goes on along its end tangents.
#. Gain calibration, emulated from the tuning curve with every count an
   integer as the logic's counters hold it (table below), and the pump current
   read at the code it sets, at the lock voltage, up and down held on.
#. Bands (below).
#. Loop figures from the sampled model: bandwidth and peaking at the searched
   code with the tangent K_VCO at lock and the measured pump current, the spread
   over the lock span, relock, and the reference spur.

We checked the curve against a 20 ns run held at 0.575 V (typ, code 33, an
earlier cut of the two-half varactor). The curve gave 8445.4 MHz and the held
run ended at 8445.1 MHz. The search and band runs are read
within a few nanoseconds of a start or a code change and can read up to
2.5 MHz high (``search_offset_mhz``), which is small against the 20 MHz code
step.

Gain calibration
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Step
     - Count
     - Rule
   * - Search residual
     - 2048 cycles at 0.575 V
     - more than 4 counts off raises ``cal_fail`` and leaves the pump code at 7
   * - Lock-point estimate
     - 16384 cycles at 0.575 V
     - e = count - 16384, v_est = 0.575 - e 0.5156 MHz / 170 MHz/V
   * - Centre level
     -
     - k_c = round((v_est - 0.575) / 0.025), clipped to -3 .. +3
   * - Gain counts
     - 65536 cycles at levels k_c - 2 and k_c + 2
     - K_meas = count difference 0.12891 MHz / 0.1 V
   * - Pump code
     -
     - round((170 MHz/V 500 uA / K_meas - 150 uA) / 50 uA), clipped to 0 .. 15

A level k is 0.575 + 0.025 k V. Every count is the whole number of divided
edges in the window (truncated), and halves round up.

Bands
~~~~~

The rows need the continuous range around 8.448 GHz that the codes cover over
0.40 to 0.75 V, and the smallest overlap of adjacent codes in 8.28 to
8.62 GHz. We measure every code whose band reaches into that span, at both
window ends, and no band is estimated.

- The codes are picked from the search's own measurements at 0.575 V. Their
  frequencies are interpolated in 1/f² (linear in the switched capacitance)
  to every code, and each code's band is placed about that frequency with the
  searched code's own width below and above 0.575 V.
- Every code whose estimated band reaches into the span is measured, with one
  more code at each end. If an end code's measured band still reaches into
  the span, its neighbour is measured in a further pair of runs, until both
  ends fall outside.
- The codes are switched in turn in two runs, one at 0.40 V and one at 0.75 V.
  A code reached by a switch of bank bits 0 to 2 alone is read 0.15 to
  0.65 ns after the switch. A carry into bit 3 or above, and the code after a
  carry into bit 4 or above, keep 0.25 to 0.95 ns, because the larger bank
  switches settle more slowly.

The run of measured codes is contiguous and spans 8.28 to 8.62 GHz, so every
adjacent pair in the span is measured on both sides. This includes each binary
carry that falls inside (31 to 32 at typ, 15 to 16 at slow), where the largest
steps are expected. A pair counts toward the overlap if the edges that
meet (the top of the lower band and the bottom of the upper band) reach into
the span. A negative overlap is a gap, and the covered range then ends at it.

Loop figures
~~~~~~~~~~~~

- ``bandwidth_mhz`` and ``peaking_db`` come from the sampled loop at the
  searched code, with the tangent K_VCO at the lock voltage, the mean of the
  measured up and down currents at the calibrated pump code and the corner's
  filter.
- The lock span is the range of lock voltages the search can leave at this
  code: the tuning curve moved so that the preset frequency is off by up to
  half the largest code step measured in the span. For 15 lock voltages over
  the span the calibration is emulated again, the pump is read at the code it
  sets, and the loop gain (K_VCO I_CP over 170 MHz/V 500 uA) and bandwidth are
  taken at the tangent. Their extremes print as ``gain_low``, ``gain_high``,
  ``bandwidth_worst_low_mhz`` and ``bandwidth_worst_high_mhz``.
- ``relock_us`` is the event model's relock from the stored code: the C1 and C2
  nodes held at the centre level for eight logic clocks (121 ns) through the
  measured switch, then the loop closed, until every later 8-cycle window of
  the divided clock stays within 100 ppm. The worst of starting voltages at
  both rails and phase errors of -0.4 to +0.4 of a reference period is printed.
  The hold includes the preset's own settling. The vpre block's output
  resistance and the pump's offset charge are not included.

- ``ref_spur_dbc`` comes from the PFD and pump on transistors at the
  calibrated code, driving the filter node held at the lock voltage, with the
  reference and divided clock in phase. The pump current's component at
  264 MHz, through the corner's filter impedance and the tangent K_VCO, gives
  the FM sideband of the oscillator, less 6 dB for the divide-by-2 to I.

Printed figures
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - filter_c1_pf .. filter_c3_pf, filter_r2_kohm, filter_r3_kohm
     - pF, kOhm
     - filter elements at the corner
   * - preset_switch_ohm
     - Ohm
     - C2 preset switch pair, on
   * - lock_code, lock_v
     - , V
     - searched code and its lock voltage on the tuning curve
   * - k_vco_mhz_per_v
     - MHz/V
     - tangent at the lock voltage
   * - k_vco_low_mhz_per_v, k_vco_high_mhz_per_v
     - MHz/V
     - extremes of the tangent over 0.45 to 0.70 V
   * - curve_fit_rms_mhz, search_offset_mhz
     - MHz
     - fit residual of the tuning curve, search reading less the curve at 0.575 V
   * - cal_fail, cal_residual, cal_centre_level, cal_k_mhz_per_v, pump_code
     -
     - emulated calibration
   * - i_cp_ua, pump_mismatch_pct
     - uA, %
     - pump at the calibrated code
   * - loop_gain, bandwidth_mhz, peaking_db
     - , MHz, dB
     - sampled loop at the searched code
   * - band_codes, cover_low_ghz, cover_high_ghz
     - , GHz
     - codes measured, covered range
   * - band_overlap_mhz, band_overlap_code
     - MHz,
     - smallest overlap in the span and the lower code of that pair
   * - span_low_v, span_high_v
     - V
     - lock span at the searched code
   * - gain_low, gain_high, bandwidth_worst_low_mhz, bandwidth_worst_high_mhz
     - , MHz
     - extremes over the lock span
   * - relock_us
     - us
     - worst relock from the stored code
   * - ref_spur_dbc
     - dBc
     - spur at I at 264 MHz offset

Results
~~~~~~~

Loop bench on the schematic, run by ``signoff sim`` on the working tree of
2026-12-21 at each corner with the loop closed there (CI closes it at typ
only). The settling run lasts 1 us (``--span 1e-6`` in the bench's command).
The ten transistor cycles start from the preset select nearest the lock
voltage at the closed cycles' own time step (top_lock_v), with the reference
placed 30 ps ahead of the divided clock in the same transient.

.. list-table::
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
     - settling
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
   * - v_release_offset_mv, start_ppm
     - transistor
     - +12.2, -276
     - +6.2, -329
     - +39.0, +214
     -
   * - count_error
     - transistor
     - 0
     - 0
     - 0
     - exactly 0
   * - correction_sign (correction_fc)
     - transistor
     - +1 (319 fC)
     - +1 (469 fC)
     - +1 (222 fC)
     - at least 1
   * - swing_vpp
     - transistor
     - 1.685
     - 1.611
     - 1.695
     - at least 1.2
   * - power_mw
     - transistor
     - 62.6
     - 54.4
     - 73.4
     - at most 98
   * - settling_cpu_s, transistor_cpu_s, cpu_s
     -
     - 468, 776, 1456
     - 431, 653, 1299
     - 469, 932, 1653
     -

At fast the ten cycles still start 39 mV above the lock voltage, because vpre
ends the hold above its own operating point and the preset switches lift
vtune at release (loop-start in signoff/pending).

Before the pump's charge into the filter and the filter's node loads were
measured at the corner, the model disagreed with the settling run by 28.6 %
and the drift read 2.72 ps over an 800 ns run (doc/failures/loop.rst).

I/Q trim bench
--------------

The command bench ``benches/iq.py`` serves the signoff bench ``iq``. Its deck
holds qdiv, fed by an 8.448 GHz sine through 50 Ohm on each side, both output
buffers with the stated mixer-switch load on their pins, iqdet, comp, qload on
Q, the bias block, and on I the first stage of div4 with the followers that
clock its second stage. The integrator runs in Icarus through ngspice's
d_cosim, and its code drives the corrector through 500 Ohm. Every transient
takes 20 steps an oscillator cycle.

A corner run has a range run and a trim run, and a mismatch sample the trim
run alone:

#. Range. Codes 0 and 127, each read over 16 whole I periods from 6 ns.
#. Trim. The integrator starts from code 64. ctrl_clk (66 MHz) first rises
   at 5.08 ns, and the integrator takes each decision at the falling edge that
   follows. The run holds 12 decisions: the approximation in steps of 32, 32,
   16, 8, 4, 4, 2, 1 and 1 LSB, then three of tracking. In the corner runs
   7.5 fF on each side of Q plant a skew of about 3° that the trim must
   remove.

The codes are read from the bit voltages 1 ns before each rising edge, and
the decisions from the comparator output 0.5 ns before each falling edge. The
trim counts as settled when every code moves against the sign of its
decision, and the last four decisions include both signs with codes within
1 LSB. Otherwise the bench fails and prints the trace.

Each code held over those last four decisions is then read on the pins from
3 ns after the update that set it, over 17 I periods, which ends before the
next rising edge of ctrl_clk. The run ends with the window of the last update,
at 186 ns. The I/Q error is the phase of the fundamental of differential Q
against differential I, less 90°, over the whole I periods of the window,
positive when Q lags. Each period's mean is taken out first, so that an offset
still decaying on the coupling capacitors does not leak into it. The rows
judge the held code with the larger error, and the duty cycle of I farthest
from 50 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - skew_low_deg, skew_high_deg
     - deg
     - error at codes 0 and 127, corner runs only
   * - skew_untrimmed_deg
     - deg
     - error at code 64, from 6 ns to 0.5 ns before the first update
   * - trim_decisions, trim_code
     -
     - decisions in the run, code after the last one
   * - judged_code
     -
     - held code with the larger error
   * - skew_trimmed_deg, phase_error_deg
     - deg
     - error of the judged code, signed and its magnitude
   * - skew_rising_deg, skew_falling_deg, skew_midpoint_deg
     - deg
     - the same from rising edges, falling edges and their mean, for the record
   * - planted_error_deg
     - deg
     - phase_error_deg in the corner runs, which carry the plant
   * - duty_pct
     - %
     - duty cycle of I farthest from 50 % over the held codes
   * - i_vdda_ma, i_vdd_ma
     - mA
     - supply currents over the last held window
   * - cpu_s_range, cpu_s_trim, cpu_s
     - s
     - CPU of each ngspice run, and of the whole bench with its children

The run also prints each held code with its window, fundamental, edge skews
and the duty cycles of I and Q. ``--code N`` replaces the trim by a run at a
fixed code, read 60 ns in, and ``--steps`` sets the steps a cycle for every
run (runs by hand).

Results
~~~~~~~

I/Q bench on the schematic, run by ``signoff sim`` on the circuits of commit
100c1ca, typ with the ten mismatch samples and slow and fast alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Ten samples at typ
     - Limit
   * - skew_low_deg, skew_high_deg
     - -16.51, +15.83
     - -25.61, +24.74
     - -11.19, +10.64
     -
     - at most -6, at least +6
   * - codes held, judged_code
     - 46 and 47, 46
     - 52 and 53, 52
     - 41 and 42, 41
     - 55 to 73
     -
   * - phase_error_deg
     - 0.301
     - 0.791
     - 0.406
     - 0.173 to 1.184
     - at most 1.5 (stretch 0.5)
   * - duty_pct
     - 49.999
     - 50.001
     - 49.999
     - 49.492 to 50.372
     - 49 to 51
   * - cpu_s
     - 324
     - 307
     - 454
     - 267 to 305
     -

The corner runs carry the plant, so their phase_error_deg is also
planted_error_deg. The runs, the re-read of the bench before this reading and
the CPU are in the I/Q trim loop design failures, sections "I/Q error read on
rising edges" to "CPU of the bench".
