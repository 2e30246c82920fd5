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
R and C alone put the lag from vtune to the comparator inputs at about 2 us.
The rhigh's own capacitance makes it longer (next section).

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

At the slow and cold crossing (ss, -40 C, 1.14 V, run by hand) the lpf bench
gives a pull of 0.04 mV, although the preset itself falls short there (see
the loop filter notes). The vmon bench of that time made no wrong decision
there, but it held each level from an operating point (next section).

Low comparator at slow and cold
-------------------------------

The vmon bench held each level from an operating point, where the SR latch
can already sit in the expected state without a decision. Stepped across each
tap instead (signoff sim of the vmon bench as in commit 0f512d5, schematic),
the first cut of vmon made 4 wrong decisions at ss, -40 C and vdd 1.14 V, all
in below. At ff, 125 C and vdd 1.14 V ngspice stopped 7.6 us in with a time
step too small on the clock node while both comparators still decided
normally, so that row gave no figure. We did not trace that stop.

Cause: the low comparator was comp with its 2u/0.5u nmos pair, and both of its
gates sit at the low tap, 0.427 V at vdd 1.14 V. At ss and -40 C that is below
the pair's threshold, and the pair barely conducts while the latch must
regenerate.

Fix: the low comparator is a latch with a 2u/0.5u pmos pair on a clocked pmos
tail from vdd, written into vmon, with comp's buffers and SR latch. Alone, with
inputs 2 mV either side of 0.38 to 0.52 V (runs by hand, schematic), it
decided every input at the corners and both crossings, where the nmos pair held
its old decision at 0.38 and 0.427 V at slow and cold. Slow ramps by hand put
the isolation's time constant at 2.8 us at typ, 4.5 us at slow and cold and
1.55 us at fast and hot.

A first draft of the stepped bench started each step on a falling clock edge
and stopped with a time step too small at slow and cold, 16.7 us in, at the
start of a step (first cut of vmon). Each step now starts 3 ns after the edge.
That draft's stop and the one at fast and hot above were not traced further.

The vmon bench (signoff sim, schematic, nine runs sharing the machine):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - slow, -40 C
     - fast, 125 C, 1.14 V
   * - vmon_wrong_decisions, first cut
     - 0
     - 0
     - 0
     - 4
     - none, ngspice stopped
   * - vmon_wrong_decisions, now
     - 0
     - 0
     - 0
     - 0
     - 0
   * - vtune_kick_mv_pp, now
     - 0.0012
     - 0.0013
     - 0.0013
     - 0.0009
     - 0.0024
   * - cpu_s, now
     - 228
     - 225
     - 246
     - 251
     - 230

In the clean-clone CI run of commit b5afec3 the five vmon runs made no wrong
decision and took 214 to 239 CPU-seconds each, 18.7 CPU-minutes in all. The
pull read 0.42, 0.42 and 0.50 mV at typ, slow and fast, and vmon draws 34.8 uA
at typ against 38.6 uA before (1.5 us run by hand).
