Design review findings
======================

The plan was reviewed before any circuit existed, by reviewers who saw only the
specification and the plan and worked concrete cases through it. A second
reading of the plan later added the three cases marked R2. The table keeps each
finding, the fix that the design carries, and the test or run that covers it.
A run named here is a schematic run at the typical corner unless it says
otherwise. Where the covering run does not exist yet, the finding is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 0
     - A filter of C1 1.6 pF, R2 10 kOhm, C2 20 pF gives 39 degrees of margin and 3.8 dB of peaking
     - serious
     - Filter of C1 1.56 pF, R2 8 kOhm, C2 62.5 pF, R3 1 kOhm, C3 1 pF at 500 uA: 62 degrees and 0.86 dB at nominal gain
     - ``model`` bench prints bandwidth_mhz and peaking_db from the measured pump current and oscillator gain at each corner
   * - 1
     - A 512-cycle search leaves the lock point 0.23 V from mid, outside the window
     - serious
     - 6-bit bank of about 20 MHz a step; successive approximation on 1024-cycle counts, then k against k+1; vmon checks the lock point
     - ``loop`` bench repeats the search on the transistor oscillator and prints lock_code and lock_v. The logic's search and its cocotb case are not built yet (pending)
   * - 2
     - The bank misses 8.62 GHz at slow and 8.28 GHz at fast
     - serious
     - Raw span 7.8 to 9.1 GHz at typical; qdiv works 7.4 to 9.6 GHz
     - vco bench: 7.817 to 9.118 GHz over codes 63 to 0 and the tuning window. qdiv bench divides at 7.4 and 9.6 GHz. The band rows at slow and fast are pending
   * - 3
     - A lock near the window edge at -40 C rails the loop on warming to 125 C
     - serious
     - Threshold-tracking varactor bias; vmon reports a railed loop; drift steps the code and relocks
     - vmon bench (above and below at 0.40 to 0.72 V). The drift run and the logic are not built yet (pending)
   * - 4
     - The corrector range falls to +-5.1 degrees at fast
     - serious
     - +-8.5 degrees at typical over 7 bits, steering current from the tail reference
     - qdiv bench: -8.50 and +8.57 degrees at the divider's outputs. The iq bench at the pins gives +-6.5 degrees at typ, +-12.1 at slow and only +-4.4 at fast, so the finding still holds at fast (pending)
   * - 5
     - A 0.1-period start clips the pump, and 0.85 us ends before the slow settling
     - serious
     - Filter preset at the measured lock voltage, start 0.025 of a period off
     - ``loop`` bench prints start_error_ps and vtune_peak_v with lock_ppm
   * - 6
     - A preset through the pump output cannot move C2 in 100 ns
     - moderate
     - Preset switches of at most 50 Ohm on the C1 and C2 nodes to a buffered vpre
     - lpf bench: 46.6 Ohm worst switch, nz within 0.7 mV 20 ns after a 100 ns preset from 0.95 V. vtune is still 19 mV off, from vmon's input filter (pending)
   * - 7
     - A per-code pump table of typical gains mis-sets the loop gain at slow and fast
     - serious
     - Gain calibration at the chosen code from two counts at 0.475 and 0.675 V
     - Not built yet (pending). vpre gives 0.4786 and 0.6700 V for the two points
   * - 8
     - The ripple budget left out the feedback path
     - serious
     - c2c slices its differential input; feedback path within 0.1 ps/mV
     - div4 bench: -0.011 ps/mV for div4 and c2c; obuf bench: under 0.001 ps/mV. The 10 mV square-ripple row is pending
   * - 9
     - CI does not fit a 2-core machine
     - serious
     - Loop run held short, loop devices counted, iq runs trimmed at 50 steps a cycle
     - ``loop`` bench prints loop_cpu_s: 0.5 us of closed loop took 29 CPU-minutes at typ in a ``signoff sim`` run and 32 in CI, so CI closes the loop at typ only (doc/loop.rst). The iq bench prints its CPU: 19 to 30 minutes a run in CI against the planned 5, and its 13 runs are the larger part of CI
   * - 10
     - CML pins at 2.06 to 2.31 V hold the mixer's thin-oxide gates on
     - serious
     - Pins AC-coupled through 1.5 pF and biased from vdd; detector senses the buffer side
     - obuf bench with the stated load and ``.option warn=1``
   * - 11
     - The pump cascodes have no headroom at 1.14 V
     - moderate
     - Window 0.40 to 0.75 V, 500 uA nominal
     - cp bench: 1.48 % worst up/down mismatch over 0.40 to 0.75 V. The slow and cold sweep is pending
   * - 12
     - The pump term of the jitter budget was understated
     - moderate
     - In-band target of -108 dBc/Hz, 300 fs
     - Jitter row at slow, pending
   * - R2-1
     - Pins at 0.6 V never turn the mixer switches on, since their sources sit at 0.6 V
     - serious
     - lo_bias near 1.0 V from vdd inside obuf, swing 1.6 V differential, so the gates run from about 0.59 to 1.41 V
     - obuf bench prints the highest and lowest gate voltage of the load switches
   * - R2-2
     - A bank step after calibration uses an uncalibrated pump entry, so the gain reaches 1.40 or 0.67
     - serious
     - The calibration writes every entry that the host has not overridden (doc/logic.rst)
     - Not built yet (pending); a cocotb case of a drift step after calibration will cover it
   * - R2-3
     - No block makes the preset levels, and the logic cannot select them
     - serious
     - vpre: three levels on a two-bit select, buffered into the preset switches
     - lpf bench (levels and settling at typical). The logic's select is not built yet (pending)

Review of the preset-level change
---------------------------------

