PFD design failures
===================

Output lost between reference edges
-----------------------------------

The first flip-flop was a TSPC stage whose output node was precharged on
every low half of its clock, so up would fall when ref fell even though fb had
not arrived. The zero-error runs could not show it, and it was found on
reading the netlist. It is harmless for small phase errors but breaks
frequency detection, where up must stay high across several ref cycles. The precharge
device was removed, and the node now holds its state on a weak keeper until
the reset pulls it back. With fb at 200 MHz against ref at 264 MHz, up now
averages half the rail and dn stays near zero, and the reverse holds with fb at
345 MHz.

Reset delay chain far too slow
------------------------------

A long-channel inverter (l = 1 um) placed after the AND gate to add delay
could not drive the reset lines of both flip-flops, and the reset pulse at zero
phase error came out near 1.1 ns with rst never reaching the rail. A chain of
three inverters still gave about 410 ps. The flip-flop's own reset loop
(AND, rst, rstb, state node, output inverter) already takes about 200 ps, so
the extra delay stages were dropped and rst comes straight from one inverter
after the NAND.

Floating node in the NAND stack
-------------------------------

When up and dn fall together at the end of the reset, both NAND pull-down
devices turn off at once and dump their channel charge on the node between
them. It then floats near -0.3 V for the rest of the cycle, which puts
1.48 V across the upper device at typical and 1.50 V at the fast corner with
1.26 V supply. A 2 um by 2 um cap_cmim on that node holds the step to about
0.15 V (1.35 V and 1.40 V across the device). It adds about 10 ps to the
reset pulse when ref and fb are far apart.

Output drivers sized for 10 fF
------------------------------

The output inverters were first sized for about 10 fF of switch gate. Once
the pump's netlist was in, its inputs measured 79 fF on up and 59 fF on dn
(charge drawn over one edge), six to eight times that. The output inverters were enlarged to
8 um and 4 um, with the state-node pull-down and the reset pull-up enlarged to
3 um to drive them. The reset pulse at zero phase error settled near 245 ps.

More than one DC state
----------------------

The weak keepers on the state nodes made each flip-flop a latch, so the cell
had three stable DC states at rest (neither, up or dn set) and a metastable
one, and the decks needed hints to find their operating point. The node
between the reset NAND's pull-down devices had no DC path at all with up and
dn low, and at ss and -40 C the direct operating point and both stepping
methods failed on it.

The keepers were removed. A set state node is pulled low again by its stack on
every high half of its clock and rests on its own capacitance in between, so
up still holds across several reference periods while the reference runs
(1.14 V after three periods at slow). A 0.15 um by 8 um p-channel device pulls
each state node toward the reset state, a 0.15 um by 40 um n-channel device
defines the armed node when its clock is held high, and a 0.15 um by 2 um
n-channel device gives the NAND's inner node a DC path. The cell now has one
DC state (up and dn low) for every combination of static ref and fb levels,
found by the direct operating point at typ, slow, fast and at ss with -40 C
and 1.14 V, with no hints.

A first version used l = 8 um for the armed-node pull-down and doubled the
output inverters. At ss and -40 C the set then stalled. The falling state node
coupled the dynamic armed node down, the pull-down drained it further, and the
state node stopped near 0.47 V. up rose to 0.85 V only slowly, and the pump's
turn-on (408 ps) outlasted the reset pulse (389 ps). The pull-down was made
five times weaker and the output inverters were left at 8 um and 4 um.

Reset pulse against the pump's turn-on
--------------------------------------

The pump's inputs now carry matched loads, so the reset pulse grew from about
245 ps to 260 ps at typ. We measure it as the shorter output pulse at a 10 ps
phase error, and the pump's turn-on as the time from up crossing mid-rail to
90% of the pump current. The small-error gain is the change of the pump
charge between errors of -10 ps and +10 ps over I_CP times 20 ps, which is
1 with no dead zone.

.. list-table::
   :header-rows: 1

   * - Figure (pfd bench, schematic)
     - typ
     - slow
     - fast
     - ss, -40 C, 1.14 V
   * - reset pulse (ps)
     - 260
     - 366
     - 190
     - 361
   * - pump turn-on (ps)
     - 145
     - 196
     - 111
     - 209
   * - margin (ps)
     - 116
     - 170
     - 79
     - 153
   * - small-error gain
     - 0.96
     - 0.90
     - 0.88
     - 0.88
   * - up after three periods without fb (V)
     - 1.20
     - 1.14
     - 1.26
     - 1.14
