I/Q trim loop design failures
=============================

Code updated on the rising edge
-------------------------------

The first integrator sampled the comparator's decision on the falling edge and
moved the code on the next rising edge. A behavioural model of the loop (the
integrator against a first-order detector with the 5 ns time constant) needed
up to 32 decisions to settle. Each decision then reflected the code of two
updates before, so every gear overshot by one extra step before it saw a
change of sign. The code now moves on the same falling edge, which leaves half
a cycle (1.5 time constants) for the detector before the next decision. The
same model settles within 17 decisions for every target code, so the trim run
is bounded at 32.

Settled code judged against the last code
-----------------------------------------

The bench first called the code settled when every later code lay within one
LSB of the last one. In the fine gear the integrator dithers over three codes
around its target, and a trace that ended on the edge of that band was
reported as not settled. The settled band may now span 2 LSB over the last
8 decisions, and the settled code is the one held most often in that window.

Bridge delays
-------------

The smoke deck showed ctrl_clk reaching the integrator 1 ns late, because
adc_bridge has its own rise_delay and fall_delay of 1 ns besides the
dac_bridge edges. Both are set to 10 ps in the bench.