The change to a 4-bit preset level placed about the estimated lock point was
reviewed by arithmetic alone, by one reviewer who had no part in it and read
only the specification and the change. We worked the bank search residual, the
level choice, the two counts and the pump code through lock points from 0.50 to
0.64 V. Two shapes of K_VCO(v) were used. The first is a bell curve (ln K
quadratic in v) through the first oscillator's 138, 189 and 168 MHz/V at 0.50,
0.575 and 0.65 V, scaled by 164/188 and 178/188 for slow and fast. It gives a
0.475 to 0.675 V secant of 167.8 MHz/V against the measured 171. The second is
a curve that just meets the redesign's target, peaked at 1.15 times 148 MHz/V at
0.575 V and falling to 0.85 times at 0.45 and 0.70 V. Each count was taken at
both ends of its one-count quantisation, so a count difference is good to two
counts. Gain is K_VCO times I_CP at the lock point over 170 MHz/V times 500 uA.

We found no fault in the preset's settling. Even a 33 ns tail on vtune after the
hold, as the lpf bench shows through vmon's input filter, moves the average over
an 8192-cycle count (31 us) by about 0.2 mV on a 0.2 V step. The change does not
name the level buffer's supply, so its headroom at 0.40 and 0.75 V was not
checked.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Centring the secant on the lock point removes the slope term but not the curvature term, which is about K'' h^2/6 for a half-span h of 0.1 V. At a typical lock of 0.575 V the levels are 0.475 and 0.675 V, the present plan's own points, and the measured secant of 171 against 188 MHz/V already sets the gain to 1.10 before any quantisation. The bell fit gives 1.13 at a lock of 0.59 V. The curve that meets the redesign's target still reads 159.8 against 170.2 MHz/V at 0.575 V, a gain of 1.065 from curvature alone.
     - serious
     - Halve the span to 0.1 V (levels k_c - 2 and k_c + 2). The curvature term falls by four, to a gain of 1.016 on the redesign's curve.
     - A calibration sweep in the model with K_VCO(v) from the vco bench at each corner, lock points 0.50 to 0.64 V in 10 mV steps, printing the lowest and highest gain after calibration against 0.85 and 1.13
   * - R2
     - The count difference over 0.2 V is 25 to 34 counts of 1.031 MHz and is good to two counts, which is 6 to 8%. The pump code rounds by up to 25 uA, or 5% at 500 uA. Together they use the whole window before curvature. At a typical lock of 0.575 V (bell fit) the expected difference is 32.5 counts. A reading of 31 gives K_meas 159.8 MHz/V, a target of 532 uA, code 8 (550 uA) and a gain of 1.22. Even a straight K_VCO with a ±15% slope ends at 0.91 to 1.12.
     - serious
     - Count 65536 reference cycles at each level (0.129 MHz a count, 248 us). A 0.1 V difference is then at least 90 counts, so two counts are 2.2%. The counters need 17 bits.
     - The same sweep with each count forced to both ends of its quantisation. A cocotb case that forces the count difference two low and two high and checks the pump code written
   * - R3
     - The lock point is estimated from a 2048-cycle residual (4.125 MHz, or 24 mV at 170 MHz/V, per count) and then rounded to a 25 mV level, so the secant can sit 25 to 37 mV off the lock point. On the redesign's curve at a lock of 0.55 V the true residual is 1.03 counts. A reading of 2 gives v_est 0.527 V, levels 0.425 and 0.625 V, and a secant of 153.2 against 168.2 MHz/V (158.1 when centred). A difference reading of 28 counts then gives code 9 (600 uA) and a gain of 1.19. On the first oscillator near 0.50 V the slope is about 980 MHz/V per volt, so 25 mV moves K_meas by 18%.
     - moderate
     - Recount the kept code at 0.575 V over 16384 cycles (0.516 MHz or 3 mV a count) and estimate the lock point from that count. With R1 and R2 this gives a gain of 0.94 to 1.08 on the redesign's curve (typical and slow) and 0.90 to 1.13 on the first oscillator's.
     - Calibration sweep as in R1. A cocotb case at lock points of 0.55 and 0.60 V that checks the chosen levels are centred within 12.5 mV
   * - R4
     - Clipping each level separately shortens the span and moves its centre. At a typical lock of 0.50 V (bell fit) the residual of 3.06 counts can read 4, so v_est is 0.478 V and k_est is 3. The levels become 0 and 7 (0.400 and 0.575 V), a span of 0.175 V centred 12.5 mV below the lock point. The secant is 123.2 against 138 MHz/V, a reading of 19 counts gives code 12 (750 uA), and the gain is 1.22.
     - moderate
     - Clip the centre, not the ends. With a 0.1 V span, k_c is held at 4 to 10 (0.50 to 0.65 V), so both levels always exist and the span is always four steps.
     - cocotb cases at lock points of 0.50 and 0.64 V with the residual one count off each way, checking levels 2 and 6 (0.45 and 0.55 V) and 8 and 12 (0.60 and 0.70 V)
   * - R5
     - A search that ends at an end code yields a residual far beyond half a bank step, and the change does not bound it. With the carrier 40 MHz below the bank, the search ends at code 63 with e = +10. Then v_est = 0.575 - 10 * 4.125 / 170 = 0.332 V and k_est = -3, which wraps to 13 in 4 bits. The calibration runs at 0.625 and 0.75 V and writes a pump code to every entry while the loop cannot lock. With the carrier above the bank, e = -10 gives k_est = 17, which wraps to 1 (levels 0.40 and 0.525 V).
     - moderate
     - If the residual exceeds 16.5 MHz (4 counts of 2048 cycles, or 32 of 16384), flag a search failure, skip the gain calibration and leave the table alone. Otherwise clip k_c as in R4.
     - The logic bench's case where calibration cannot succeed, run with the carrier 40 MHz below and above the bank. It checks the failure flag, that the table is unchanged, and that psel never leaves its range
   * - R6
     - Levels below 0.45 V and above 0.70 V trip vmon, which the 0.475 and 0.675 V presets never did. A lock at 0.50 V (k_est 4) presets 0.400 V, and a lock at 0.64 V (k_est 10) presets 0.750 V. If the logic acts on vmon during calibration, a drift step changes the bank code between the two counts. The same levels sample K_VCO where the redesign promises nothing. At a lock of 0.50 V a quarter of the 0.40 to 0.60 V span lies below 0.45 V, where the bell fit gives 46 to 88 MHz/V. At a lock of 0.62 V a residual reading of -3 gives levels 0.55 and 0.75 V, and the gain reaches 1.31.
     - moderate
     - Keep every level within 0.45 to 0.70 V, which R1 and R4 already give. Ignore vmon and loss of lock while a preset is asserted.
     - A cocotb case in which vmon asserts during a preset, checking that the bank code does not move. The calibration sweep prints the lowest and highest level used
   * - R7
     - The change does not say that the pump is held off while a preset is held. With the loop off frequency, a tristate PFD gives about half of I_CP on average toward lock. 250 uA through a 50 Ohm switch shifts each level by 12.5 mV toward the lock point, so the 0.2 V difference is really 0.175 V. K_meas then reads 14% high and the gain falls to 0.875 before quantisation, and to 0.83 with R2.
     - moderate
     - Hold up and down off, with the PFD in reset, whenever psel presets the filter. The bank search counts need the same.
     - lpf bench with the pump running during a preset, printing the level offset. A cocotb assertion that up and down are never active while a preset is asserted
   * - R8
     - The new code 0000 is 0.400 V, where the old 00 was 0.575 V. The old codes 01 and 10 extended with zeros give 0.425 and 0.450 V instead of 0.475 and 0.675 V. A reset value of zero, or psel2 and psel3 tied low in an existing bench, runs the search at 0.400 V. The kept code then locks near 0.40 V, below vmon's window and at the end of the pump's matched range. Code 15 (0.775 V) lies outside that range and exists only to be clipped.
     - moderate
     - Offset the select so that 0000 is 0.575 V. One way is 0.575 + 0.025 k V for k = -7 to +7 in two's complement, with 1000 decoded as 0.575 V. Recode every bench that drives psel.
     - The Icarus reset test checks that psel after reset is the 0.575 V code. vpre bench prints all levels at each corner
   * - R9
     - K_meas divides by the nominal level difference, so any error in the level step passes straight into the gain, and the change gives no tolerance for the new ladder. The present vpre gives 0.4786 and 0.6700 V for the 0.475 and 0.675 V points, 191.4 mV apart instead of 200 mV. The same error in the new ladder would read K_meas 4.3% low and raise the gain by 1.045 on its own. The rppd ratio holds over corners, but the reference's error and the buffer's gain error do not cancel.
     - minor
     - Hold the level step within 1% at every corner and temperature. If the buffer cannot, trim the reference.
     - vpre bench prints each level and the largest step error at typical, slow and fast, with a limit of 1%

