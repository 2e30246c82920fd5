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
  Each code is read for 0.7 ns after 0.25 ns of settling.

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

Model bench on the schematic (``signoff sim``, one run a corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - Limit
   * - cover_low_ghz
     - 8.216
     - 8.216
     - at most 8.28
   * - cover_high_ghz
     - 8.687
     - 8.698
     - at least 8.62
   * - band_overlap_mhz (pair)
     - 26.7 (31, 32)
     - 31.6 (14, 15)
     - at least 1
   * - lock_code, lock_v
     - 33, 0.645 V
     - 10, 0.645 V
     -
   * - k_vco_mhz_per_v, pump_code, i_cp_ua
     - 126.3, 9, 601.5
     - 123.4, 11, 640.4
     -
   * - bandwidth_mhz
     - 4.34
     - 5.01
     - 3 to 6
   * - peaking_db
     - 0.82
     - 0.72
     - at most 1.5
   * - gain over the lock span
     - 0.86 to 1.07
     - 0.79 to 1.02
     -
   * - bandwidth over the lock span (MHz)
     - 4.18 to 5.20
     - 4.28 to 5.43
     -
   * - relock_us
     - 0.88
     - 0.76
     - at most 3
   * - ref_spur_dbc
     - -72.4
     - -69.8
     - at most -40
   * - cpu_s
     - 441
     - 471
     -

At fast the run measured the filter (R2 7.14 kOhm, C2 56.2 pF), code 51 at
0.556 V, pump code 8, 4.78 MHz and 0.89 dB, a cover of 8.222 to 8.692 GHz and
a smallest overlap of 34.4 MHz, and then stopped. The pump's current deck
found no operating point at pump code 10, which the lock span asks for, so
the fast run counts as failed.

Loop bench
----------

The whole transistor top costs about 23.5 ms a time step at 2.37 ps, so a
440 ns closed run on transistors alone would take about 73 CPU-minutes a
corner. The ``loop`` bench therefore closes the loop in two runs at every
corner (typ, slow and fast), and each figure names the run that made it.

Before the two runs the bench repeats the filter, the search, the tuning
curve at the searched code, the gain calibration and the pump currents of the
``model`` bench, and reads the pump's net charge a cycle with the reference
and the divided clock in phase (``q_offset_fc``). The logic's outputs are held
at the searched bank code, the calibrated pump code, corrector code 64 and
every preset-select bit low.

Settling run
~~~~~~~~~~~~

The PFD, pump, filter (preset switches off), vmon, vpre and bias are
transistors from the netlist at the corner. The oscillator and the divider
chain are a behavioural model in the deck that makes fb directly.

- A B-source current into 1 pF integrates the oscillator frequency over 32,
  less 264 MHz, so the node holds the divided phase against the reference in
  cycles. The frequency is the tuning curve measured at the searched code at
  this corner, written into the deck as its polynomial with the end tangents.
- fb is vdd/2 (1 + tanh(33 sin 2 pi phase)), which gives edges of about
  40 ps, through 100 Ohm and 5 fF of wire into the PFD.
- vtune is loaded as the oscillator loads it: a copy of the vco's 10 kOhm
  rppd between vtune and the varactor channel, into the port's small-signal
  capacitance read at the corner from one AC point at 1 MHz on the vco at the
  lock voltage (``port_c_ff``).
- C1, C2 and C3 start at the measured lock voltage. The pump is enabled from
  the operating point, where the PFD rests with up and dn low. The first
  reference edge is at 1 ns and leads its divided edge by 95 ps (0.025 of a
  period).
- The run lasts 440 ns from the first reference edge, at a 10 ps step.

The event model starts from the filter voltages 20 ps before the first
reference edge, the measured first phase error, the same tuning
curve, the measured up and down currents and the offset charge, so
``step_error_pct`` compares the transistor PFD, pump and filter against the
model.

Transistor run
~~~~~~~~~~~~~~

The whole top (``mahiq_top``) runs with the stated pin loads and the
reference through 50 Ohm with 50 ps edges. The pump is enabled from the
start, and the preset input is asserted, so C1 and C2 are held at the preset
level while the divided clock runs with the reference held low.

- A probe finds the divided edges after 15 ns (start-up and three divided
  periods).
- The closed run is the same deck up to the edge after them. The preset is
  released 0.65 of a divided period after the last probed edge, and the next
  ten reference edges lead their divided edges by 30 ps. No lone reference
  edge goes first, because the PFD's down state decays while the reference is
  held low. We took 30 ps rather than
  a smaller error so that the phase charge (about 15 fC a cycle) stays well
  above the pump's offset charge at every corner.
- ``count_error`` is the number of divided edges less ten over the ten
  cycles, each cycle counted from half a period before its reference edge.
- The net charge into the filter (``correction_fc``) is the change of
  C1 v(in) + C2 v(nz) + C3 v(vtune) over the ten cycles, with the capacitors
  measured at the corner. ``correction_sign`` is +1 when that charge moves the
  divided clock toward the reference (positive for a late divided clock with a
  rising tuning curve).

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Run
     - Meaning
   * - lock_ppm
     - ppm
     - settling
     - worst error of the divided clock against 264 MHz, averaged over each 8
       reference cycles of the last 64
   * - phase_drift_ps
     - ps
     - settling
     - drift of fb against ref over the last 64 reference cycles, from a
       straight line through each cycle's phase
   * - static_phase_ps
     - ps
     - settling
     - mean phase of fb against ref over the last 16 cycles
   * - step_error_pct
     - %
     - settling
     - largest difference of vtune between the run and the event model at
       the reference edges, over the model's peak excursion from its start
   * - vtune_peak_v
     - V
     - settling
     - highest vtune at the reference edges
   * - start_error_ps, v_start_offset_mv, port_c_ff
     - ps, mV, fF
     - settling
     - first phase error, vtune at the start less the lock voltage, tuning
       port capacitance
   * - count_error
     - 
     - transistor
     - divided edges less reference edges over ten cycles (must be 0)
   * - correction_sign, correction_fc
     - , fC
     - transistor
     - sign check and net charge into the filter over ten cycles
   * - probe_error_ps
     - ps
     - transistor
     - first divided edge less its reference edge with the pump on
   * - swing_vpp, lo_skew_deg, lo_duty_pct
     - V, deg, %
     - transistor
     - pins, last 3 ns
   * - power_mw
     - mW
     - transistor
     - both rails over the ten cycles
   * - settling_cpu_s, transistor_cpu_s
     - s
     - 
     - CPU of each run (the transistor run with its probe)

Results
~~~~~~~

Loop bench on the schematic at typ (``signoff sim``): code 28, lock voltage
0.587 V, K_VCO 158 MHz/V, pump code 8 (551 uA), offset charge 1.1 fC a cycle
and a tuning port of 148 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - typ
     - Limit
   * - lock_ppm
     - settling
     - 137
     - at most 100
   * - phase_drift_ps
     - settling
     - 14.7
     - at most 2
   * - step_error_pct
     - settling
     - 28.6
     - at most 20
   * - static_phase_ps, vtune_peak_v
     - settling
     - -22.3, 0.663
     -
   * - count_error
     - transistor
     - 0
     - exactly 0
   * - correction_sign (correction_fc)
     - transistor
     - +1 (1639 fC)
     - at least 1
   * - swing_vpp
     - transistor
     - 1.68
     - at least 1.2
   * - power_mw
     - transistor
     - 61.9
     - at most 98
   * - lo_skew_deg, lo_duty_pct
     - transistor
     - -0.03, 50.0
     -
   * - settling_cpu_s
     -
     - 484
     -

The transistor figures above come from a run that still sent a lone
reference edge before the ten cycles, and were read from its saved waves
after the bench stopped on a power window 0.1 ps past the end of the run. The
lone edge set an up pulse of about 1.3 ns after the preset was released, so
most of the 1639 fC is that pulse and vtune rose from 52 mV below the lock
voltage to 0.78 V. The count is unaffected. The bench now sends no lone edge
and ends its windows 20 ps before the run ends.

The settling run follows the model for the first cycles and then lags it.
The phase error falls from 95 ps to -38 ps by 150 ns and creeps to -22 ps by
440 ns, where the model has settled by about 200 ns. Over the first eight
cycles the filter gains about 43 fC a cycle for errors from 95 ps down to
78 ps, which is 460 to 530 uA against 551 uA measured at DC.
