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

Buffer too slow into C2
-----------------------

With the thick-oxide switches in place, C2 was still 3.1 to 3.4 mV from the open
level 100 ns after a downward preset at slow, and 31 mV after the upward case
from 0 V to 0.75 V. The loaded loop crossed unity at only 5.1 MHz, because the
20 um input pair gave little gm at 125 C into 8 pF of Miller capacitance, and
the 1 mA pull-up needed about 65 ns to slew C2.

We ran three versions through the slow corner by hand (ngspice, schematic,
thick-oxide lpf, C2 against the open level 100 ns after the preset starts).

.. list-table::
   :header-rows: 1

   * - Buffer
     - Loaded loop, unity and margin
     - 0.95 to 0.40 V
     - 0 to 0.75 V
   * - before: 1 mA pull-up, 250 uA tail, 20 um pair, 8 pF, 0.6 um zero resistor
     - 5.1 MHz, 75 deg
     - -3.4 mV
     - +31 mV
   * - 2 mA pull-up, 40 um pair, 2.5 pF, 1.2 um zero resistor
     - 15.3 MHz, 65 deg
     - -0.03 mV
     - -0.8 mV, ringing (+37 mV at 60 ns)
   * - 500 uA tail, 80 um pair, 4.6 pF, 2.4 um zero resistor
     - 15.0 MHz, 77 deg
     - -0.02 mV
     - -0.7 mV, +33 mV at 60 ns
   * - the same with a 4.5 um zero resistor (present)
     - 16.2 MHz, 90 deg
     - 0.00 mV
     - -0.07 mV, decaying without ringing

In the second version the tail device ran in triode at the top level. The
input at 0.39 V put the tail node at 0.96 V, which left 0.18 V across the tail
at vdd 1.14 V and cut its current to 200 uA, so the third doubles the tail and
the pair. The upward case still overshot while the input pair came out of
saturation. The longer zero resistor (about 1.2 kOhm) puts the zero on the
output pole that C2 forms through the switch, and the response then decays
without ringing. With the filter open the same loop has over 120 deg of margin.
The settling figures at every corner are in Loop filter and preset design
failures, Results.

Select decoder lifted above vdd
-------------------------------

The thin-oxide peak row read 1.58 V across xlow3_pb at -40 C (vpre bench, typ
corner). In the one-hot decoder's series p-channel stack, the middle node
floated when the lower device turned off while the upper one was still off,
and its gate edge lifted the node to 1.54 V. The decoder and the two levels of
tap select were replaced by a binary tree of n-channel pass devices, one level
a select bit, so every node of it is always driven from a tap. The peak is now
1.29 V, set by vdd 1.26 V in the level runs. The levels do not change, because
no DC current flows through the tree.

The first version of the row also read 2.1 V. That came from the bench. Its
select bits were decoded from a code ramp by B sources, which passed through
every code in between within 10 ns and, under the trapezoidal rule, rang the
select inputs to -0.8 and 1.3 V. The bench now drives each bit from its own
PWL source with 1 ns edges.

Levels after the buffer change
------------------------------

=========== ============= ============= ========
Corner      worst level   worst step    CPU
            error         error
=========== ============= ============= ========
typ         3.9 mV        0.66%         10 s
slow        10.1 mV       1.59%         11 s
fast        11.2 mV       1.60%         9.5 s
=========== ============= ============= ========

(vpre bench, schematic, signoff sim.) Against the third version above, the
slow corner lost 0.7 mV and 0.12 points at -40 C and the typ corner gained a
little, so both rows stay pending at slow and fast for the same cause. The
bench no longer runs the preset transient, which moved to the lpf bench, so a
run takes about 10 s instead of 27 s.

A fourth attempt on the supply term, holding the npn's collector at a fixed
voltage, was not made. vpre has no node that sits well above vbn and does not
follow vdd, and a cascode biased from vbn would leave xq_ref with almost no
collector-emitter voltage, so the attempt needs a new reference port.

Filter nodes without a DC path in the vpre bench
------------------------------------------------

With both thick-oxide switches off, the filter that loads vpre in its bench had
no DC path on C1 and C2, and the CI run of the merged circuits (commit 2af8597)
found no operating point at fast, so the vpre rows gave no value there. The
bench now holds the filter's input with the idle pump, which also takes iref,
as in the top. At fast the operating point is found and the levels read 11.0 mV
and 1.59 % worst (signoff sim, schematic), as before the switch change.