Every fix in the table above was built as proposed, with the numbers of R1 to R9:
a signed 4-bit level select with 0000 at 0.575 V, a 16384-cycle recount for the
lock-point estimate, levels two steps either side of a centre clipped to 0.50 to
0.65 V, 65536-cycle counts, the pump held off during every preset, and a failed
search left uncalibrated. The longer counts put the cold start at about 606 us in
the logic bench, against the plan's budget of 150 us, which the plan set before
the counts were lengthened. No requirement of the specification bears on it.

Findings on the first cut and the changed plan
----------------------------------------------

The plan's second and third review tables (F1 to F19 and P1 to P9) were taken
into the design as below. Figures are from the schematic runs named, at typ,
slow and fast unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1, P3
     - VCO tails saturated and the pair's V_CE reached 1.92 V, with bases fed from about 4 kOhm
     - serious
     - Bases one PMOS V_SG below vdda, 0.84 kOhm at DC, tracking vdda. Pair peak V_CE 1.44, 1.34 and 1.48 V (1.55 V at slow and cold), tail V_BC at most -0.11 V (+0.20 V at slow and cold)
     - vco bench rows vco_tail_vbc and vco_pair_vce at every corner, and at slow and -40 C and at fast with 125 C and low supplies in CI
   * - F2
     - Replica followed vdda and temperature, giving -30 MHz/V of pushing and 0.19 V of lock-point drift
     - serious
     - Replica near threshold at 25 uA mirrored from vbn, with the varactor's body condition. Pushing -6.0, -7.4 and -5.9 MHz/V, lock point 0.578, 0.576 and 0.629 V at -40, 27 and 125 C
     - vco bench row vco_pushing at every corner; supply_ripple through the model
   * - F3, P2
     - Corrector range ±4.4 degrees at the pins at fast
     - serious
     - Latches with cascoded tails beside the clock devices and a 1 mA corrector DAC. Pin range -13.7/+13.2, -21.3/+20.6 and -9.5/+9.1 degrees
     - qdiv bench rows qdiv_pin_range_low and _high; iq bench rows iq_range_low, iq_range_high, skew_low_typ, skew_high_typ
   * - F4
     - +29 fC a cycle in phase, depending on the start
     - moderate
     - Up and down paths one stage deep each, dummy switches that turn off late, up inverter pull-down sized for zero charge. +0.05, +0.31 and -1.25 fC, under 1.2 fC of spread over three starts
     - cp_offset bench rows pump_offset and pump_offset_start
   * - F5
     - Decks needed operating-point hints on the bandgap and the PFD
     - moderate
     - Bias start-up that stays stiff while the solver steps gmin down, released by a copy of its own output; PFD that rests in reset while the reference is quiet (doc/failures/bias.rst, doc/failures/pfd.rst). The decks carry no hints
     - bias bench row bias_startup; tests/test_bias_op.py and tests/test_top_op.py (block decks and the whole top at the three corners without hints). The loop bench's start at ss, -40 C and low supplies still fails in the TSPC (top-op in signoff/pending)
   * - F6
     - vmon pulled vtune 19 mV after a preset
     - moderate
     - 8 MOhm input resistors and 0.25 pF. 0.41, 0.66 and 0.47 mV
     - lpf bench row vmon_pull
   * - F7
     - Model used typical filter values at every corner
     - serious
     - The five elements measured through the netlist at each corner
     - model bench; test that 10% on R2 moves the bandwidth; fault lpf_r2_half_length
   * - F8
     - Half-period delay overstated the bandwidth by 3 to 4%
     - moderate
     - Sampled z-domain loop over one reference period
     - tests against an independent aliased-sum loop gain, within 1e-4
   * - F9
     - The trim could not fail and moved toward the offsets
     - serious
     - Untrimmed skew printed; a planted skew of about 3 degrees on the corner runs
     - iq bench row iq_planted at every corner
   * - F10
     - Event model lost the first down pulse on an early start
     - moderate
     - Integration from the first edge of either sign
     - tests at +5 and -5 ps against the sampled form
   * - F11
     - Model anchored on one divided period
     - serious
     - Anchors over 8 divided periods with the pump off. The model also takes the pump's up and down charge into the real filter and the filter's node loads, both measured at the corner
     - loop bench row model_agreement at typ, slow and fast in CI
   * - F12
     - vpre levels followed vdd
     - moderate
     - Levels from a current made from vbn through an rppd ladder
     - vpre bench rows
   * - F13
     - Pump top code 768 to 794 uA at slow
     - minor
     - Segmented DAC with its own cascodes. 904, 899 and 908 uA
     - cp bench row pump_top_current; fault cp_up_segment_copy on pump_match
   * - F14, P4
     - Secant calibration at fixed levels missed the gain at lock
     - serious
     - Calibration about the estimated lock point (the preset-level change above) and a flatter varactor
     - model bench prints the gain and bandwidth over the lock-point span; cocotb calibration cases
   * - F15, P1
     - CI did not fit a 2-core machine
     - serious
     - Range at the corners only, div4's first stage as I's load in the iq deck, the trim stopped by decision count, the loop in the two-run form. Each saving compared against the full bench (I/Q trim design failures). The later savings of L3, L6 and L14 follow below
     - summed CPU printed by .ci/run (README's results)
   * - F16
     - ngspice run two ways, mixer load written three times
     - minor
     - spice.run and spice.mixer_load serve every command bench
     - tests/test_spice.py
   * - F17
     - Mutants of the measurements survived
     - serious
     - Known-answer tests for each named mutant
     - tests/test_characterise.py, tests/test_iq_bench.py, tests/test_waveform.py
   * - F18
     - Pending rows hid regressions at typ
     - moderate
     - Own rows at typ for swing and skew, and a phase-drift row
     - rows skew_low_typ, skew_high_typ, phase_drift; the swing row runs at every corner now
   * - F19
     - Block benches ran by hand at typ only
     - moderate
     - Every block bench is a signoff deck run at every corner, with rows where a figure guards a budget
     - benches vco, qdiv, cp, cp_offset, pfd, bias, lpf, vmon, tspc, div4, obuf, iqdet, obuf_load
   * - P5
     - qdiv tails near 0.15 V at slow and cold
     - serious
     - Tails at 0.68 V or more at the crossing (0.76 V at slow)
     - qdiv bench row qdiv_tail_vce at every corner and at slow and -40 C in CI
   * - P6
     - Drift and loss of lock fired on the same samples
     - moderate
     - vmon out of window with the count in lock steps the code; a count three off relocks at the stored code
     - cocotb railed-loop and relock cases
   * - P7
     - Calibration wrote one entry
     - moderate
     - Every entry the host has not overridden
     - cocotb calibration case; fault logic_calibration_one_entry
   * - P8
     - Stretch row needs both offsets cancelled
     - moderate
     - Not built. The stretch row gates nothing
     - iq_phase_stretch, printed
   * - P9
     - A layout fault of an asymmetric route is caught by nothing
     - minor
     - Comes with the drawn divider, which is not drawn yet
     - the layout fault (signoff/pending)

Review of the I/Q trim timing change
------------------------------------

The change to a 0.23 pF averaging capacitor in iqdet, a six-step successive
approximation from code 64 and a 12-decision trim run was reviewed by arithmetic
alone, by one reviewer who had no part in it and read only the specification
and the change. The detector was modelled as two poles, the sum nodes and the
followers, with the step taken half a ctrl_clk period (7.58 ns) before each
decision. A first-order version of the same model gives exactly the change's own
figure of 212 of 12 700 targets more than 1.5 LSB off at 3 ns. The old detector
(5 ns and 1 ns) gives 72.6% at 7.58 ns, which matches the 72% seen on the
schematic. For the slow corner we took rppd and cap_cmim 10% high, about 50 fF
of collector, resistor and gate load on each sum node, and a follower pole of
1.3 ns at ss and 125 C. These are estimates. Targets run from 0.3 to 127 in
steps of 0.01 LSB.

We found no fault in the kickback. The 0.4 mV left at the next decision is the
tail of the 5 ns pole, and at 1.5 ns it falls below 0.01 mV. The tracking's limit
cycle is 1 LSB peak to peak at 8.25 MHz. At slow that is 0.32 degrees, or
sidebands near -55 dBc and 0.1 ps rms if all of it lands on I, which is small
against the jitter row. The CPU arithmetic holds. Twelve decisions are 182 ns
plus the 15 ns start, so the 13 runs take 81 to 110 CPU-minutes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - T1
     - The approximation has no redundancy, so the lag after its 32 LSB step becomes a trim error. The change's own 95% in 7.58 ns is a first-order 2.53 ns, beyond the 2 ns that its model passes, and that model leaves 20 targets more than 1.5 LSB off at 2.53 ns. At slow the poles are about 1.95 and 1.3 ns and 5.6% of a step is left at the decision. For a target of 33.78 the second decision sees 32 + 0.056 x 32 = 33.78 and goes down. The code runs 16, 24, 28, 30, 31, and the tracker reaches only 32 by decision 12, which is 1.78 LSB (0.57 degrees) off. That is 56 targets. If the corrector takes 1 ns of the 7.58 ns, 9% is left. Target 34.88 then ends 2.88 LSB (0.92 degrees) off and needs 22 decisions to reach 35, and 276 targets end more than 1.5 LSB off.
     - serious
     - Keep 0.23 pF. Hold the 32 and 16 LSB steps for two decisions each and act only on the second, so those steps settle for 22.7 ns. Track at 1 LSB for every two decisions of one sign, and stop the run after 14 decisions (8 for the approximation, 6 tracking). In the same model every target then ends within 1.0 LSB at typ, slow and fast, with 0.5 ns of corrector delay at typ and fast and 1 ns at slow. The run takes about 227 ns, or 93 to 127 CPU-minutes for the 13 runs.
     - iqdet bench at each corner prints the residual at the comparator input 7.58 ns after an 8 LSB code step, through the corrector, with a limit of 5%. A behavioural sweep of targets 0.3 to 127 in 0.01 LSB steps, using that measured step response, prints the number more than 1.5 LSB off at each corner
   * - T2
     - The settle check cannot fail. The tracker moves at most 1 LSB in four decisions, so the last four codes always lie within the 2 LSB band. In the change's model no target breaks the band at any time constant up to 5 ns, even where 3 162 of 12 700 targets end more than 1.5 LSB off and are still walking.
     - moderate
     - The run is settled only if the last four decisions include both signs and their codes differ by at most 1 LSB. This shows that the held codes bracket the target. With the fix of T1 every target passes at the three corners, except targets that lie exactly on a code. With 1.25 times the slow time constants, 335 targets are flagged as unsettled, which is the check working.
     - Known-answer tests of the check on a walking trace (fails), a bracketing trace (passes) and a trace with a missing decision (fails)
   * - T3
     - The settled code as the mode of the last four is a tie for almost every target. The approximation ends on an odd code after decision 6, so decisions 7 to 10 share a sign and the tracker steps after decision 10. Decisions 9 to 12 then hold two of each code. This happens for 12 542 of 12 700 targets at 2 ns. The duty-cycle row, which runs at the trimmed code, then has no defined code.
     - minor
     - Take the trimmed code as the code after the last decision. The check of T2 already holds it within 1 LSB of the target.
     - iq bench prints the trimmed code and the codes of the last four decisions; a test with a 2 to 2 window checks that the code after the last decision is reported
   * - T4
     - A loss of lock during the approximation leaves a code far from the target, and the relock only tracks from it. For a target of 66 at typ, the first decision moves the code to 96. If lock drops and returns, tracking needs 30 x 4 = 120 decisions (1.82 us) and starts 6 degrees off. For a target of 63.5, the code is left at 32 and needs 126 decisions (1.9 us), starting 6.3 degrees off at typ and 10 degrees off at slow. That is most of the 3 us relock time.
     - moderate
     - Set a done flag after the last step of the approximation and clear it at reset. An enable with the flag clear restarts the approximation from 64. A relock with the flag set resumes tracking as the change says.
     - cocotb cases that drop lock after each of decisions 1 to 7 and check that the code is within 1 LSB of the target 20 decisions after relock
   * - T5
     - The smaller capacitor weakens the averaging that the later chopping needs. With the chop demodulated ahead of the capacitor, a square-wave offset is left at the comparator, which samples it at a fixed phase. At a 528 MHz chop the residual is 2.2% of the offset with 5 ns and 1 ns poles but 7.3% with 1.47 and 1.0 ns. At 264 MHz it is 7.9% against 25.9%. The same residual now needs a 1.056 GHz chop (1.9%), which doubles the chopper's switching and its charge injection.
     - moderate
     - No change to this change, because T1 needs the fast detector. The offset cancellation must take its chop rate of 1.056 GHz, from the feedback divider, from the new time constant. The chop must also be demodulated ahead of the capacitor, because a binary comparator that decides once per chop phase leaves a dead band as wide as the offset.
     - iqdet bench with a planted 3 mV offset, chopped, printing the residual at the comparator input over eight sampling phases (when the chopping is built)
   * - T6
     - The 8.448 GHz ripple rises with the smaller capacitor. The detector gain of 14.5 mV per degree implies almost full switching, or about 318 uA of fundamental differential current. That gives 26 mV at the sum nodes and about 0.5 mV at the comparator after the followers' pole. Since ctrl_clk is locked to the LO, this is a fixed offset of up to 0.034 degrees (0.2 LSB at typ, 0.25 LSB at fast) that changes with the divider's start phase. It is 7% of the stretch row.
     - minor
     - None now. It is far inside the 1.5 degree row and is counted in the stretch budget.
     - iqdet bench prints the ripple at the comparator input, sampled at eight phases of ctrl_clk, at each corner

The change was built with these differences from the review's fixes. The
detector carries 0.2 pF across the sum nodes and 0.5 pF on each follower
output, because with 0.23 pF and 1 pF the followers were the slow pole and
slow left 11.5% of a step. The iqdet bench now steps the skew at a comparator
falling edge and leaves 0.71%, 2.62% and 0.12% at typ, slow and fast at the
next decision (own row iqdet_step_settling, at most 5%). Through the
corrector, an 8 LSB step leaves 0.2%, 2.7% and -1.2% in fixed-code runs. The
integrator takes its 32 and 16 LSB steps twice each rather than holding them
(steps 32, 32, 16, 16, 8, 4, 2, 1 from code 64, then 1 LSB for every two
decisions of one sign), with the done flag of T4. In a two-pole behavioural
model (sum-node and follower poles of 1.5 and 1.0 ns with 0.5 ns of corrector
delay at typ, 1.95 and 1.3 ns with 1 ns at slow, and the slow poles 1.25 times
longer) every target from 0.3 to 127 ends within 1 LSB, and the T2 check flags
94, 358 and 1257 of 12 700 targets, most of them lying exactly on a code or
beyond code 127. Holding the steps, as the review proposed, flags 93, 93 and
317, so it would be the safer choice at slow. The three corner runs and the ten
samples all settled. The trim run stops after 14 decisions, the trimmed code
is the code after the last decision (T3), and the T2 check fails the bench.
T5 and T6 stand as written: the chop rate belongs to the offset cancellation,
and iqdet prints its ripple at the comparator input (1.26, 0.76 and 2.04 mV,
0.043°, 0.026° and 0.070°).

Since then the integrator's approximation has become nine steps (32, 32, 16, 8,
4, 4, 2, 1, 1) in a 12-decision run, chosen from its model against the
detector's measured settling (L3 in the last table).


