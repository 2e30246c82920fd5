Control logic
=============

The logic closes the slow loops around the analog top: it finds the bank code,
measures the oscillator gain and sets the pump from it, closes the loop,
watches lock and the tuning voltage, and runs the I/Q trim. It is
SystemVerilog in rtl/, one module a file, and runs from ctrl_clk (66 MHz), which
it makes itself by dividing ref_clk by four. Only the feedback counter runs on
fb (264 MHz). Its count crosses to ctrl_clk as a stable bus, read four ctrl_clk
cycles after the gate has closed. The fb side answers the open gate with a
level that ctrl_clk samples through two flip-flops, and a count is taken only
if that level rose after the window started. A window in which fb has stopped
therefore reads zero, even when fb stopped with the gate open and left its
last count on the bus.

================= ===================== ================================================
Module            File                  Function
================= ===================== ================================================
mahiq_logic       rtl/mahiq_logic.sv    top, output registers and override muxes
clock_reset       rtl/clock_reset.sv    ref_clk divided by four, reset release per domain
freq_counter      rtl/freq_counter.sv   count gate over 256 to 65536 reference cycles
fb_counter        rtl/fb_counter.sv     fb-domain counter behind the gate
sequencer         rtl/sequencer.sv      start-up, search, calibration, relock and drift
lock_detector     rtl/lock_detector.sv  lock from count windows, railed loop from vmon
registers         rtl/registers.sv      pump table, overrides and status
iq_integrator     rtl/iq_integrator.sv  I/Q trim, approximation then tracking
================= ===================== ================================================

Ports of mahiq_logic
--------------------

============== ========= =======================================================
Port           Direction Use
============== ========= =======================================================
ref_clk        in        264 MHz reference
rst_n          in        asynchronous reset, released in step with each clock
ctrl_clk       out       66 MHz logic clock (ref_clk / 4)
bank[5:0]      out       oscillator bank code, a higher code lowers the frequency
icp[3:0]       out       pump current, 150 + 50 k uA
iq[6:0]        out       corrector code, a higher code makes Q later
cp_en          out       pump enable, never high while preset is
preset         out       closes the filter's preset switches
psel[3:0]      out       preset level, signed k: 0.575 + 0.025 k V (1000 reads as 0.575 V)
fb             in        divided clock, 264 MHz in lock
iq_d           in        detector comparator, high when Q lags I past 90 degrees
above, below   in        vmon, tuning voltage above 0.70 V or below 0.45 V
reg_addr[5:0]  in        register address
reg_wdata[7:0] in        register write data
reg_we         in        register write strobe
reg_rdata[7:0] out       read data of the register addressed in the previous cycle
lock           out       lock indicator
============== ========= =======================================================

All ports except fb and ref_clk are synchronous to ctrl_clk. In reset, bank is
32, icp 7, iq 64, psel 0000 (0.575 V), preset high, cp_en and lock low.

Start-up sequence
-----------------

Every count below runs with the pump off and the filter preset. Each preset
holds for at least 8 ctrl_clk cycles (121 ns) before a count or a release,
which is five time constants of the switches and filter with margin. The pump
is switched off in the same cycle that a preset starts and on in the cycle that
it ends.

#. Wait 2 us for bias and oscillator, with the filter preset to 0.575 V.
#. Successive approximation over the six bank bits with 1024-cycle counts
   (8.25 MHz at the oscillator a count). A bit stays set while the count is at
   least 1024, so the search ends on the highest code that is not too slow.
#. Count codes k and k+1 over 2048 cycles (4.125 MHz a count) and keep the one
   nearer 2048. A kept code more than 4 counts off (16.5 MHz) means the carrier
   lies outside the bank. The logic then raises cal_fail, skips the
   calibration and leaves the pump table alone.
#. Recount the kept code over 16384 cycles (0.516 MHz, about 3 mV a count). The
   residual e = count - 16384 gives v_est = 0.575 V - e 0.5156 MHz / 170 MHz/V
   and the centre level k_c = round((v_est - 0.575 V) / 0.025 V), clipped to
   -3..+3 (0.50 to 0.65 V).
#. Preset to levels k_c - 2 and k_c + 2 (always 0.1 V apart and inside 0.45 to
   0.70 V) and count 65536 cycles at each (0.129 MHz a count, 248 us each). With
   D the count difference, K_meas = D 0.12891 MHz / 0.1 V and the pump code is
   k = round((170 MHz/V 500 uA / K_meas - 150 uA) / 50 uA), clipped to 0..15.
   A difference of zero or less raises cal_fail. The code is written to every
   table entry the host has not overridden, in one cycle.
