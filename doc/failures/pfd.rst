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

Operating point of the whole top
--------------------------------

With the bias start-up mended, the whole top still folded in dynamic gmin
stepping with no hints: the plain operating point (preset released) at slow at
0.17 uS and at typical at 1.09 uS, and the loop bench's form at ss, -40 C and
low supplies at 0.29 uS. In each case up and dn sat near mid-rail on either side
of the fold, while the bias nodes were settled.

With ref held low, uy and dy are held high at DC only by the weak pull-ups xp13
and xp23 (0.15 um by 8 um). The solver's gmin shunt sits on uy, ub and the
internal gate nodes of the devices on uy, so below a shunt of a few tenths of a
uS the pull-ups lose, uy and dy fall towards the inverter threshold and up and
dn sit at mid-rail. Node values at held shunts on either side of the typical
fold show cp_out and vtune at opposite rails, and fb, the TSPC stage and the
clock from c2c in different states, so the PFD is one link of a loop that runs
through the whole top at DC. At typical the TSPC stage was the link seen moving
because its clock was at mid-rail there.

The PFD now rests in reset whenever the reference is quiet. The node armed is
charged through xp34 on every high half of ref and is discharged through xn35
(l = 40 um) with a 3 um by 3 um MIM capacitor to hold it between edges. While
armed is low, xp16 and xp26 (minimum length) pull uy and dy to vdd, so up and
dn stay low at any shunt the solver uses and the PFD no longer joins the loop
at DC. In operation armed stays above 1.1 V at typical, so the two pull-ups are
off. xp36 gives fbb the same gate load that xp34 puts on refb. Note that without
a reference the PFD no longer asserts dn on fb edges, so the pump holds vtune
instead of pulling it down.

Attempts, all without hints (schematic, runs by hand in the top deck):

#. xp13 and xp23 at l = 2 um, with the TSPC pull-ups and pull-downs of the
   TSPC note's second row. The plain operating point at slow and the loop
   bench's form at ss, -40 C passed, but the plain operating point at typical
   still folded at 1.12 uS with up and dn at mid-rail.
#. As the first, with a half-latch pull-up on uy gated by up (and on dy by
   dn), 0.15 um by 0.5 um. Large shunts hold uy low and up high, where that
   pull-up is off, so it gives no DC path there. The top folded at 1.6 uS at
   typical and at ss, -40 C.
#. The reset on a quiet reference, kept. Its first version had xp34 at 0.5 um
   and no capacitor on armed. With the TSPC change of the first attempt it
   found the operating point in all seven top decks run (the table below less
   the plain one at ss, -40 C). armed drooped to 0.75 V between edges, though,
   so the pull-ups were partly on and the steady up and dn delays grew by 2.2%.
   The capacitor and the narrower xp34 and xp36 bring that to under 1%.

PFD bench before and after (schematic, signoff at each corner):

====== ============== ========= ========= ========= ========== ========= ======
Corner Design         reset     turn-on   margin    dead-zone  up hold   CPU
                      width ps  ps        ps        gain       V         s
====== ============== ========= ========= ========= ========== ========= ======
typ    before         255.71    154.57    101.14    1.0755     1.1964    20.8
typ    after          255.85    157.52    98.33     1.0540     1.1964    16.6
slow   before         360.10    208.70    151.39    0.9991     1.1377    19.7
slow   after          360.37    211.36    149.01    1.0582     1.1377    20.7
fast   before         186.24    119.78    66.45     1.0103     1.2554    23.1
fast   after          186.34    121.72    64.62     1.0259     1.2555    22.0
====== ============== ========= ========= ========= ========== ========= ======

The reset width moves by under 0.1%. The turn-on grows by 1.3 to 1.9% and
the margin shrinks by up to 2.8% because both are read on the first reference
edge after the operating point, where armed starts low and the pull-up on uy
delays the set by 14 ps at typical (12 ps at fast, 17 ps at slow). In steady
operation, from the bench's late and early runs at typical by hand, ref to up
goes from 216.0 to 217.5 ps and fb to dn from 212.1 to 213.7 ps.

Whole top, no ``.nodeset``, no ``noopiter`` (schematic, the other blocks as
committed with the bias start-up, runs by hand):

==================================== ========= ========= ========= ============
Deck                                 typ       slow      fast      ss, -40 C,
                                                                   low supplies
==================================== ========= ========= ========= ============
op, preset released, before          no        no        yes       yes (source)
op, preset released, after           yes       yes       yes       yes (source)
loop bench's form, 2 ns, before      yes       yes       yes       no
loop bench's form, 2 ns, after       yes       yes       yes       no
==================================== ========= ========= ========= ============

Every "yes" after the change is by dynamic gmin stepping, except the plain
operating point at ss and -40 C, which needs source stepping as before. The
remaining failure
at ss and -40 C is no longer in the PFD. Dynamic gmin stepping now reaches
1e-12 S, and the last Newton solve without the shunt fails. A pull-down on the
TSPC stage's node y cures it (see the TSPC note).