Review of the preset-switch change
----------------------------------

The change moves the loop filter's preset switches on C1 and C2 to thick-oxide
sg13_hv_nmos devices whose gates swing to vdda through a level shifter inside
lpf, which gains a vdda port. It also proposed a hold of 16 ctrl_clk cycles, an
upward preset case, and limits for the four preset-level rows derived from the
gain window and the relock row. One reviewer who had no part in it read only the
specification and the change, and checked single kit devices in short ngspice
runs (sg13_hv and sg13_lv devices through the kit's corner libraries, the five
filter elements as ideal R and C in that fixture only, under a minute of CPU).

We found the level shifter buildable from hv devices alone (an hv NMOS still
gives 27 to 39 uA/um at 1.14 V of gate drive), the worst gate voltage of 2.625 V
inside the 3.3 V rating, and the added capacitance smaller than today's
transmission gates (42 fF against 139 fF off, which moves the 13.1 MHz pole to
12.7 MHz). Leakage is at most 5 nA a switch at ff and 125 C, a static phase of
0.08 ps. Today's figures reproduce: 43, 71 and 337 Ohm at typ, slow and slow
and cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R-P1
     - With 1.6 V of gate drive the hv NMOS is limited by mobility, so its on-resistance is highest at slow and hot. W = 100 um at 0.75 V and vdda 2.375 V reads 26.4, 35.2 and 50.3 Ohm at ss and -40, 27 and 125 C. A switch sized at slow and cold (53 um) reads 95 Ohm at slow
     - serious
     - Size at ss, 125 C, vdda 2.375 V and the 0.75 V level, about 110 um, and measure the row at slow and at slow and cold. No hv PMOS is then needed
     - preset_switch row at every corner and at slow and cold
   * - R-P2
     - Charge injection at release is not read, because the bench reads at the logic's edge before the switch opens. With both switches at 101 um vtune steps -37 to -41 mV (about 900 ppm) and C2 keeps -3.8 to -6.6 mV, past the 5 mV level row. A pump enabled on the release edge sends its first pulses into vpre through the shifter's delay
     - moderate
     - A C1 switch of about 10 um (step -4.9 to -8.1 mV, C2 offset -2.2 to -4.2 mV), C2 and vtune read 100 ns after the switch gate has fallen, the offset counted inside the level row or cancelled by a half-width dummy, the pump enabled one ctrl_clk cycle after release, and the offset given to the model's relock start
     - lpf and vpre benches reading after the gate falls; relock row
   * - R-P3
     - The limits of the preset rows cannot be derived from a calibration whose count length the plan leaves open. The plan names two 8192-cycle counts, the change 65536. At 138 MHz/V two counts of a 0.1 V step are 15 % at 8192 and 1.9 % at 65536. With the 50 uA pump step (5 to 6 %) and the secant read up to 32.5 mV from lock (6.2 to 8.6 %), a linear sum at 65536 is 14 to 16.5 % against the -15 % / +13 % window
     - moderate
     - State the count length and its clock as built (65536 reference cycles in the logic and the model), write the calibration's error budget as a table saying whether it is a linear or rss sum, and derive the preset rows from what is left
     - model bench calibration and span rows
   * - R-P4
     - A 16-cycle hold is not needed once R-P1 is met. With 50 Ohm and 10 Ohm of vpre, the upward case needs 36 ns of slew at 1 mA and 24 ns of settling, 59 ns against 121 ns for 8 cycles. Sixteen cycles add 121 ns to every preset, 4 % of the relock row
     - minor
     - Keep 8 cycles unless the bench shows vpre needs more time after a level change, and state that time
     - preset_settle row
   * - R-P5
     - The bench's starting points miss the worst case. C2 starts at 0 V at cold start, and 0 V to 0.75 V needs 49 ns of slew plus 6.6 time constants, 72 ns at 50 Ohm and 93 ns at 95 Ohm, against the 100 ns row
     - minor
     - Upward case from 0 V to 0.75 V and downward case from 0.95 V to 0.40 V, at slow, slow and cold, and fast and hot at low supply
     - preset_settle row and the lpf bench
   * - R-P6
     - The preset now depends on vdda. At 0.75 V a 101 um switch reads 3.6 MOhm at vdda 1.4 V, 2.2 kOhm at 1.6 V and 92 Ohm at 2.0 V, so a preset during the vdda ramp does nothing unseen. With vdda up and vdd at 0 a cross-coupled shifter's output is undefined, so the switches can come up on
     - minor
     - A shifter output held low while vdd is absent, the first preset after vdda is up, and the rail order stated in the datasheet
     - a power-up case for each rail order in the lpf bench
   * - R-P7
     - Tightening the four preset rows' limits in place revises a limit
     - minor
     - Leave the four rows as they are and add each derived figure as a new row where it is tighter
     - the new rows

