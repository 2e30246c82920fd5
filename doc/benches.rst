Benches
=======

The model and loop benches come first. The signoff bench ``model`` is the
command bench ``model/characterise.py``, and ``loop`` is ``benches/loop.py``. Both measure the blocks at the corner through
the header and netlist that signoff gives, with the block measurements of
``model/blocks.py``, so every block figure belongs to that corner's schematic
(or to the extracted cell, once a block is drawn). Each bench runs its own
measurements and keeps no results for the other. The loop model in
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
   on-resistance of the C2 preset switch, its gate at vdda, with 10 mV across at
   0.575 V.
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
     - C2 preset switch, gate at vdda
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

Loop bench
----------

The whole transistor top costs about 23.5 ms a time step, so a closed loop of
440 ns would take about 73 CPU-minutes a corner. The loop bench therefore takes
the specification's two-run form, and CI runs it at typ, slow and fast. Each
figure names its run in the bench's notes.

The bench first measures what its runs use: the filter, the search, the
tuning curve and the emulated calibration, the held pump currents and the
pump's charge into the filter at the calibrated code, the filter's node loads
and the oscillator's tuning-port capacitance. The bands, the lock span,
relock, the spur and the ripple runs are the model bench's alone.

#. Settling run. The PFD, pump, filter, vpre, vmon and bias are transistors.
   The oscillator and dividers are a phase integral that follows the corner's
   tuning curve through the oscillator's own tuning port, with the divided
   clock 95 ps late at the start and every filter capacitor at the lock
   voltage. The run lasts 1 us (``--span 1e-6`` in the bench's command) at
   steps of at most 25 ps. It cannot be shorter, because the phase-drift row
   reads the last 64 reference cycles and the loop's slow settling through R2
   and C2 keeps that drift near its limit at 800 ns (loop bench failure
   notes, Drift row marginal at 800 ns). The event model, started from the
   same filter voltages and phase error, gives the agreement.
#. Ten cycles on the whole transistor top, at 40 steps an oscillator cycle.
   The filter starts from the settling run's mean C1, C2 and C3 over its last
   eight reference periods, moved to the top's own lock voltage (below), with
   the preset released and the pump off. The transient stops once the divided
   clock has shown a steady edge after 4 ns, and the control script places the
   reference 30 ps ahead of the divided edges and resumes. After two reference
   edges the pump is enabled mid-cycle, and ten reference cycles are counted
   from the next edge.

The trapezoidal rule makes the tank 737 ppm slower at 40 steps a cycle than at
the 50 of the tuning curve, so the top locks about 40 mV above the searched
lock voltage, at slow beyond the end of the fitted curve. A held run of
the loaded oscillator at 40 steps a cycle, at the voltage where the slowed
curve reaches 8.448 GHz, is read from 9 to 14 ns, about where the ten cycles
read their start. The top's lock voltage (``top_lock_v``) lies on the secant
through that point and the searched lock point.

.. list-table:: Figures the loop bench adds to the model bench's first ones
   :header-rows: 1

   * - Figure
     - Unit
     - Run
     - Meaning
   * - q_offset_fc, pump_gain_up, pump_gain_dn, load_c1_ff, load_c3_ff
     - fC, , , fF, fF
     - characterisation
     - pump and filter as the loop sees them (loop model notes)
   * - lock_ppm
     - ppm
     - settling
     - worst mean frequency error of the divided clock over each 8 reference
       cycles of the last 64
   * - phase_drift_ps, static_phase_ps
     - ps
     - settling
     - phase drift over the last 64 cycles, mean phase over the last 16
   * - step_error_pct, vtune_peak_v
     - %, V
     - settling
     - largest difference from the event model's vtune as a share of its
       peak excursion, peak vtune
   * - port_c_ff, start_error_ps, v_start_offset_mv
     - fF, ps, mV
     - settling
     - tuning-port capacitance of the behavioural oscillator, first phase
       error, starting vtune less the lock voltage
   * - top_held_v, top_held_ppm
     - V, ppm
     - held oscillator
     - voltage of the held run and its frequency error at 40 steps a cycle
   * - top_lock_v, top_start_v
     - V
     - ten cycles
     - the top's lock voltage, starting vtune
   * - start_ppm
     - ppm
     - ten cycles
     - frequency error of the divided clock over its edges while the reference
       runs before the pump is enabled
   * - enable_offset_mv, probe_error_ps
     - mV, ps
     - ten cycles
     - vtune less top_lock_v and the divided edge less the reference edge, at
       the first counted edge
   * - count_error
     - 
     - ten cycles
     - divided edges less reference edges over the ten cycles
   * - correction_sign, correction_fc
     - , fC
     - ten cycles
     - sign of the net charge into the filter against the phase error, and
       that charge
   * - swing_vpp, lo_skew_deg, lo_duty_pct, power_mw
     - V, deg, %, mW
     - ten cycles
     - pins over the last 3 ns, both rails over the ten cycles
   * - settling_cpu_s, transistor_cpu_s, cpu_s
     - s
     -
     - CPU of the two runs and of the whole bench

The figures of the three corners and the bench's CPU are in the loop model
notes (Closed loop on transistors).

Before the pump's charge into the filter and the filter's node loads were
measured at the corner, the model disagreed with the settling run by 28.6 %
and the drift read 2.72 ps over an 800 ns run (doc/failures/loop.rst).

Preset benches
--------------

Three decks check the preset path at every corner. Each prints its figures as
``name = value``, and ``benches/oxide.py`` adds the thin-oxide peak of the vpre
copies from the raw files that the deck writes. lpf itself holds no thin-oxide
device.

- ``lpf`` presets three filters from their own vpre for eight ctrl_clk cycles
  (121 ns): 0.95 V to 0.575 V, 0 V to 0.75 V and 0.95 V to 0.40 V. The first is
  built twice, and only one copy carries vmon. Each C2 node is read against its
  vpre's open level 100 ns after the preset starts. 100 ns after its switch gate
  has fallen below a tenth of vdda, C2 is read against the level it held at the
  release and vtune against its own value then. Two more filters, with their
  presets held high at 0.40 and 0.75 V, take 100 uA into the C2 node while an E
  source holds the C1 node at the same voltage, so the current leaves through
  the C2 switch alone. They are read at the start of the transient, because no
  DC analysis is run while a filter is open (Loop filter and preset design
  failures, Filter nodes without a DC path). The lpf rows also run at the slow
  corner at -40 C and at the fast corner at 125 C with the low supplies.
- ``lpf_power`` ramps two copies of bias, vpre and filter from 0 V, one with
  vdda first and one with vdd first. preset follows vdd, as the logic's reset
  asserts it, and falls at 5 us, after the sequencer's 2 us start-up wait.
- ``vpre`` steps through every code at vdd 1.14 V and 1.26 V, at -40, 27 and
  125 C, with the filter as its load and the switches off.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Meaning
   * - ron_040_ohm, ron_075_ohm, preset_ron_ohm
     - lpf
     - C2 switch at 0.40 and 0.75 V, and the larger
   * - settle_mid_mv, settle_up_mv, settle_down_mv, preset_settle_mv
     - lpf
     - C2 less the open level 100 ns after the preset starts, and the largest magnitude
   * - c2_offset_mv_bare, _up, _down, c2_offset_mv
     - lpf
     - change of C2 from the held level 100 ns after the gate falls, and the largest magnitude
   * - release_step_mv_bare, _up, _down, release_step_mv
     - lpf
     - the same on vtune
   * - gate_delay_ns_bare, _up, _down
     - lpf
     - preset falling to the switch gate below a tenth of vdda
   * - vmon_pull_mv
     - lpf
     - vtune with vmon less vtune without, 20 ns after the release
   * - gate_without_vdd_v
     - lpf_power
     - highest switch gate in the first 2 us, while vdda is up and vdd still at 0 V
   * - vdda_first_mv, vdd_first_mv, power_preset_mv
     - lpf_power
     - C2 from vpre at 4.99 us in each order, and the larger
   * - vpre_error_mv, vpre_step_error_pct
     - vpre
     - worst level error and worst error of a 0.1 V step
   * - thin_oxide_peak_v
     - lpf, lpf_power, vpre
     - largest voltage between two terminals of any thin-oxide device of the vpre copies over the run

The figures at every corner are in Loop filter and preset design failures
(Results) and Preset level design failures (Levels after the buffer change).

vmon bench
----------

``benches/vmon.sp`` drives vtune through R3 and C3 of the filter and clocks
vmon at 66 MHz through 300 Ohm with 20 fF on the pin. Both outputs drive the
logic's input stand-ins. The taps are read from the operating point at 0.575 V.
vtune then steps to 0.40 V, 15 mV under and over the low tap, 0.575 V, 0.75 V,
and 15 mV over and under the high tap, so each output is set and cleared once
after the start.

vmon's inputs follow vtune with a time constant of 1.5 to 4.5 us over the
corners and crossings (hand runs on the schematic, Tuning-voltage monitor
design failures). Each level is therefore held until, for any time constant
from 1 to 5 us, the comparator inputs would have come nearer to it than its
distance from the nearest tap less 5 mV, so a level approached across its tap
is read with the inputs at least 5 mV past the tap. The last
four decisions of each level are read 0.3 ns before a falling clock edge, and
``vmon_wrong_decisions`` counts those that differ from the level's side of
each tap (56 in all). ``vtune_kick_mv_pp`` is the largest peak-to-peak
of vtune over those four cycles. A read that fails, or taps that are not
found, print an error and no figure. The levels take 31.6 to 33.8 us in all
(signoff sim runs at the corners and crossings). The rows run at every corner, at slow with -40 C and at fast with 125 C and
vdd 1.14 V.



qdiv bench
----------

The deck ``benches/qdiv.sp`` clocks the divider at 8.448 GHz from two sines of
0.5 V about vdda behind 50 Ohm and loads it as in the top: obuf on I and Q with
the stated mixer-switch load on their pins, div4 on I, qload on Q, 30 fF for
each detector input and 20 fF for each c2c follower. A 2 fF step on i_p starts
the divider off its balanced operating point, and the other three outputs carry
the same 2 fF to ground. Codes 0, 127 and 64 run in turn for 3 ns plus ten
clock periods at 50 steps a clock period. Each run writes its waves with
wrdata (``qdiv_code0.txt`` and so on), and ``benches/qdiv_figures.py`` reads
them after the deck and prints the figures below.

Every skew is the I/Q error of ``model/waveform.py`` (``iq_error``), which the
iq bench uses too. It is the phase by which the fundamental of differential Q
lags that of differential I, less 90 degrees, over the whole I periods from
3 ns to the end of the run, positive when Q lags.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - skew_low_deg, skew_high_deg
     - deg
     - I/Q error at the divider outputs at codes 0 and 127
   * - skew_range_deg
     - deg
     - the smaller of -skew_low_deg and skew_high_deg, negative when a code end has the wrong sign
   * - pin_skew_low_deg, pin_skew_high_deg
     - deg
     - I/Q error at the obuf pins at codes 0 and 127
   * - skew_mid_deg
     - deg
     - I/Q error at the divider outputs at code 64
   * - skew_mid_rising_deg, skew_mid_falling_deg, skew_mid_edges_deg
     - deg
     - the same from rising edges, falling edges and their mean, printed beside it
   * - duty_pct
     - %
     - duty cycle of differential I at the divider outputs at code 64, over the same periods
   * - tail_vce_min_v, tail_vce_max_v, vbc_max_v
     - V
     - extremes from 3 ns over the three codes, taken over the four latch tails, their cascodes, the cascode bias's tail and the copy of a unit tail on vbn
   * - tails_vce_min_v, tails_vbc_max_v, cascodes_vce_min_v, cascodes_vbc_max_v
     - V
     - the same for the tails and the cascodes apart
   * - i_qdiv_ma
     - mA
     - mean current from vdda into qdiv at code 64
   * - cpu_s
     - s
     - the ngspice run, from its log through ``benches/cpu.py``

Reading the three wave files takes about 0.8 CPU-seconds besides, which cpu_s
does not count. The deck also holds zero-valued capacitors that runs by hand
set with ``--at`` to read the divider's layout sensitivities (Quadrature
divider, Layout sensitivities).

