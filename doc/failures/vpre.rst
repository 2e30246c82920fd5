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

Levels from the tail reference
------------------------------

vpre now takes vbn. A unit npn13G2 on vbn sinks a copy of the bias block's
supply-independent tail current, a PMOS mirror on vdd feeds it into an rppd
ladder, and the selected tap is amplified by a two-stage buffer with a gain
of 1.96 set by two rppd resistors. Every level is then a ratio of rppd times
the tail's emitter voltage. The input pair works at 0.2 to 0.39 V, so the
output reaches 0.75 V on vdd 1.14 V. The 4-bit signed select is decoded in
two levels of n-channel pass devices, with 0000 and 1000 on the same tap.

We ran three versions of the reference through the vpre bench, which checks
every code at -40, 27 and 125 C and at vdd 1.14 and 1.26 V at each corner.

#. A unit tail at the replica's current density, 1 um mirror devices and a
   head resistor that sets the mirror's drain near the diode's. At typ the
   levels rose by 2.2% from -40 to 125 C (0.732 to 0.748 V at the top), the
   tempco of rppd over a flat tail current. Raising vdd from 1.14 to 1.26 V
   added about 0.6% (4 mV at 0.75 V).
#. The tail npn at 1.37 times the replica's current density (0.7 of the unit
   emitter resistor), so that the VBE difference takes a PTAT part off the
   emitter voltage, and 3 um mirror devices. At typ the top level now stays
   within 0.733 to 0.734 V from -40 to 125 C. The supply term stayed near
   0.5%, so it comes mostly from the npn, whose collector follows vdd.
#. The buffer's systematic offset was removed by matching the first-stage
   mirror to the output device, the bias devices were widened for headroom at
   125 C, and the bottom resistor was shortened by 0.5% for the remaining
   offset. Typ now meets both limits. At slow the levels still rise by about
   1.6% from -40 to 125 C, and at fast they sit about 1% high at 27 C and
   fall with temperature. The PTAT part is a fixed VT ln(1.37), while the
   emitter voltage and the tail current move with the rppd and HBT corners.

The figures below are from the third version (schematic, vpre bench). The
C2 error is taken at the end of a 100 ns preset from 0.95 V to 0.575 V,
against the level with the filter open. The CPU column is ngspice's elapsed
time for the run.

=========== ============= ============= ============= =============
Corner      worst level   worst step    C2 at 100 ns  CPU
            error         error         from level
=========== ============= ============= ============= =============
typ         4.1 mV        0.82%         0.11 mV       27 s
slow        9.4 mV        1.47%         4.7 mV        27 s
fast        11.3 mV       1.64%         0.03 mV       25 s
=========== ============= ============= ============= =============

The limits are 5 mV and 1%. A flat voltage is needed rather than a flat
current, for example a bandgap output from the bias block with the ladder
current set by it over an rppd resistor, or a trim of the reference as the
review of the preset-level change allows. The supply term should go with it,
by holding the npn's collector at a fixed voltage.

At slow C2 ends 4.7 mV from the level, although the lpf bench sees only
1.2 mV between C2 and vpre's output at the same moment. Most of the error is
the buffer itself, still recovering from the charge of C2 at 125 C. Its first
stage was raised from 125 to 250 uA and its Miller capacitor from 4 to 8 pF,
which took the error from 7.6 mV to this figure. At the slow and cold
crossing (run by hand) C2 ends 2.3 mV from the level.

Bias block found in its low state
---------------------------------

A dc sweep of the select code at -40 C (typ) carried the bandgap to 0.67 V,
where the tail current is about half, while an operating point at the same
settings found 1.07 V. The vpre bench therefore steps the codes in one
transient a temperature, starting from an operating point.

At slow and -40 C (run by hand) the switch probe's dc sweep in the vpre bench
finds no operating point, after gmin and source stepping both fail, so
preset_ron_ohm is missing there. The lpf bench measures 330 Ohm at the same
point.