The change was built with the review's fixes. The C2 switch is a 120 um by
0.45 um thick-oxide NMOS and the C1 switch 10 um, both driven through an
hv-only level shifter whose output sits at vss while vdd is absent, with
dummies of 0.7 of each switch on an inverted gate. In the CI run of commit
2af8597 (schematic) the C2 switch reads 23.2, 42.1 and 14.5 Ohm at typ, slow
and fast and 23.2 Ohm at slow and cold, C2 lies within 0.03 mV of the level
100 ns into a preset, and release leaves C2 within 0.28 mV. The hold stays 8
ctrl_clk cycles, the sequencer enables the pump one cycle after release, and a
power-up bench (lpf_power) covers both rail orders. The model's derivation left
no preset-row limit tighter than today's, so no row was added under R-P7.

Review of the offset-cancellation change
----------------------------------------

The change cancels the detector's and the comparator's offsets by correlated
double sampling. A new logic output chop is high for the first quarter of each
ctrl_clk period after its falling edge (3.79 ns). While it is high each of
iqdet's multipliers takes its lower pair crossed, so the product term changes
sign while the offsets after the lower pairs keep theirs, and comp stores its
new preamp's output on series capacitors whose latch-side plates are held. For
the rest of the clk-low half period the latch inputs move by the preamp's gain
times the difference of the two phases, and the latch decides at clk's rising
edge as before. The integrator still updates on the falling edge, so both
phases of a decision see one code. One reviewer who had no part in the change
read only the specification and the change, worked the cases by arithmetic and
by a small behavioural model of the trim (one pole a phase, the gear-shift and
tracking rules), and ran single kit devices in ngspice. No iqdet or comp circuit
was simulated in the review.

