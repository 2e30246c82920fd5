Logic design failures
=====================

Stopped oscillator held lock
----------------------------

The feedback counter answers the open gate with seen, which is set and cleared
on fb edges. When fb stopped with the gate open, seen stayed high, so the
ctrl_clk side took every later window as reached and read the count left on
the bus. With fb stopped 0.5 fb periods before a locked window's gate closed,
every later window read 254. That is two counts off, which neither drops lock
nor counts toward it, so lock stayed high with no oscillator. A stop 1.5 or
2.5 periods earlier gave 253 or 252 and dropped lock, but the relock then saw
the same count in every window.

The ctrl_clk side now takes a count only if seen, after its two synchronising
flip-flops, rose after the window started. A stopped fb makes no rise, so the
window reads zero. The stopped_fb case stops fb from 2.5 fb periods before the
gate closes to 1.5 after. Lock now drops within two windows at every position
and returns 4.4 us after fb runs again (signoff sim, logic bench, RTL in
Icarus Verilog 13). The first form failed the same case at the stop 0.5 periods
early and read the stale count after every stop.