#. Preset to k_c, then release the preset and enable the pump.
#. After 2 us, check vmon. A tuning voltage outside 0.45 to 0.70 V for 16
   samples in a row steps the code one toward the window's middle (above 0.70 V
   the code goes down) and the loop is closed again from 0.575 V.
#. Wait for lock, then run the I/Q trim while locked.

The divider k + 3 = round(43520 / (33 D)) is found by stepping k up one a cycle
against 87040 < 33 D (2 k + 7), so no divider is synthesised.

Lock, loss of lock and drift
----------------------------

With the loop closed the counter runs 256-cycle windows back to back. Four
windows in a row within one count of 256 declare lock. A window three or more
counts off drops lock, and the loop is preset to the stored level and closed
again at the same code. A window two counts off neither drops lock nor counts
toward it. A stopped oscillator reads zero from the first window opened after
it stopped, so lock drops at the end of that window at the latest. If lock has not returned 20 us after the loop was preset, the whole
search and calibration run again.

A slow drift can rail the loop while the count still looks locked (900 ppm off
is 0.23 of a count a window). With lock held, vmon outside its window for 16
samples in a row drops lock, steps the code one toward the middle, counts a
relock event and closes the loop again from 0.575 V. vmon and the windows are
ignored while the filter is preset. A railed loop at an end code, or on a code
held by the host, is left as it is.

I/Q integrator
--------------

The integrator moves the corrector code on each falling edge of ctrl_clk from
the detector comparator's decision of the rising edge before, so the detector
has half a cycle (7.58 ns) to settle on a new code before the next decision. A
high decision means Q lags, and lowers the code. The integrator runs while lock
is high and the host's trim override is off, and holds its code otherwise.

After reset it approximates from mid code 64, one step a decision in the
direction of the decision:

========= === === === === === === === === ===
Decision  1   2   3   4   5   6   7   8   9
========= === === === === === === === === ===
Step, LSB 32  32  16  8   4   4   2   1   1
========= === === === === === === === === ===

The steps of 32, 4 and 1 are taken twice, so the second of each can undo a
decision made before the detector had settled from a larger step, and every
target from 0.3 to 126.7 LSB ends within 1 LSB with -10 to +15 % of a step
left at the next decision (the integrator's model against the detector's settling,
I/Q trim loop design failures). The codes saturate at 0 and 127. The last step
sets a done flag, which only a reset clears. The integrator then tracks, one LSB
for every two decisions of one sign, which leaves a limit cycle of 1 LSB around
the target.

An enable that falls before the approximation has finished restarts it from
code 64 at the next enable, because the code it left can be far from the
target. Once the flag is set, an enable that falls and rises again resumes
tracking from the held code. The decision taken on the first edge after the
enable returns still reflects the code held before.

Registers
---------

Reads return the register addressed in the previous cycle. Writes to read-only
or unused addresses are ignored.

======= ============ ==== =====================================================
Address Name         Mode Content
======= ============ ==== =====================================================
0x00    TABLE_INDEX  rw   [5:0] bank code of the table entry at TABLE_ENTRY
0x01    TABLE_ENTRY  rw   [3:0] pump code, [7] overridden. A write with [7] low
                          sets the entry and marks it overridden. A write with
                          [7] high releases it to the calibration, value kept
0x02    CODE_OVR     rw   [7] enable, [5:0] bank code. The next search then
                          skips the approximation and calibrates at this code
0x03    CURRENT_OVR  rw   [7] enable, [3:0] pump code driven in place of the table
0x04    TRIM_OVR     rw   [7] enable, [6:0] corrector code. The integrator holds
                          while it is enabled
0x05    CONTROL      w    [0] restart the sequence and clear cal_fail
0x08    STATUS       r    [0] lock, [1] cal_fail, [3:2] cause, [7:4] state
0x09    CODE         r    [5:0] bank code driven
0x0A    TRIM         r    [6:0] corrector code driven
0x0B    RELOCKS      r    relock events (loss of lock and drift steps), stops at 255
0x0C    PUMP         r    [7:4] calibrated pump code, [3:0] pump code driven
0x0D    LEVEL        r    [3:0] centre level k_c, signed
0x0E    RESIDUAL     r    16384-cycle residual e, signed, clipped to -128..127
0x0F    GAIN_COUNT   r    calibration count difference D, clipped to 0..255
0x10    SEARCH_ERROR r    2048-cycle residual of the kept code, signed, clipped
======= ============ ==== =====================================================