We found the cancellation exact in the linear case whatever the settling, the
sign kept through a saturating preamp, d ready 1.9 ns after the rising edge
against 7.58 ns to the update, an NMOS preamp input pair with 0.19 V left for
its tail at slow and cold, every thin-oxide device under 1.26 V, and about
280 CPU-s a trim against 250 today (estimate). With the present averager the
trim's endpoint moves by at most 0.1 LSB (behavioural model, slow).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - With the present averager a phase leaves 16 % at slow (one pole of 2.08 ns fitted to iqdet_step_settling), so the settling row read across phases B and A fails its 5 %: the memory of the previous code is 6.8 % of a step at slow, and the whole residue 23 %
     - moderate
     - The row reads the memory part (a step onto the endpoint). Averaging sized for at most 11 % a phase at slow (1.74 ns), the 500 Ohm and 0.5 pF stage shrunk first since the preamp now shields it from the latch, and the 8.448 GHz ripple checked again
     - iqdet_step_settling at every corner
   * - C2
     - The swap's glitch has opposite signs at the two boundaries, so the two residues add in the difference. About 2.8 fC from the emitter nodes gives up to 0.085 deg at slow and 0.045 at typ, and a hold that opens 100 ps after the A swap arrives adds about 0.08 deg (estimates)
     - moderate
     - Steering edge spread over about 1 ns, a keep-alive current of about 5 % in the off pair, chop delayed inside iqdet so the hold opens before the swap reaches comp, and the residue at a fixed code measured at slow as its own figure
     - iqdet offset row without mismatch at every corner
   * - C3
     - The hold switch's type is open, and an NMOS cannot reset a plate near 0.74 V at vdd 1.14 V: 1u/0.13u reads 119 MOhm at ss and -40 C, a transmission gate 68 kOhm at 0.6 V, leaving 69 % of the last decision on the plate. In the behavioural model 69 % left misses by up to 4.4 LSB (0.41 deg) and an NMOS hold by 12.6 LSB
     - serious
     - A PMOS hold with its reference near the latch's input common mode (4u/0.13u resets 150 fF from 0.80 V to within 4.5 mV in 1 ns at ss and -40 C), at most 10 % left at slow and cold
     - comp bench case of two back-to-back decisions with opposite inputs
   * - C4
     - The hold's charge injection and the latch's kickback land on the floating plates after the B sample, so their mismatch is divided by the preamp's gain, not removed: about 15 mV of injection on 150 fF at 10 % mismatch, up to 0.07 deg at a gain of 2
     - minor
     - Preamp gain at least 4, storage capacitors at least twice the latch's input, a switch between the two plates opened after the reference switches
     - comp_threshold_spread over ten samples
   * - C5
     - The lower pair's drive DC times the quads' duty DC changes sign with the crossing and stays in full: 0.036 to 0.057 deg at 51 % duty on I and Q
     - minor
     - Carried in the I/Q budget as uncancelled, sized from the divider's duty
     - the ten-sample row
   * - C6
     - With chop running comp has no DC threshold, so the threshold row cannot be read by a DC ramp
     - minor
     - Drive an input that changes sign with chop on a common offset, and a known-answer case in which 20 mV of DC difference in both phases leaves the threshold in place
     - comp bench
   * - C7
     - chop registered on the state 00 would rise in state 01, and XSPICE bridges default to 1 ns delays, which can move phase A by up to 1 ns (16 % to 26 % left at slow)
     - minor
     - chop registered so that it rises on the reference edge where ctrl_clk falls, checked in the logic bench, and its bridge given ctrl_clk's delay and edges
     - logic bench case; iq bench deck

