Charge pump design failures
===========================

Up cascode in triode at the top of the window
---------------------------------------------

With 16 um p-channel steering switches the up switch dropped 0.14 V at
500 uA with vout at 0.75 V, and the up cascode was left with 0.09 V across it.
The up current fell with vout and the up and down currents differed by 4.1%
over 0.40 to 0.75 V. The switches were widened to 48 um (up) and 24 um (down),
the mirror devices were widened to lower their overdrive, and the cascodes
were lengthened to 0.2 um and 0.3 um for output resistance. The worst mismatch
fell to about 1.0%, and to 1.5% once the bias resistors were shortened for the
top code (below).

DAC legs far from the reference drain voltage
---------------------------------------------

The current DAC legs (1 um by 1 um units) sat with their drains near 0.40 V
while the iref diode sat at 0.53 V, and the reference came out 4% low
(480 uA at k = 7). The units were widened to 8 um by 2 um so the diode sits
near 0.37 V. This fixed the nominal code but not the ends, because the DAC
drain node follows the p-channel reference, which moves with the code. The
top code also pushed 0.33 V across the cascode bias resistor, starving the
legs (810 uA at k = 15). The resistors were shortened to 1.1 kOhm and
1.35 kOhm, giving 867 uA at k = 15, while k = 0 still reads 167 uA and 175 uA
against 150 uA.

Steering complements too slow
-----------------------------

The first complement inverters (2 um and 4 um) drove the 48 um switch gates
with edges near 150 ps. A second inverter added for make-before-break on the
up side then shortened the up pulse, and 200 ps pulses on both inputs left
-11 fC a cycle in the filter. One stronger inverter per input (6 um and 12 um)
now drives the vout-side up switch and the dummy-side down switch. The net
charge a cycle is +8 fC with the first dummy buffer and +14.5 fC with the
present one (below). Most of it comes from the up path running one inverter
behind the down path, and it was left for a later pass.

Dummy buffer lost its tail at the top of the window
---------------------------------------------------

Widening the p-channel reference raised gp, and the dummy buffer's tail,
mirrored from gp, then had too little overdrive to stay in saturation behind
a 4 um input pair. The dummy node sat 32 mV below vout at 0.575 V and 93 mV
below it at 0.75 V. The input pair was widened to 16 um and the tail doubled
to half the reference, which leaves 9 mV at 0.575 V and 35 mV at 0.75 V. The
tail still runs short of headroom at 0.75 V, and the pair adds about 12 fF to
the output.

Top code short and end codes off at every corner
------------------------------------------------

The current DAC sat in the reference path, so the reference current, the
cascode bias drop and the DAC drain voltage all moved with the code. At the top
code the legs ran out of headroom at the slow corner (768 to 794 uA against
900 uA), and at k = 0 every corner read 11 to 14% high (166 to 181 uA against
150 uA) because the legs' drains sat 0.3 V above the diode.

We now keep the reference fixed at one 50 uA unit and switch the output
instead. Each side has a standing segment of three units and binary segments
of one, two, four and eight units. A segment is turned off by pulling its
source gates to the rail through its own pass gate, and every segment has its
own cascode, so every unit that is on runs at the reference current density
whatever the code. The cascode gates and references never move with the code.
To hold the up side in saturation at vout 0.75 V and vdd 1.14 V, the up
switches were widened to 80 um (70 mV at 900 uA), the p-channel units to
16 um and their cascodes to 32 um by 0.3 um. The n-channel cascodes were
lengthened to 0.4 um for output resistance.

Up side 2% short at 0.75 V, slow corner
---------------------------------------

With 48 um switches and 18 um cascodes the up switch dropped 108 mV at
855 uA, the cascode was left with 77 mV, and the top code read 855 uA against
900 uA at vout 0.75 V (5.1% worst mismatch). The wider switch, units and
cascodes above brought the worst mismatch at slow to 1.7%.

In-phase charge of the first cut
--------------------------------

With the reference and divided clock in phase, +29 fC a cycle went into the
filter and depended on how the run started. Four causes were found, and each
was taken out in turn.

- The up switch was driven through one inverter and the down switch directly,
  and each PFD output saw a different load. The down output of the PFD rose
  23 ps before the up output. The up path now has one inverter and the down
  path one pass gate, and load-matching devices give both PFD outputs the same
  load. The two outputs now rise within 2 ps of each other.