The table resets to code 7 (500 uA) with no entry overridden.

===== ======================================================================
Cause cal_fail raised by
===== ======================================================================
1     the kept code counts more than 4 low: the carrier lies above the bank
2     the kept code counts more than 4 high: the carrier lies below the bank
3     no count difference between the calibration levels
===== ======================================================================

===== ========= ===== =========
State Name      State Name
===== ========= ===== =========
0     START     8     DIVIDE
1     SEARCH    9     CLOSE
2     FINE_LOW  10    SETTLE
3     FINE_HIGH 11    CHECK
4     CHOOSE    12    ACQUIRE
5     RECOUNT   13    LOCKED
6     CAL_LOW   14    FAILED
7     CAL_HIGH
===== ========= ===== =========

Verification
------------

The cocotb bench (tests/logic/cases.py) runs the RTL in Icarus Verilog inside
tests/logic/harness.sv and closes its loops around a Python plant
(tests/logic/plant.py). We model the following:

- The oscillator at 9.100 GHz - 20.3 MHz a code at 0.575 V (typ), with slow
  (8.800 GHz, 19.5 MHz a code) and fast (9.550 GHz, 21.0 MHz a code) tables.
  K_VCO(v) is the tangent of the model bench's tuning curve at each corner,
  typed in every 25 mV from 0.375 V to the curve's end near 0.66 V. It is
  linear between those points and flat beyond them, as the model's curve goes
  on along its end tangent. The figures below come from signoff sim, schematic,
  model bench at each corner, on the circuits of commit abde268. K_VCO is in
  MHz/V, and the lock span is the bench's span_low_v to span_high_v, the lock
  voltages the search can leave at its code.

  ====== ======= ======= ======= ================ ================
  Corner 0.45 V  0.575 V 0.65 V  curve's end      lock span
  ====== ======= ======= ======= ================ ================
  typ    180.7   162.0   118.3   106.3 at 0.661 V 0.493 to 0.661 V
  slow   179.7   162.3   118.9   104.4 at 0.663 V 0.500 to 0.663 V
  fast   171.0   151.4   118.5   107.5 at 0.661 V 0.510 to 0.647 V
  ====== ======= ======= ======= ================ ================

- A preset settles first-order with 20 ns. A closed loop with its lock point
  inside the pump's 0.40 to 0.75 V follows model.loop.settle() for 264
  reference cycles from the preset, then the filter's 0.44 us pole. A lock
  point outside that range slews into the rail with 0.3 us, and a slow drift
  is followed with the same first-order step.
- fb is a clock of the modelled frequency divided by 32. Its edge times are
  kept as reals, so the mean frequency is exact to the hertz.
- vmon and the detector comparator are sampled on ctrl_clk. The detector sees
  a planted skew of 3 degrees and 0.2 degree a corrector step.

All counts run at their full length in every case. Monitors in every case
check that each preset lasts 100 ns, that no count opens sooner after a level
change, that every preset level lies inside 0.45 to 0.70 V, that the pump is
never on under a preset and that the trim code moves only while locked.

======================= ======================================================
Case                    Checks
======================= ======================================================
cold_start              reset to lock and trim at typ, slow and fast: lock time,
                        code and residual against the plant, pump code in the
                        table, loop gain at lock within 0.85 to 1.13, lock point
                        in the vmon window, trim within two steps of the skew.
                        Then at typ the trim override, set after the third
                        approximation step, holds the code, and on release the
                        approximation starts again from mid code and ends within
                        one step of the skew. Set after the approximation, it
                        holds the code and tracking resumes from it
search_sweep            carrier swept across one band step in 1 MHz steps, fb
                        started at two phases half a period apart: the kept code
                        is within one 2048-cycle count of the nearest and locks
                        inside the vmon window
lock_point_levels       host-held codes locking at 0.50, 0.55, 0.60 and 0.64 V
                        with the recount forced one count low, exact and high.
                        At the ends the residual matches the plant within one
                        count and the levels follow from it by the rule, clipped
                        to the window (-5 and -1 at 0.50 V, 0 and +4 at 0.64 V).
                        Between them the levels are centred within 12.5 mV
lock_span_ends          a host-held code locking at each end of the lock span
                        at typ, slow and fast: lock, no cal_fail, pump code
                        from the count difference and in use, loop gain at lock
                        within 0.85 to 1.13, the loop settled on the span's end
                        inside the vmon window
