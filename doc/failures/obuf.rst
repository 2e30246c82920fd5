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