- The dummy-side up switch turned off about 30 ps before the output-side
  switch turned on. In that gap the up source charged its drain node to 0.85 V
  and then emptied it into the filter. The dummy-side switch of each pair is
  now driven one stage later than its output-side switch, so it turns off only
  after the output-side switch is on.
- Note that a charge-cancelling dummy on vout cannot help here, because a
  capacitor's net charge over a cycle is zero once the node is periodic. The net
  charge comes from the sources' mean currents and the dummy buffer's mean
  output, so it follows the timing of the output-side switches.
- With the on-times matched, about +7 fC a cycle remained at every corner. We
  null it with the pull-down of the up inverter (5.7 um, which shortens the up
  on-time by about 15 ps). The trim is a timing trim, so it must be checked
  again whenever the PFD or the switch drivers change.

After a long one-sided pulse the cascode gate bus pcas, which sits at the
bottom of a 3 kOhm resistor with about 2 pF of gates, takes about 8 ns to
settle. A start with a whole period missing reached the steady charge only
after about 14 cycles. The bench therefore starts with the first edge 0.5 ns
late and measures the sixth and seventh cycles. The steady value does not depend
on the start. The dummy capacitor was raised to 1 pF, which halves the dummy
node's excursion after each pulse.

The attempts, all at k = 7 with vout held at 0.575 V (schematic, PFD and pump):

.. list-table::
   :header-rows: 1

   * - Attempt
     - typ (fC)
     - slow (fC)
     - fast (fC)
     - ss, -40 C, 1.14 V (fC)
   * - New DAC, first-cut drivers
     - +36.5
     -
     -
     -
   * - Inverter and pass gate, PFD loads unequal, up pull-down 8 um
     - +11.5
     -
     -
     -
   * - The same, up pull-down 4.5 um
     - +1.4
     - -0.9
     - -0.8
     - +12.1
   * - PFD loads matched, up pull-down 8 um
     - +6.9
     -
     -
     - +6.4
   * - PFD loads matched, up pull-down 5.7 um (present)
     - +0.05
     - +0.31
     - -1.25
     - -0.29

Pump noise
----------

With the output now ten units above its reference, the reference devices'
noise reaches the output with more gain. At 1 MHz and typ, the up source
gave 34.8 pA/sqrt(Hz) with a one-unit p-channel reference against
15.9 pA/sqrt(Hz) in the first cut, and the down source 20.0 against
19.9 pA/sqrt(Hz) (.noise, schematic, k = 7, vout 0.575 V). A two-unit
p-channel reference (100 uA) brought the up side to 29.4 pA/sqrt(Hz). With
both sources on for 260 ps of each 3.79 ns cycle, that estimates the pump's
in-band noise at the oscillator at about -111 dBc/Hz (first cut about
-114 dBc/Hz) against the -108 dBc/Hz budget. The estimate assumes the noise
only reaches the filter while a switch is on. An RC filter between the
reference diodes and the segment gate buses would recover the margin, at the
cost of slower settling after a one-sided pulse.

Results after the repairs
-------------------------

All figures are from the schematic with iref an ideal 50 uA behind 10 MOhm.
The first three columns are the signed-off corners. The last is the slow
process and supply at -40 C, run by hand.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - typ
     - slow
     - fast
     - ss, -40 C, 1.14 V
   * - worst up/down mismatch, 0.40 to 0.75 V, k = 7 and 15 (cp)
     - 0.59%
     - 1.73%
     - 1.01%
     - 0.89%
   * - mismatch at k = 0 (cp)
     - 0.80%
     - 1.88%
     - 1.01%
     - 1.05%
   * - current at k = 0, 7, 15 (cp), uA
     - 151, 503, 904
     - 151, 501, 899
     - 152, 505, 908
     - 150, 498, 895
   * - lowest top-code current over the window (cp), uA
     - 899
     - 887
     - 901
     - 890
   * - in-phase charge, in phase from the start (cp_offset), fC
     - +0.05
     - +0.31
     - -1.25
     - -0.29
   * - spread over the three starts (cp_offset), fC
     - 0.14
     - 1.19
     - 0.31
     - 0.37

Up side slow after cp_en
------------------------

cp_en used to switch the current sources. With en low every segment had its
gates pulled to the rails, the standing segment included. When en rose, the
gates of up to 288 um of p-channel sources were tied back to gp, which holds
only 1 pF, and the source nodes coupled into the cascode gate bus pcas. gp
rose by about 100 mV and pcas by 190 mV, and both took about 30 ns to settle.
A 1 ns up pulse at code 8 (typ) delivered 129 fC 5 ns after cp_en and 600 fC
39 ns after it. The sequencer raises cp_en as it releases the preset, so every
close and relock started with a weak up current.

