I/Q detector design failures
============================

Comparator kickback on a resistive level shift
----------------------------------------------

The first level shift was a 20.6 kOhm resistor from each sum node into a
50 uA npn13G2 sink, with 25 fF across the outputs. It worked into a 5 fF
stand-in, but with the comparator's netlist in the bench its input pair
kicked the outputs between 0.36 V and 1.61 V at every clock edge. That put
more than 1.5 V on the comparator's thin-oxide gates and drove the sinks
into saturation. The outputs are now driven by sg13_hv_nmos source followers
at 100 uA into 1 pF a side. The kick is about 55 mV in common mode and
6.5 mV differential, and has decayed to 0.4 mV at the next decision. An
npn13G2 follower was not used because its V_CE on vdda would be about 1.8 V.

Output common mode high
-----------------------

The first cut put the outputs at 0.79 V instead of 0.7 V, because the tails
and sinks run about 10% below nominal from the bench's loaded vbn. The
shift resistor was lengthened before the followers replaced it. With the
followers the common mode is 0.70 V, and it now depends on the follower's
gate-source voltage, which moves with temperature and process.

Averaging too slow for the trim
-------------------------------

The first detector averaged with 0.78 pF across its 3.2 kOhm loads, about
5 ns differential, and drove the comparator through followers into 1 pF. It
reached only about 72% of a code step in the 7.58 ns between the integrator's
update and the next decision, so the trim overshot and needed 22 decisions.
We cut the averaging capacitor to about 0.23 pF (1.5 ns) and measured the
residual of an 8 LSB code step (46 to 54) at the comparator input, 7.58 ns
after the step, in fixed-code runs of the whole detector path with the
planted skew (qdiv, both obuf with their pin loads, iqdet, comp, schematic, 30
steps an oscillator cycle). The ripple is the peak-to-peak of the 8.448 GHz
ripple at the comparator input before a decision.

.. list-table::
   :header-rows: 1

   * - Averaging, follower load
     - Corner
     - Residual
     - Ripple
   * - 0.78 pF, 1 pF
     - typ
     - 32.1 %
     - 0.18 mV
   * - 0.23 pF, 1 pF
     - typ
     - 3.5 %
     - 0.57 mV
   * - 0.23 pF, 1 pF
     - slow
     - 11.5 %
     - 0.33 mV
   * - 0.23 pF, 1 pF
     - fast
     - -0.7 %
     - 0.94 mV
   * - 0.15 pF, 1 pF
     - slow
     - 7.0 %
     - 0.48 mV
   * - 0.23 pF, 0.5 pF
     - slow
     - 4.1 %
     - 0.64 mV
   * - 0.23 pF, 0.4 pF
     - slow
     - 3.3 %
     - 0.78 mV
   * - 0.23 pF, 0.5 pF
     - fast
     - -1.0 %
     - 1.79 mV
   * - 0.2 pF, 0.5 pF
     - typ
     - 0.2 %
     - 1.24 mV
   * - 0.2 pF, 0.5 pF
     - slow
     - 2.7 %
     - 0.72 mV
   * - 0.2 pF, 0.5 pF
     - fast
     - -1.2 %
     - 2.03 mV

At slow (ss, 125 C, 2.375 V) the sum nodes settled to 99% within 7 ns of the
step, but the thick-oxide followers into 1 pF lagged them by about 2 ns, so
less averaging capacitance alone did not reach the 5% that the trim needs.
The pins follow a code step within about 1 ns and settle to 99.3% in 3 ns at
typ and slow. The detector now averages with 0.2 pF and its followers drive
0.5 pF. The larger kick on the smaller load has decayed by the next decision.
The ripple is larger, up to 2 mV peak-to-peak at fast, or 0.07 degrees at
most for a comparator that samples it at its peak.

The iqdet bench now steps the skew at its inputs from -5 to +5 degrees at a
falling edge of the comparator clock and prints the residual 7.58 ns later
(step_residual_pct), with the ripple (ripple_mv, and ripple_deg as half of it
over the gain). Gain and offset come from the same run, the gain no longer
about 7% short because the detector has settled before the first decision.

.. list-table::
   :header-rows: 1

   * - iqdet bench (schematic)
     - typ
     - slow
     - fast
   * - gain_mv_per_deg, before
     - 13.23
     -
     - 13.89
   * - gain_mv_per_deg
     - 14.69
     - 14.41
     - 14.49
   * - offset_deg, before
     - -0.062
     -
     - -0.036
   * - offset_deg
     - 0.078
     - 0.055
     - 0.003
   * - step_residual_pct
     - 0.71
     - 2.62
     - 0.12
   * - ripple_mv
     - 1.26
     - 0.76
     - 2.04
   * - iqdet_ma
     - 0.716
     - 0.657
     - 0.787
   * - cpu_s
     - 46
     - 44
     - 43

The bench's residual is that of the detector alone, from ideal inputs through
the buffers, so it is lower than the figures of the code step above, which
include the corrector. It costs about 45 CPU-seconds a corner on the loaded
machine, against about 30 for the two runs it replaces.

Offset under mismatch
---------------------

