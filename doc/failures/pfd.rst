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
