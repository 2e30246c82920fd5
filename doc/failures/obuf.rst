Output buffer design failures
=============================

Pair too close to the V_CE limit
--------------------------------

With the pair's bases biased near 1.75 V, the off side of the pair saw
1.53 V from collector to emitter at 2.5 V, and would reach about 1.57 V at
2.625 V against the model's 1.6 V. The divider was moved up to put the bases
near 1.9 V. The peak V_CE is now 1.45 V and the lowest 0.54 V.

Swing short once the detector loaded the outputs
------------------------------------------------

With 220 Ohm loads the pins gave 1.55 V differential peak-to-peak into a
40 fF stand-in for the detector, and 1.47 V once the detector's own inputs
and the second buffer were in the bench. The tail also runs at 3.8 mA rather
than 4 mA from the bench's vbn, which is loaded by the base current of about
34 tail units. The loads were raised to 242 Ohm, which gives 1.60 V at the
pins with the real detector.

Pins after an unbalanced start
------------------------------

We expected the pins to sit about 0.4 V off lo_bias for some 8 ns when the
divider starts from a held state, which would take a switch gate past 1.5 V.
A run at fast (vdda 2.625 V, -40 C) with the input held with in_p high and
switching from 1 ns gave a gate peak of 1.491 V, against 1.472 V once settled
(schematic, one buffer into the stated load). The input coupling (250 fF and
5 kOhm) balances the pair at DC whatever the input holds, so only the first
nanosecond of base settling unbalances the outputs. There is no breach, but
the steady state already leaves only 28 mV below 1.5 V at fast.

A fast vdda ramp is a real hazard. With vdda rising from 0 in 5 ns and the
input running, the output common mode couples through the 1.5 pF capacitors
and the pins reach 3.28 V, settling with the 7.5 ns pin time constant. The
lift is roughly that time constant times the ramp rate, so by estimate (not
simulated) vdda must ramp in no less than about 1 us to keep it under 20 mV. This is a supply requirement
for the datasheet, and no change to the buffer is made.

No operating point at fast in its own bench
-------------------------------------------

The obuf bench, with the bias block, the Q buffer and the detector, finds no
operating point at fast. ngspice reports the bandgap's unit transistor
(xbias.xq_unit). The detector bench, which holds the same buffers, converges
there, so the cause lies in the bias block's start, not in the buffer.

Current slightly over its budget
--------------------------------

The buffer draws 4.03 mA at typ and 3.68 mA at slow against 4 mA (obuf
bench, schematic). The two tails take 4 mA from vbn and the base divider
another 0.1 mA.
