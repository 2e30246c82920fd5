Loop filter and preset design failures
======================================

Preset switches above 50 Ohm at mid-range
-----------------------------------------

Transmission gates of 40 um n-channel and 80 um p-channel measured 97 Ohm
with vpre at 0.575 V, where neither device has much overdrive and the
n-channel device also carries body effect. Both devices were widened to 90 um
and 180 um, giving 47 Ohm at worst over vpre 0.40 to 0.80 V.

Preset buffer slew-limited into C2
----------------------------------

The first vpre buffer had a 500 uA tail and a 50 um input pair. With the
output near 0.95 V the pair pushed the tail device to 0.07 V across it, so
the tail delivered about 250 uA and C2 was still 54 mV away from 0.575 V at
the end of the 100 ns preset. A 200 um input pair keeps the tail in
saturation, and the tail was raised to 550 uA. C2 now settles within 1 mV by
100 ns.

Preset switches and buffer at slow
----------------------------------

The lpf bench now runs under signoff at every corner. At slow the preset
switches measure 71 Ohm at worst over 0.40 to 0.80 V against the 50 Ohm of
the plan, and C2 is still 5.1 mV from the buffer's output at the end of the
100 ns preset (0.15 mV at typ, under 0.01 mV at fast). Both come from the
thin-oxide switches and the vpre buffer at ss, 125 C and 1.14 V. They are not
mended yet and have no rows.

=========== =============== ================
Corner      worst switch    C2 at 100 ns
            resistance      from vpre
=========== =============== ================
typ         47 Ohm          0.15 mV
slow        71 Ohm          5.1 mV
fast        27 Ohm          0.01 mV
=========== =============== ================

At the slow and cold crossing (ss, wcs, -40 C, 1.14 V, run by hand) the
preset fails outright. The switches measure 330 Ohm at worst and C2 ends the
100 ns preset 44 mV from vpre. The thin-oxide switches run out of gate drive
at 1.14 V with the cold threshold, so a wider switch alone will not reach
50 Ohm there. Switches with a boosted gate or from vdda are the likely fix.

Preset switches still thin-oxide
--------------------------------

With the new vpre buffer the lpf bench gives these C2 errors at the end of
the preset from 0.95 V to 0.575 V (schematic). The switches are unchanged.

=========== =============== ================
Corner      worst switch    C2 at 100 ns
            resistance      from vpre
=========== =============== ================
typ         47 Ohm          0.08 mV
slow        71 Ohm          1.2 mV
fast        27 Ohm          0.002 mV
slow, -40 C 330 Ohm         0.55 mV
=========== =============== ================

The switches still miss 50 Ohm at slow and at the slow and cold crossing.
Thick-oxide switches with their gates driven from vdda would mend both, but
lpf has no vdda port. Adding one changes the lpf instance in the analog top
and in every deck that builds the filter, so the switches are left as they
are until the port list is changed.

Thick-oxide switches from vdda
------------------------------

The preset switches are now sg13_hv_nmos devices whose gates swing from vss to
vdda. preset pulls a node down against a weak pull-up from vdda, and an
inverter on vdda drives both switch gates from it. While vdd is absent preset
sits at vss, so the gates stay low without any detector. With 1.2 to 1.6 V of
gate drive the switch is limited by mobility, so it was sized at ss, 125 C,
vdda 2.375 V and the 0.75 V level. A lone 110 um switch read 47.5 Ohm there
(ngspice by hand), and 120 um gives some room for the wiring. The C1 switch is
10 um, so its charge barely moves vtune.

The switch gates fall within 1.9 to 4.0 ns of preset over the corners and
crossings, well inside the ctrl_clk cycle that the sequencer now leaves before
it enables the pump.

Charge left on the filter at release
------------------------------------

Without dummies the two switches left -4.7 mV on C2 and vtune 100 ns after the
gate fell (typ, ngspice by hand), about 300 fC. More than half of the channel
charge reaches the filter side, because vpre is no ideal source during the
gate's 2 ns edge. Dummies on the C1 and C2 nodes, driven from the inverted gate,
take the charge back as they turn on just after the switches.

