Design review findings
======================

The plan was reviewed before any circuit existed, by reviewers who saw only the
specification and the plan and worked concrete cases through it. A second
reading of the plan later added the three cases marked R2. The table keeps each
finding, the fix that the design carries, and the test or run that covers it.
A run named here is a schematic run at the typical corner unless it says
otherwise. Where the covering run does not exist yet, the finding is listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 0
     - A filter of C1 1.6 pF, R2 10 kOhm, C2 20 pF gives 39 degrees of margin and 3.8 dB of peaking
     - serious
     - Filter of C1 1.56 pF, R2 8 kOhm, C2 62.5 pF, R3 1 kOhm, C3 1 pF at 500 uA: 62 degrees and 0.86 dB at nominal gain
     - ``model`` bench prints bandwidth_mhz and peaking_db from the measured pump current and oscillator gain at each corner
   * - 1
     - A 512-cycle search leaves the lock point 0.23 V from mid, outside the window
     - serious
     - 6-bit bank of about 20 MHz a step; successive approximation on 1024-cycle counts, then k against k+1; vmon checks the lock point
     - ``loop`` bench repeats the search on the transistor oscillator and prints lock_code and lock_v. The logic's search and its cocotb case are not built yet (pending)
   * - 2
     - The bank misses 8.62 GHz at slow and 8.28 GHz at fast
     - serious
     - Raw span 7.8 to 9.1 GHz at typical; qdiv works 7.4 to 9.6 GHz
     - vco bench: 7.817 to 9.118 GHz over codes 63 to 0 and the tuning window. qdiv bench divides at 7.4 and 9.6 GHz. The band rows at slow and fast are pending
   * - 3
     - A lock near the window edge at -40 C rails the loop on warming to 125 C
     - serious
     - Threshold-tracking varactor bias; vmon reports a railed loop; drift steps the code and relocks
     - vmon bench (above and below at 0.40 to 0.72 V). The drift run and the logic are not built yet (pending)
   * - 4
     - The corrector range falls to +-5.1 degrees at fast
     - serious
     - +-8.5 degrees at typical over 7 bits, steering current from the tail reference
     - qdiv bench: -8.50 and +8.57 degrees at the divider's outputs. The iq bench at the pins gives +-6.5 degrees at typ, +-12.1 at slow and only +-4.4 at fast, so the finding still holds at fast (pending)
   * - 5
     - A 0.1-period start clips the pump, and 0.85 us ends before the slow settling
     - serious
     - Filter preset at the measured lock voltage, start 0.025 of a period off
     - ``loop`` bench prints start_error_ps and vtune_peak_v with lock_ppm
   * - 6
     - A preset through the pump output cannot move C2 in 100 ns
     - moderate
     - Preset switches of at most 50 Ohm on the C1 and C2 nodes to a buffered vpre
     - lpf bench: 46.6 Ohm worst switch, nz within 0.7 mV 20 ns after a 100 ns preset from 0.95 V. vtune is still 19 mV off, from vmon's input filter (pending)
   * - 7
     - A per-code pump table of typical gains mis-sets the loop gain at slow and fast
     - serious
     - Gain calibration at the chosen code from two counts at 0.475 and 0.675 V
     - Not built yet (pending). vpre gives 0.4786 and 0.6700 V for the two points
   * - 8
     - The ripple budget left out the feedback path
     - serious
     - c2c slices its differential input; feedback path within 0.1 ps/mV
     - div4 bench: -0.011 ps/mV for div4 and c2c; obuf bench: under 0.001 ps/mV. The 10 mV square-ripple row is pending
   * - 9
     - CI does not fit a 2-core machine
     - serious
     - Loop run held short, loop devices counted, iq runs trimmed at 50 steps a cycle
     - ``loop`` bench prints loop_cpu_s: 0.5 us of closed loop took 29 CPU-minutes at typ in a ``signoff sim`` run and 32 in CI, so CI closes the loop at typ only (doc/loop.rst). The iq bench prints its CPU: 19 to 30 minutes a run in CI against the planned 5, and its 13 runs are the larger part of CI
   * - 10
     - CML pins at 2.06 to 2.31 V hold the mixer's thin-oxide gates on
     - serious
     - Pins AC-coupled through 1.5 pF and biased from vdd; detector senses the buffer side
     - obuf bench with the stated load and ``.option warn=1``
   * - 11
     - The pump cascodes have no headroom at 1.14 V
     - moderate
     - Window 0.40 to 0.75 V, 500 uA nominal
     - cp bench: 1.48 % worst up/down mismatch over 0.40 to 0.75 V. The slow and cold sweep is pending
   * - 12
     - The pump term of the jitter budget was understated
     - moderate
     - In-band target of -108 dBc/Hz, 300 fs
     - Jitter row at slow, pending
   * - R2-1
     - Pins at 0.6 V never turn the mixer switches on, since their sources sit at 0.6 V
     - serious
     - lo_bias near 1.0 V from vdd inside obuf, swing 1.6 V differential, so the gates run from about 0.59 to 1.41 V
     - obuf bench prints the highest and lowest gate voltage of the load switches
   * - R2-2
     - A bank step after calibration uses an uncalibrated pump entry, so the gain reaches 1.40 or 0.67
     - serious
     - The calibration writes every entry that the host has not overridden (doc/logic.rst)
     - Not built yet (pending); a cocotb case of a drift step after calibration will cover it
   * - R2-3
     - No block makes the preset levels, and the logic cannot select them
     - serious
     - vpre: three levels on a two-bit select, buffered into the preset switches
     - lpf bench (levels and settling at typical). The logic's select is not built yet (pending)
