qdiv design failures
====================

Trim range short at the first sizing
------------------------------------

The first bench cut had 1 mA latch tails, 230 Ohm loads and a 0.5 mA DAC, and
with obuf, div4 and qload as loads it read -6.0 and +5.2 degrees at codes 0
and 127. The skew that a steered current buys grows with the latch's RC and
with the share of the tail that is steered. That share is capped near 0.6,
because the current added to a hold pair also adds to that latch's swing, and
both latches must stay within 0.25 to 0.4 V at every code. The tails were cut
to 0.75 mA and the loads raised to 300 Ohm, keeping the 0.5 mA DAC. The range
is now -8.5 to +8.6 degrees with 0.25 to 0.40 V of swing.

Mid-code skew from vbn ripple
-----------------------------

At code 64 the skew settled at -0.19 degrees, although ideal equal currents
put into the cascodes gave 0.01 degrees, and the 64 to 63 split of the DAC
should give about +0.1. The latch tails couple their collector swing at twice
the clock frequency into vbn through Cbc, and the testbench's diode-connected
vbn moved by 97 mV peak-to-peak. The DAC cells carried that ripple into the
hold pairs, with a different phase on the nmos and pmos sides. A 1 pF
cap_cmim on vbn and 0.5 pF on clock_bias inside qdiv brought the ripple to
4 mV and the mid-code skew to +0.04 degrees.