======================== =================== =================== ===================
Dummy width              typ                 slow                fast
======================== =================== =================== ===================
0.6 of the switches      -0.41 to -0.81 mV   -0.18 to -0.51 mV   -0.77 to -1.22 mV
0.7 of the switches      -0.07 to +0.18 mV   +0.08 to +0.28 mV   -0.23 to +0.04 mV
======================== =================== =================== ===================

The ranges cover the three preset cases (0.40, 0.575 and 0.75 V), schematic.
The first row is from the lpf bench under signoff sim at typ and run by hand
with ngspice at slow and fast, the second from signoff sim. The present 0.7 leaves at most 0.29 mV at every corner and at both
crossings (preset_release).

Filter nodes without a DC path
------------------------------

With the switches open the filter nodes float. The thin-oxide transmission
gates used to leak enough to tie them to vpre, but the thick-oxide switches leak
about a thousand times less. The first cut of the lpf bench, with four filters
at their preset levels, two more for power-up and a DC sweep for the switch
probe, lost its operating point at typ (gmin and source stepping failed, and
the run took 26 minutes of one core). Six filters alone on held vpre levels already
failed gmin stepping, while a 1 GOhm tie on each C1 node or a 1 TOhm shunt on
every node made the solve clean.

The preset benches therefore give every filter node a start with .ic and run no
DC analysis while a switch is open. The switch probes are read at the start of
the transient, with their presets held high. The whole top's own operating
point, with the pump enabled and preset low, still solves without fallback at
typ and slow (tests/test_top_op.py). The power-up filters sit in a deck of their
own (lpf_power), because with the preset filters beside them the bias copy on
the vdda-first rails stopped the transient at 0.48 us (time step too small).

Results
-------

All figures are from the schematic under signoff sim. The last two columns are
the crossings that the lpf rows hold: the slow corner at -40 C, and the fast
corner at 125 C with vdd 1.14 V and vdda 2.375 V. lpf_power runs at the three
corners only. CPU is ngspice's elapsed time of one run on the shared machine.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - typ
     - slow
     - fast
     - slow, -40 C
     - fast, 125 C, low supplies
   * - C2 switch at 0.40 and 0.75 V (lpf), Ohm
     - 17.2, 23.2
     - 28.7, 42.1
     - 11.5, 14.5
     - 15.3, 23.2
     - 23.9, 33.0
   * - C2 from the level 100 ns after the preset starts, worst case (lpf), mV
     - 0.0007
     - 0.030
     - 0.0005
     - 0.015
     - 0.0017
   * - C2 change 100 ns after the gate falls, over the cases (lpf), mV
     - -0.07 to +0.18
     - +0.08 to +0.28
     - -0.23 to +0.04
     - -0.03 to +0.24
     - +0.10 to +0.29
   * - largest vtune step at release (lpf), mV
     - 0.20
     - 0.30
     - 0.22
     - 0.26
     - 0.30
   * - gate below a tenth of vdda after preset falls (lpf), ns
     - 2.5 to 2.8
     - 3.6 to 4.0
     - 1.9 to 2.1
     - 2.4 to 2.6
     - 3.1 to 3.5
   * - vmon's pull 20 ns after release (lpf), mV
     - 0.42
     - 0.41
     - 0.49
     - 0.29
     - 0.70
   * - switch gate while vdd is absent (lpf_power), V
     - 0.018
     - 0.016
     - 0.018
     -
     -
   * - C2 from vpre 2 us after the last rail, either order (lpf_power), mV
     - below 0.001
     - below 0.001
     - below 0.001
     -
     -
   * - thin-oxide peak of the vpre copies (lpf, lpf_power), V
     - 1.200, 1.203
     - 1.140, 1.141
     - 1.261, 1.265
     - 1.140
     - 1.140
   * - CPU a run (lpf, lpf_power), s
     - 28, 5
     - 36 to 51, 8
     - 35, 9
     - 48
     - 33

The lpf bench used to take 14 s a run. It now carries four preset cases and two
probes, and its device evaluation sets the time.