Oscillator bench
----------------

The block bench ``benches/vco.sp`` runs the oscillator at one corner with its
coil, the bias block on vdda and the quadrature divider at its mid code as the
tank's load. vtune is driven through R3 and C3 of the loop filter, and each bank
bit through 1 kOhm from a vdd level. The tank starts from a 4 mV imbalance, and
every transient takes 2.37 ps steps (50 an oscillator cycle).

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - vtune
     - vdda
     - Length, read after
   * - 1
     - 32
     - 0.575 V
     - nominal
     - 2.2 ns, 1.2 ns
   * - 2
     - estimate from run 1 and a 19 MHz step
     - 0.575 V
     - nominal
     - 2.2 ns, 1.2 ns
   * - 3, 4
     - the code of run 2, corrected by the local step between runs 1 and 2
     - 0.575 V
     - 25 mV below and above
     - 3.35 ns, 1.8 ns
   * - 5, 6
     - the same
     - 0.45 V and 0.70 V
     - nominal
     - 3.35 ns, 1.8 ns

Frequencies come from 6 or 11 periods between rising zero crossings of the
differential tank voltage, interpolated on the time grid, which leaves about
0.2 MHz/V of error in the pushing. Every stress figure is the worst over runs 3 to 6 after their read
time, so the start-up is never counted. The thin-oxide figures take the largest
voltage between any two terminals of the group, bulk at vss included, because
the kit's MOS models report no over-voltage.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - lock_code, f_mid_ghz, vtune_lock_v
     - , GHz, V
     - code used, its frequency at 0.575 V, and the lock point from the secant
   * - k_vco_mhz_per_v, k_vco_low_mhz_per_v, k_vco_high_mhz_per_v, k_vco_spread_pct
     - MHz/V, %
     - secant over 0.45 to 0.70 V, its two halves and their largest departure
   * - pushing_mhz_per_v, pushing_magnitude_mhz_per_v
     - MHz/V
     - frequency change with vdda at 0.575 V
   * - pair_vce_peak_v, pair_vcb_peak_v, pair_vbc_max_v, tail_vbc_max_v
     - V
     - stress of the pair and the tails
   * - varactor_peak_v, bank_switch_peak_v, base_pmos_peak_v
     - V
     - thin-oxide groups: varactor and replica diode, six bank switches, base PMOS
   * - i_vco_ma
     - mA
     - oscillator and coil current at 0.575 V after the read time, mean of runs 3 and 4

A run costs 30 to 50 CPU-seconds on this shared machine, depending on its load,
about as much as the earlier deck of five runs when the two run side by side. The rows at the crossings run the same deck at slow
with -40 C and at fast with 125 C and low supplies.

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
