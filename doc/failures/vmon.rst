Tuning-voltage monitor design failures
======================================

Comparator kickback on vtune
----------------------------

With the comparator gates wired straight to vtune and to the ladder taps,
vtune moved by up to 190 mV peak-to-peak at every clock edge behind the
testbench's 1 kOhm and 1 pF, and the decisions at 0.46 V and 0.72 V came out
wrong. The input pair of each comparator draws about 0.07 pC at each clock
edge. Every comparator input is now fed through about 240 kOhm of rhigh into
2 pF of cap_cmim, with the same network on the reference side so that the
kick stays common mode. vtune now moves by under 0.3 mV peak-to-peak and all
five test voltages decide correctly. The price is a lag of about 0.5 us
between vtune and the comparator inputs, which is short against the
16-sample filter in the logic.