Findings on the logic, model and corners
----------------------------------------

The plan's fourth review table (L1 to L18) was taken into the design as below.
Figures are from the schematic, at typ, slow and fast unless stated, from the
clean-clone CI run named in README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - The I/Q error was read on rising edges, so a duty difference read as phase. Sample 8 of 100c1ca's ten read +0.17 deg on rising edges, -2.51 on falling edges and -1.18 on the fundamental
     - serious
     - One function (waveform.iq_error) reads the fundamental of differential Q against differential I over whole periods of the held window, with rising, falling and midpoint skews beside it, for the iq and qdiv benches. The iq rows judge the worse of the two dither codes, both held on the pins. Duty is read in the held window
     - known-answer tests in tests/test_waveform.py and tests/test_iq_bench.py; the re-read of 100c1ca's ten samples (I/Q trim design failures): worst 1.18 deg at sample 8, code 58, against 0.55 reported then
   * - L2
     - Detector offsets of -0.70 to +0.81 deg and about 6 mV (1 sigma) of comparator threshold under mismatch, against 0.15 deg each in the budget
     - serious
     - iqdet and comp sized for matching (I/Q detector and comparator design failures). Cancellation by correlated double sampling comes with the drawn divider
     - own rows on the detector's offset and the comparator's threshold over ten samples at typ; the ten-sample trim
   * - L3
     - The iq bench took 120 CPU-minutes
     - serious
     - Trim at 20 steps a cycle after a recorded comparison with 30 (codes within 1 LSB, fundamental within 0.036 deg), nine approximation steps (32, 32, 16, 8, 4, 4, 2, 1, 1) and 12 decisions chosen from the integrator's model against the detector's settling, first decision at 5.08 ns, range over 16 I periods
     - summed CPU of the iq bench in CI against 60 CPU-minutes (iq-cpu in signoff/pending while it is over)
   * - L4
     - No row saw an asymmetry of the drawn divider, which the trim hides
     - serious
     - Own row qdiv_skew_mid (fundamental, code 64, within 0.3 deg) at every corner and at slow and cold; sensitivities and matched groups for the layout in the divider notes; cascodes join the tail rows, with a local tail bias that gives the stack room at slow and cold
     - qdiv bench rows at every corner and the crossing rows at slow and -40 C
   * - L5
     - The ten transistor cycles started -276, -329 and +214 ppm off
     - serious
     - They start from the settling run's end state on C1, C2 and C3, moved to the whole top's lock voltage, which a 14 ns held run of the loaded oscillator at the cycles' time step finds
     - own row loop_start (start_ppm within 100) at every corner
   * - L6
     - The loop was closed at typ only in CI
     - serious
     - Loop bench in its own file (benches/loop.py), block measurements shared with the model bench in model/blocks.py, every corner in CI
     - lock_corners, model_agreement, output_swing and the loop's own rows at typ, slow and fast in CI
   * - L7
     - Pushing of -26.1 MHz/V at slow and cold
     - serious
     - Split by hand runs: vbn followed vdda at 43 mV/V because the bias block's tail output left saturation at ss and -40 C, and the tail node rode on vdda under the divider's load. Bias outputs at a quarter of the current density (5 mV/V), 1 pF on the oscillator's tail, tails at 4 mA, base PMOS twice as wide, fixed tank capacitor recentred
     - vco rows at slow and -40 C and at fast with 125 C and low supplies (pushing, pair V_CE, tail V_BC)
   * - L8
     - The varactor's gate-bias nodes carried no capacitor: -103 dBc/Hz at 1 MHz at slow by estimate and a 150 mV lag of the tuning curve
     - serious
     - 5 pF of cap_cmim on each tap. The gate noise's share at 1 MHz at slow is -109.0 dBc/Hz by estimate from .noise and the simulated gate sensitivity (oscillator noise notes), still above the plan's -112 for the whole oscillator; 20 pF a tap would give -118.5. The tuning curve now reaches 0.76 V at every corner
     - .noise at slow by hand (estimate); model bench tuning curve; vco-gate-noise in signoff/pending
   * - L9
     - A stopped oscillator held lock, because the count window kept an old seen flag
     - serious
     - freq_counter takes a window's count only when seen rose after the window opened, through a synchroniser, and otherwise reads zero
     - cocotb case stopped_fb (fb stopped at five places around the gate's close, lock dropped within two windows)
   * - L10
     - Gain and bandwidth judged at one lock point, and the logic bench's plant on the superseded varactor
     - moderate
     - Own rows on the bandwidth at both ends of the searched lock span and the worst peaking over it, with every pump code the calibration can set; the logic bench's plant takes the measured K(v)
     - model rows span_bandwidth_low, span_bandwidth_high, span_peaking at every corner; cocotb case lock_span_ends
   * - L11
     - Relock was run from starting phases within 0.4 of a period, with constant pump currents
     - moderate
     - Starting phases from -0.99 to +0.99 of a period through the pump's measured I-V
     - relock row at every corner
   * - L12
     - The model's calibration went on after a flat gain count
     - moderate
     - The model fails as the sequencer does and the bench exits non-zero on cal_fail
     - tests/test_calibration.py
   * - L13
     - 15 of 20 mutants of the pin measurements survived
     - serious
     - Known-answer cases for each, and each mutant applied to a copy in the tests
     - tests/test_waveform.py and tests/test_iq_bench.py (41 mutants killed, one listed as equivalent with its reason)
   * - L14
     - Block decks were counted by elapsed time
     - moderate
     - Each deck ends with a line that reads ngspice's own user and system time from /proc, and cpu.py refuses a log without it
     - tests/test_cpu.py; CI's summed CPU
   * - L15
     - Thin-oxide device voltages were never reported, because the kit sets SWSOA = 0
     - moderate
     - Own peak-voltage rows for the varactor and its replica, the bank switches, the base PMOS, the pump switches and the thin-oxide devices of vpre; lpf's preset switches are now thick-oxide
     - those rows at every corner; a planted over-voltage on a copy of the oscillator in tests/test_vco_bench.py
   * - L16
     - vpre's errors were not in the model, the vpre rows' limits were never derived, and the thin-oxide preset switches read 330 Ohm at slow and cold
     - moderate
     - The model bench measures vpre's levels at the corner and calibrates on them. The derivation (loop model notes) leaves no positive level or step allowance at typ and slow, so the rows stand. Thick-oxide preset switches gated from vdda, read 100 ns after release, with upward and downward cases (the preset-switch review above)
     - preset_switch, preset_settle and preset_release rows at every corner and at the crossings; vpre rows (pending)
   * - L17
     - The ripple's pushing relaxation was a typed-in 15 ns
     - minor
     - Fitted at each corner from that corner's pushing runs, after the supply spike has swung through zero
     - supply_ripple row at every corner; tests/test_ripple.py
   * - L18
     - Notes contradicted the runs, and two operating-point tests skipped without ngspice
     - minor
     - Notes rewritten from the CI run; the operating-point tests fail when ngspice or the kit is missing
     - tests/test_bias_op.py and tests/test_top_op.py
   * - L19
     - The swing row named no load, and no document stated the benches' mixer-switch load
     - minor
     - Load stated in Block interfaces (Signal levels), named in the README swing row
     - loop bench, ten transistor cycles, into that load

Findings at the crossings
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - X1
     - below missed decisions at ss, -40 C and 1.14 V, its nmos pair under threshold at the 0.43 V tap
     - moderate
     - pmos-input low comparator
     - vmon_decisions rows with levels stepped across the taps, every corner and both crossings
