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
