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

Pull on vtune after a preset
----------------------------

The 240 kOhm and 2 pF isolation networks have a 0.5 us time constant, so they
barely follow vtune during a 100 ns preset. After release the two sense
capacitors discharged the old tuning voltage into the filter and moved vtune
by 13 mV 20 ns after release in the lpf bench (typ, preset from 0.95 V to
0.575 V), and by 19 mV in an earlier form of that bench.

The series resistors are now 8 MOhm of rhigh, which holds the current into
the filter under 50 nA a side for a 0.4 V jump. To keep the time constant
near 2 us the capacitors were cut to 0.25 pF, and that needs a smaller
kickback, so vmon's comparators take a 2 um by 0.5 um input pair through new
parameters of comp (the detector's comparator keeps its 16 um by 1 um pair).
Note that the lag from vtune to the comparator inputs is now about 2 us, so
the logic must wait about 10 us after a preset or a code change before it
trusts above and below.

=========== ============== ============= =================
Corner      vmon pull      wrong         kick on vtune
            (lpf bench)    decisions     (vmon bench)
=========== ============== ============= =================
typ         0.40 mV        0 of 56       0.004 mV pp
slow        0.66 mV        0 of 56       0.004 mV pp
fast        0.46 mV        0 of 56       0.005 mV pp
=========== ============== ============= =================

The ladder taps are ratios of vdd, so the thresholds move with the supply
(0.665 and 0.427 V at slow, 0.735 and 0.472 V at fast). The vmon bench
therefore tests the comparators 15 mV either side of the taps themselves and
at 0.40, 0.575 and 0.75 V. vmon has no reference input, so thresholds from
the bandgap need a port from the bias block.

At the slow and cold crossing (ss, -40 C, 1.14 V, run by hand) the vmon bench
makes no wrong decision and the lpf bench gives a pull of 0.04 mV, although
the preset itself falls short there (see the loop filter notes).
