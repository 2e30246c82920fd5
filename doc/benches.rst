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

Detector and comparator benches
-------------------------------

The iqdet bench (``benches/iqdet.sp``) drives both output buffers with their
pin loads from ideal I and Q sources, feeds the detector from the buffer side
and loads it with the comparator, clocked in step with I. The skew steps
from -5 to +5 deg at a falling edge of the comparator clock, as a code step
does. The comp bench (``benches/comp.sp``) drives the comparator through
5 kOhm and 1 pF a side at 0.7 V, and loads d with a logic input.

Both run at every corner, and over ten mismatch samples at typ for their
spread rows. Under mismatch each sample keeps its own buffers, so the
detector's own offset is taken against the skew that actually reaches its
inputs. The comparator's threshold is found by halving from +-25.6 mV in
trials that each hold one input for two decisions, and the decisions are
then tested about that threshold.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - gain_mv_per_deg
     - mV/deg
     - output change over the 10 deg step, from the last nanosecond before the first and the last decision
   * - offset_deg
     - deg
     - mean of those two outputs over the gain
   * - input_skew_deg, input_step_deg
     - deg
     - mean and difference of the fundamental's skew at the detector inputs over the same two windows
   * - detector_offset_deg
     - deg
     - output offset over the gain of the step the inputs saw, less input_skew_deg
   * - step_residual_pct
     - %
     - share of the step left 20 ps before the decision after the step
   * - ripple_mv, ripple_deg
     - mV, deg
     - peak-to-peak 8.448 GHz ripple before the last decision, and half of it over the gain
   * - out_cm_v, iqdet_ma
     - V, mA
     - output common mode and current from vdda
   * - threshold_mv
     - mV
     - comparator input threshold, to 0.05 mV
   * - decision_*, decision_changes_*
     -
     - last decision and changes among the last three, 1 and 10 mV either side of the threshold
   * - clk_to_d_ps_*, input_kick_mv_pp_*, idd_ua_*
     - ps, mV, uA
     - delay from the clock to d when d changes, kick at in_p, current from vdd

The figures at each corner and over the samples are in I/Q detector design
failures (Offset under mismatch) and Comparator design failures (Threshold
spread under mismatch). The iqdet bench costs about 40 CPU-seconds a run
and the comp bench 4 to 7.
