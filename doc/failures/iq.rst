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
reported as not settled. The settled band may now span 2 LSB over the last 8
decisions, and the settled code is the one held most often in that window.

Bridge delays
-------------

The smoke deck showed ctrl_clk reaching the integrator 1 ns late, because
adc_bridge has its own rise_delay and fall_delay, 1 ns by default, besides the
dac_bridge edges. The bench sets them to 10 ps.

Trim run over its CPU budget
----------------------------

The trim run at the typical corner first took 826 CPU seconds for 502 ns
against a budget of 300 s, with the whole c2c behind div4. c2c's input
followers now stand in for the converter, which brought it to 666 s. The deck
still holds 145 transistors, most of them npn13G2 with self-heating nodes, and
runs at about 3 ms a time step at 50 steps an input period. Short runs with a
stand-in divider put div4 at roughly a third of that time, because both of its
stages switch in every step. Loading I with a copy of qload (div4's input
stage) in the trim run alone would bring it to roughly 400 s. The bench still
loads I with the whole div4, so the budget is not met.