The trim settles where the detector's output crosses the comparator's
threshold, so the detector's offset goes straight into the I/Q error. The
first detector (followers sg13_hv_nmos 6u/0.45u, rppd loads 1u x 12u, sink
resistors 1u x 8.7u) showed a spread of 0.72 deg (1 sigma) over ten mismatch
samples at typ, with -0.70, -0.12 and +0.81 deg in the first three, against
0.15 deg in the I/Q budget.

Under mismatch the buffers in the bench make a skew of their own (0.16 deg,
1 sigma), which the detector should report and which is not its offset. The
bench now also takes the phase of the fundamental of differential Q against
differential I at the detector's inputs over the four I periods before the
first and the last decision. It prints their mean (input_skew_deg) and the
detector's own offset (detector_offset_deg), which is the output offset over
the gain of the step it saw, less that mean. The spread row judges the
latter.

We found the contributions by running the ten samples with the mismatch of
every device but one group switched off (``mm_ok=0``, first sizes,
offset_deg):

.. list-table::
   :header-rows: 1

   * - Mismatch only in
     - 1 sigma
   * - loads
     - 0.16 deg
   * - followers
     - 0.29 deg
   * - sink npn13G2 and resistors
     - 0.13 deg
   * - tail npn13G2 of the two multipliers
     - 0.10 deg
   * - upper quads
     - 0.22 deg
   * - lower pairs
     - 0.20 deg
   * - no detector device (buffers, pin loads, bias)
     - 0.10 deg, 0.14 deg as detector_offset_deg

Note that the kit draws the mismatch of an npn13G2 as a 10 % sigma on its
area factor, whatever Nx is, which is about 2.5 mV of V_BE a device. MOS and
rppd mismatch falls with area, so the loads, followers and sinks can be sized
away, but the quads and tails cannot. The detector also answers skew that the
buffers' loads make at only about 77 % of its fundamental. With 20 fF more on
both I pins (typ, no mismatch) the inputs carried -4.43 deg and the detector
reported -3.39 deg, so a detector that switches on edges does not see the
fundamental alone. That is the 0.14 deg of the last row.

We made three attempts, each over the same ten samples at typ (schematic,
signoff sim, with the comparator of that time as load):

#. Sizing for matching (kept). Loads 4u x 48u (3.1 kOhm), followers
   48u/1u with ng=4 (48 um2 each), sink resistors 4u x 34.8u. The spread fell
   from 0.78 to 0.29 deg (detector_offset_deg). The large followers passed
   more of the 8.448 GHz ripple of the sums: 5.9 mV peak-to-peak at typ into
   0.5 pF, against 1.3 mV before. A 1 pF load cut it to 3.2 mV but left
   4.1 % of a step at slow, and 0.75 pF left 2.6 % with 4.1 mV of ripple. A
   500 Ohm rppd between each follower and its 0.5 pF load brought the ripple
   to 2.0 mV at typ, with 3.0 % of a step left at slow.
#. Stronger drive of the quads. With the shunt capacitors of the input
   dividers removed, the bases swing about two thirds more by the capacitor
   ratios, so the quads' V_BE offsets should move their switching instants
   less. The spread rose to 0.69 deg and the buffers' own skew to 0.24 deg.
   The bases then load the buffers harder, and we did not trace the cause
   further. Not kept.
#. Each quad and lower-pair device doubled as two Nx=1 devices in parallel,
   which the kit draws independently, with the shunt capacitors cut to keep
   the drive. The spread was 0.39 deg (0.26 deg as offset_deg), no better
   than the first attempt within what ten samples resolve, for 12 more HBTs
   in a block that the iq bench runs at every step. Not kept.

.. list-table::
   :header-rows: 1

   * - iqdet bench (schematic, typ, ten samples)
     - before
     - after
   * - detector_offset_deg, 1 sigma
     - 0.78
     - 0.28
   * - detector_offset_deg, mean
     - +0.23
     - +0.09
   * - offset_deg, 1 sigma
     - 0.72
     - 0.27
   * - gain_mv_per_deg, lowest sample
     - 13.92
     - 13.40

.. list-table::
   :header-rows: 1

   * - iqdet bench (schematic, no mismatch)
     - typ
     - slow
     - fast
   * - gain_mv_per_deg
     - 14.11
     - 13.86
     - 13.94
   * - offset_deg
     - +0.071
     - +0.053
     - -0.004
   * - step_residual_pct
     - 0.52
     - 2.99
     - -0.32
   * - ripple_mv
     - 2.02
     - 1.35
     - 2.97
   * - out_cm_v
     - 0.739
     - 0.618
     - 0.875
   * - iqdet_ma
     - 0.719
     - 0.660
     - 0.792
   * - cpu_s
     - 41
     - 49
     - 43

A skew step leaves 0.52 % at typ and 3.0 % at slow at the next decision,
against 0.71 % and 2.6 % before, so the trim's timing still holds. The
ripple is up to 3.0 mV at fast, or 0.11 deg for a comparator that samples
it at its peak. The spread is still about twice the budget, and most of it
comes from the npn13G2 quads and tails. Correlated double sampling, as
planned for the stretch row, should take it out, because the quads' offsets
do not change sign when the lower pair's inputs are swapped.

With the resized detector and comparator, the iq bench at typ without
mismatch trimmed the planted 3.09 deg to 0.10 deg in 14 decisions (code 46),
and the range ran -13.20 to +12.73 deg (signoff sim, schematic, typ, 485
CPU-seconds). The ten mismatch samples were not trimmed again.
