Comparator design failures
==========================

SR latch loading the latch nodes
--------------------------------

The first cut drove the SR latch straight from the StrongARM latch nodes with
2 um set devices. At ±1 mV the decisions alternated from one cycle to the next
whatever the sign of the input. The gate load that a set device presents
depends on the level held on its drain, so each held state of d slowed one
latch node and pushed the next decision the other way. Shrinking the set
devices to 0.3 um cured it at 0.7 V common mode but not at 0.9 V, and it
still left about 0.5 mV of hysteresis at 0.7 V. An inverter was placed on each
latch node ahead of the SR latch. The inverter outputs are reset low every
cycle, so the load is the same whatever d holds, and ±0.3 mV now resolves
correctly at 0.4, 0.55, 0.7 and 0.9 V common mode with the 5 kOhm and 1 pF
source of the testbench. The cell grew from 16 to 21 transistors.

Internal nodes left floating
----------------------------

With the precharge devices on the input-pair drains removed to save two
transistors, the input pair started each evaluation from whatever level the
drains had drifted to, and ±0.3 mV inputs at 0.7 V common mode gave
alternating decisions. The two precharge devices were kept.

Threshold spread under mismatch
-------------------------------

The comparator's threshold adds to the detector's offset in the I/Q error
after trim, and the budget gives it 2 mV (1 sigma), about 0.15 deg at the
detector's gain. The comp bench now finds the threshold of each sample by
halving (threshold_mv) and tests the decisions 1 and 10 mV either side of it.
The first comparator (input pair 16u/1u, latch pairs 2u/0.13u, tail
8u/0.13u) gave thresholds from -13.8 to +15.0 mV over ten mismatch samples at
typ, 7.6 mV (1 sigma). At the -13.8 mV sample d took one more cycle to follow
a 2 mV step across the threshold, so that run found no clock-to-d delay.

With the mismatch of every other device switched off (``mm_ok=0``, ten
samples each) the input pair gave 1.5 mV, the latch nmos 4.6 mV, the latch
pmos 0.5 mV and the rest 0.6 mV. The latch nmos turn on once the input pair
has pulled fall_p and fall_n about one threshold below vdd, so their offset
is divided only by the gain the pair builds until then.

We tried these sizes over the same ten samples (schematic, typ):

.. list-table::
   :header-rows: 1

   * - Input pair, latch nmos, latch pmos, tail
     - 1 sigma
     - Note
   * - 32u/1u, 2u/0.13u, 2u/0.13u, 8u/0.13u
     - 4.4 mV
     - kick 174 mV peak-to-peak into the bench's sources, against 99
   * - 16u/1u, 4u/0.5u, 2u/0.13u, 8u/0.13u
     - 3.3 mV
     -
   * - 32u/1u, 4u/0.5u, 2u/0.13u, 8u/0.13u
     - 2.2 mV
     -
   * - 32u/1u, 8u/1u, 2u/0.13u, 8u/0.13u
     - 9.1 mV
     - nmos weaker than the pmos, so the pmos offset rules
   * - 32u/1u, 8u/0.5u, 8u/0.5u, 8u/0.13u
     - 1.7 mV
     - pair 1.1, latch nmos 1.4, pmos 0.6, rest 0.3 mV
   * - 64u/1u, 8u/0.5u, 8u/0.5u, 8u/0.13u
     - 1.6 mV
     - kick 272 mV
   * - 32u/1u, 16u/1u, 16u/1u, 8u/0.13u
     - 1.5 mV
     - clock to d 2.5 ns at typ
   * - 32u/1u, 8u/0.5u, 8u/0.5u, 2u/0.5u
     - 1.0 mV
     - kept
   * - 32u/1u, 8u/0.5u, 8u/0.5u, 1u/1u
     - 0.8 mV
     - clock to d 3.7 ns at slow

Starving the tail did most. The pair then runs at a lower overdrive and
builds more gain before the latch turns on. The kept tail costs delay, up to
1.9 ns from clk to d at slow, which leaves 5.6 ns before the integrator reads
d on the falling edge. The 1u/1u tail would leave 3.9 ns, for 0.2 mV less.

.. list-table::
   :header-rows: 1

   * - comp bench (schematic)
     - typ
     - slow
     - fast
   * - threshold_mv, no mismatch
     - +0.18
     - +0.28
     - +0.13
   * - decisions at -10, -1, +1, +10 mV from the threshold
     - 0 0 1 1
     - 0 0 1 1
     - 0 0 1 1
   * - decision_changes, each
     - 0
     - 0
     - 0
   * - clk_to_d_ps, longest (before)
     - 1211 (472)
     - 1929
     - 813
   * - input_kick_mv_pp, largest (before)
     - 152 (101)
     - 134
     - 172
   * - idd_ua, largest (before)
     - 35.1 (15.0)
     - 34.3
     - 37.8
   * - cpu_s
     - 7.1
     - 6.0
     - 6.0

Over the ten samples at typ the threshold spread is 0.98 mV (1 sigma), mean
+0.52 mV, from -1.18 to +2.08 mV, and every sample decides correctly at 1 mV
either side of its own threshold. A run costs 4 to 7 CPU-seconds. With the
mismatch of every comparator device switched off (at an earlier size), the
threshold still read +0.18 or -0.18 mV from one seed to the next, while only
the logic stand-in on d kept its mismatch, so the bench resolves a threshold
to about 0.35 mV. The kick into
the bench's 5 kOhm sources grew with the input pair. In the iqdet bench the
detector's followers absorb it, and its residue is part of the detector's
offset rows.

vmon's two comparators share this cell with their own 2u/0.5u pairs. Its
rows were run again at the three corners (schematic): no wrong decision, and
a pull on vtune of 0.35, 0.28 and 0.48 mV, as before.