cp_en now acts on the steering alone. The standing segment is never switched,
and the code bits still switch their own segments. With en low the up inverter
loses its pull-down (a series device gated by en) and a small pull-up holds
upb high, the down pass gate is opened and dnd is held low, and the down
dummy-side inverter is held high in the same way as the up one. Both sources
then run into the dummy, so their gates and cascodes never move when the pump
is enabled.

.. list-table:: Charge of a 1 ns pulse at code 8 (schematic, pump with an ideal 50 uA reference)
   :header-rows: 1

   * - Run
     - 3 ns after cp_en
     - 5 or 6 ns
     - 15 ns
     - 39 ns
   * - before (typ), fC
     -
     - 129
     - 288
     - 600
   * - after (typ), fC
     - 517
     - 510
     - 527
     - 528
   * - after (slow), fC
     - 504
     - 496
     - 508
     - 513
   * - after (fast), fC
     - 521
     - 515
     - 542
     - 537

In the second column the pulse came 5 ns after cp_en before the repair and
6 ns after it in the later runs. In the run after the repair the first pulse, 1 ns after cp_en, ran into the one at 3 ns,
so only its current is given: 545 uA 0.4 ns after up rose (typ). The 2 to 3%
shortfall at 3 and 6 ns is the dummy node still recovering from the pulse
before.

Dummy node pushed by one-sided pulses
-------------------------------------

During a one-sided pulse the source that stays on the dummy side puts its whole
current into the dummy node. With 1 pF and a 75 uA buffer tail, a 95 ps error
moved the dummy by about 90 mV, and the next switch-over shared that error
with the filter. Into a held output at 0.587 V the down side then gave only
0.85 of I_CP times the error and the up side 0.95 (typ).

- A 5 pF dummy capacitor alone brought both sides to 0.92 to 0.95, but the
  dummy then recovered so slowly that the in-phase charge moved with the start
  (spread 2.6 fC at typ and 3.9 fC at slow).
- The present buffer has three times the tail (225 uA) and twice the input
  pair, with 2 pF on the dummy. Into a held output the gains are 1.04 (up)
  and 1.00 (down) at 95 ps (typ), and the spread over the three starts is at
  most 0.23 fC.

The enable devices in the up and down inverters moved the in-phase charge by
+2.5 fC at slow and little at typ and fast. Wider enable devices made it worse
(+4.5 fC at slow), so they were left at 24 um and 16 um.

In-phase charge into the filter
-------------------------------

Into the real filter (lpf with its preset switches off) the in-phase charge is
+7.0 fC a cycle at typ, against +1.2 fC into a held node at the same voltage
and code. The C1 node swings by about 50 mV within each cycle, so the
switch-overs see a different node than a held one. The loop then holds a
static phase of about -16 ps. The pump offset row still reads the held node,
and the loop model now takes the charge into the filter (loop model notes).
Trimming the up pull-down to null the charge into the filter would move the
held-node figure to about -6 fC, so this is left open.

Results
-------

.. list-table:: After the repairs (schematic, signoff sim)
   :header-rows: 1

   * - Figure (bench)
     - typ
     - slow
     - fast
   * - worst up/down mismatch (cp), %
     - 0.59
     - 1.73
     - 1.01
   * - in-phase charge (cp_offset), fC
     - -0.03
     - +2.48
     - -2.68
   * - spread over the three starts (cp_offset), fC
     - 0.03
     - 0.23
     - 0.09
   * - reset margin (pfd), ps
     - 101
     - 151
     - 66
   * - small-error gain (pfd)
     - 1.08
     - 1.00
     - 1.01

Switch voltages not guarded
---------------------------

The kit sets SWSOA = 0, so ngspice never reports a thin-oxide MOS device over
its rating, and no row looked at the steering switches. The cp bench now takes
the largest voltage between any two terminals of xsu, xsub, xsd and xsdb over
its six sweeps (pump_switch_voltage, at most 1.5 V). It reads exactly vdd at
every corner (1.20, 1.14 and 1.26 V, schematic, signoff sim), from a switch
whose gate or bulk sits on one rail and a terminal on the other. The sweeps are
DC, so edges and the transient on the dummy node are not in this figure.