calibration             table entry 10 overridden and entry 40 overridden then
                        released: every other entry takes the pump code, at two
                        residuals and with the count difference forced two low
                        and two high. vmon held above 0.70 V through the
                        calibration presets must not move the code
railed_drift            locked at 0.62 V, the band drifting over 40 us until the
                        code would rail 900 ppm low: lock drops on vmon with
                        every window within one count, the code steps down one,
                        the loop relocks within 20 us on the calibrated entry
relock                  fb offset by 1.75 counts a window keeps lock. By 4.5
                        counts it drops lock, which returns at the same code,
                        without a search, within 20 us
stopped_fb              fb stopped 2.5, 1.5 and 0.5 fb periods before a locked
                        window's gate closes, and 0.5 and 1.5 after: lock drops
                        within two windows, every window opened after the stop
                        reads zero, lock stays low while fb is stopped and
                        returns at the same code once fb runs again
unreachable             carrier 40 MHz above and below the bank: cal_fail, cause,
                        end code, loop open, table unchanged. fb stopped: cal_fail
reset_mid_run           reset during the calibration and while locked: outputs at
                        reset values in reset, table and overrides cleared, lock
                        again after it
registers_while_locked  pump, table, trim and code writes while locked act at
                        once and keep lock. Status reads back, restart searches
======================= ======================================================

The reset test (tests/logic/reset_tb.sv) holds rst_n low with every input
known, then runs 2000 ctrl_clk cycles while reading every register address. An
output that is X or Z at any sample counts once, and a psel other than 0000,
preset low, cp_en or lock high in reset is a reset value error.

tests/logic/run.py runs both and prints the figures. tests/logic/synth.py reads
the RTL into Yosys with read_slang and stops on an error, a latch cell or a
logic loop, which is how read_slang returns an incomplete always_comb. The
tests in tests/test_logic.py run the bench and the synthesis, and check the
counting against known answers.

Results
-------

From `signoff sim signoff/mahiq.toml logic` on the RTL and plant of this
revision, in Icarus Verilog 13. The CPU time depends on the load of the
machine. Two runs of this revision took 102.6 and 111.4 s, and earlier
revisions 64 to 107 s:

==================== ========
Figure               Value
==================== ========
cases                11
checks               312
failures             0
unknown_outputs      0
reset_value_errors   0
cpu_s                111.4
==================== ========

Cold start to lock takes 606 us of model time at every corner. Most of it is
the two 65536-cycle calibration counts (496 us) and the 16384-cycle recount
(62 us), so the cold-start budget of 150 us no longer holds with them. The
calibrated loop gain at lock is 0.97, 1.06 and 1.04 at typ, slow and fast, with
pump codes 7, 8 and 8. Relock takes 5.3 us from a loss of lock and 4.7 us from
a drift step, most of it the 2 us settle and four lock windows.

At the ends of the lock span the calibrated gain is:

====== ======= ===== ========= ======== ===== =========
Corner Low end Gain  Pump code High end Gain  Pump code
====== ======= ===== ========= ======== ===== =========
typ    0.493 V 1.035 7         0.661 V  0.875 11
slow   0.500 V 1.023 7         0.663 V  0.860 11
fast   0.510 V 1.039 8         0.647 V  0.920 10
====== ======= ===== ========= ======== ===== =========

The pump is ideal here (150 + 50 k uA), so these figures carry the
calibration's own error and not the pump's spread. The high end runs low
because the gain falls across the upper calibration level. The recount turns
its residual into a voltage at 170 MHz/V, and near 0.64 V the curve gives
120 to 150 MHz/V, so the estimate lags the lock point. A lock at 0.64 V reads
a residual of -18 and centres the levels on 0.625 V, 15 mV below it.

With fb stopped around the end of a locked window, the window holding the stop
reads 0 to 4 counts short and the next one reads zero, so lock drops within
two windows. With the first form of the counter a stop 0.5 fb periods before
the gate closed left a count of 254 on the bus for every later window, and lock
was never dropped (doc/failures/logic.rst). Lock returns 4.4 us after fb runs
again, at the same code.

The planted fault tests/faults/logic_calibration_one_entry.patch writes only
the chosen code's entry. The bench then reports 5 failures: the four table
checks of the calibration case, and the drift case, whose new code runs on the
reset entry. The drift case locks at 0.62 V, where the calibrated code (9)
differs from the reset entry (7), because at 0.575 V both are 7.
