VCO design failures
===================

Start-up kick through the coil
------------------------------

The first bench started the core with ``.ic`` of 2.55 V and 2.45 V on the tank
nodes. Each coil half is 0.3 nH and 1.6 Ohm to the centre tap at vdda, so the
initial operating point forced 31 mA through the coil and the oscillator began
at full swing instead of growing from the imbalance. We now set the tank nodes
2 mV either side of their DC level (2.496 V at typical, written against vdda so
that it holds at every supply), which still reaches 90% of the final amplitude
in 0.8 ns.

Varactor gain twice the target
------------------------------

The first varactor (w = 10 um, l = 0.5 um per side behind 150 fF) gave about
290 MHz/V, and its gain fell off above 0.575 V because the C-V edge sat near
0.45 V. The small-signal C-V of the sg13_lv_nmos is steep, going from 14 fF to
73 fF within 0.4 V of gate voltage. We shrank the device, raised the replica to
1.08 V to centre the edge in the window, and sized the coupling caps for a gate
swing near 0.35 V, which averages the C-V over most of the window.

Bank gap at the major carries
-----------------------------

With exactly binary caps, every bit below the MSB came out about 0.16 of an
LSB short, because each bit carries a fixed off-state load (switch junctions
and the rppd drain resistors) that does not scale with its weight. The shortfall
added up to a 1.7 step gap between codes 31 and 32. Lengthening the drain
resistors to 40 kOhm made the gap larger, since the longer rppd brings more
substrate capacitance. We kept 10 kOhm and made every cap about 1 um2 larger
than binary. The carries at 16, 32 and 48 are now 13 to 16 MHz, smaller than
the ordinary 17 to 22 MHz steps but with no gap.

Divider input lighter than planned
----------------------------------

The bank was first centred with a 40 fF stand-in for the divider on each side.
The divider's real input (AC-coupled, about 15 fF a side) moved code 0 from
9.11 GHz to 9.27 GHz. The fixed tank cap was raised to 0.38 pF and the bank
caps were trimmed by 6% to bring the span back to 7.82 to 9.12 GHz. A later
change in the divider's input cap moves the span again.

Pushing from the replica
------------------------

Pushing is about -30 MHz/V against a budget of 10 MHz/V, and this is not
fixed. The replica is a diode-connected sg13_lv_nmos at about 0.6 V overdrive
fed from vdda through 27 kOhm, so its voltage follows vdda at about 0.2 V/V and
the varactor sees that as a shift of its fixed terminal. With K_VCO near
170 MHz/V that accounts for nearly all of the pushing. Feeding the replica
from a current that does not depend on vdda (from the bias block, or a tail
unit on vbn mirrored by a pair of sg13_hv_pmos) should remove it, at the cost
of three devices.
