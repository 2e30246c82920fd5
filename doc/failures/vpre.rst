Preset level design failures
============================

Levels follow vdd
-----------------

vpre's ladder hangs from vdd, so every level and the 0.2 V calibration step
scale with the supply (0.19 V at 1.14 V, a 5% error in the measured
oscillator gain). The levels must instead come from the bias block's
bandgap, but vpre's ports (sel0 sel1 out vdd vss, and sel0 to sel3 with out,
vdd and vss for the 4-bit select) carry no reference, and the bias block has
no output for it. Either a reference port from the bias block into vpre or
a second bandgap inside vpre on vdd is needed. This is not built yet, and
neither is the 4-bit signed select (0.575 + 0.025 k V for k = -7 to +7, with
1000 decoded as 0.575 V). vpre is unchanged and has no bench under signoff.

The lpf bench shows the spread at select 00 (target 0.575 V): 0.574 V at
typ, 0.565 V at slow and 0.601 V at fast (schematic).
