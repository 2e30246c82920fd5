Bias design failures
====================

Start-up released by the base node
----------------------------------

The start-up device was first returned to the bandgap base node, with its
gate on vdd, so it would turn off once the base rose. At -40 C the operating
point settled with the base at 0.34 to 0.5 V and the core off, because the
output device lifts the base through the output resistor before the two
HBTs conduct, and that lifted base was enough to switch the start-up off. The
start-up now pulls the mirror gate to ground and is released by a thin-oxide
NMOS sensing the emitter node, which rises only when the core itself carries
current. The core starts from a supply ramp at -40, 27 and 125 C.

Follower output stage saturating
--------------------------------

The first core drove its base node with an npn13G2 follower whose collector
hung on a PMOS diode that fed the output mirrors. The follower's base sits
one V_BE above the 1.2 V base node, near 2.0 V, while the PMOS diode held
the collector near 1.25 V, so the follower was saturated at typical and the
mirrored current was no longer the resistor current. The mirror was turned
round (diode on the unit HBT, output on the wide one) and the follower
replaced by a PMOS common-source stage that shares its gate with the iref and
replica mirrors. The HBT collectors now sit near 1.57 V, above their bases.
The PMOS devices were widened to bring their V_SG down to about 0.95 V, since
at 125 C the narrow ones let the unit HBT saturate and the core settled at a
false point with 77 uA of iref.

Operating point only with hints
-------------------------------

The whole top found no operating point without a ``.nodeset`` on the bandgap
base and vbn and ``.option noopiter``, and the bias block alone needed true
gmin stepping. With an ideal vbn and iref in place of the bias block the same
top deck converged at typ in dynamic gmin stepping, so the block was the
cause. In the failing runs every node was NaN after the first Newton
iteration.

We changed two things, and kept the core and the tail replica:

- The PMOS output devices (xp_out, xp_iref, xp_tail and the new copy) have
  rppd source degeneration of 0.25 V. This bounds the current they can force
  while the solver searches. The degeneration has the same drop on every
  output so the mirror ratios hold.
- The start-up is released by a 1/20 copy of the output current into 600 kOhm
  (about 1.5 V at every corner) and not by the emitter node, which sits near
  0.26 V at -40 C. The start device is now held on from vdda through 2 MOhm of
  rhigh, so the block no longer uses vdd.

Attempts that did not hold, in the top deck at the three corners and the
crossings (schematic, all runs by hand with the corner libraries):

- Degenerating the mirror pair as well took headroom from the HBT collectors.
  The operating point then landed at slow, fast and hot in a false state with
  both HBTs saturated and the base at 1.5 to 1.9 V.
- ``selft=0`` on the bias HBTs, or an NMOS follower in place of the HBT
  follower, each moved which off-grid points failed without curing them.
- Keeping the old start-up with the degenerated outputs converged the bias
  bench everywhere but not the top at typ, slow and fast.

Results of the kept design (schematic):

=================================== ========= ===================================
Deck and condition                  Converges Method
=================================== ========= ===================================
top, typ, slow, fast                yes       dynamic gmin
top, slow and cold (ss, -40 C,      yes       source stepping
2.375 V, 1.14 V)
top, fast and hot at low supply     yes       dynamic gmin
top, ff -40 C low supply, ss 125 C  yes       dynamic gmin
high supply
top, typ at vdda 2.475 and 2.525 V  yes       dynamic gmin
bias bench, tt/ss/ff at -40, 27,    17 of 18  ff at -40 C and 2.375 V fails
125 C and both supply ends
=================================== ========= ===================================

The bias bench at the three corners:

====== ====== ======= ======= ======= ========== ==========
Corner vbn    tail    iref    current start-up   iref drift
====== ====== ======= ======= ======= ========== ==========
typ    1.027  248 uA  50.0 uA 0.54 mA 881 ns     0.45 %
slow   0.946  227 uA  45.7 uA 0.56 mA 864 ns     0.43 %
fast   1.080  274 uA  55.1 uA 0.56 mA 881 ns     0.67 %
====== ====== ======= ======= ======= ========== ==========

The start-up time is counted from the start of the 1 us supply ramp, so the
references settle before the ramp ends. The iref drift is taken over -40 to
125 C against 27 C at each corner's process.

The top's convergence is not robust away from the points in the table. With
the start resistor at 3.9 MOhm, one step before the kept 2 MOhm, the top
failed at tt and -40 C, and at ss and at ff at 27 C with low supplies, while
it passed every point in the table. The kept sizing was run only at the
points in the table. At ss, -40 C and low supplies the top did not converge
with an ideal vbn and iref either, so another block takes part there. Small
changes of the start-up moved the failures from point to point, so we take
these results as a margin that is still thin.

At the slow and cold crossing (ss, wcs, -40 C, 2.375 V and 1.14 V, run by
hand) the bias bench gives vbn 1.086 V, a unit tail of 224 uA, iref 45.6 uA,
0.48 mA, a start-up within 973 ns of the ramp start and 0.43% of iref drift.

Operating point lost in other decks
-----------------------------------

The block found its operating point in its own bench at typ, slow and fast,
but the pump-current deck (bias and pump, up held on at code 8) and the obuf
bench failed at fast with "timestep too small, trouble with xbias.xq_unit",
and the bias bench failed at ff, -40 C and 2.375 V. Every node was NaN after
the first Newton steps, and the log showed "The temperature limiting function
received NaN". Moving the held pump output from 0.575 V to 0.556 V alone
turned passing pump decks into failing ones, so the earlier passes had no
margin.

Two causes were found:

- The thermal node of the self-heating npn13G2 model. In an early Newton step
  the thermal network of a bias HBT went to NaN, and the NaN spread to every
  node. Turning self-heating off in the two core HBTs and the follower cured
  the fast pump decks.
- The switched start-up. Its release depended on the output current, so a DC
  solver could land on either side of it.

We tried a block with no switched start-up:

- The core HBTs and the follower have ``selft=0``. The core runs at under
  40 uW a device and the follower's heating only shifts replica_feed, so
  little is lost. The replica keeps self-heating so that it matches the tails.
- drive is pulled to ground by 5 MOhm of rhigh, so a state with the core off
  is no longer a solution. A pull-down alone cannot hold drive against the
  gate capacitance of the outputs while vdda ramps (with 20 MOhm the
  references had not settled 2 us after the ramp at ss and -40 C), so a 2 pF
  MIM capacitor on drive holds it low during the ramp. With 20 MOhm and the
  capacitor the pump deck at ss, -40 C, code 0 down still failed, which
  5 MOhm cured.
- The 0.25 uA of the pull-down unbalances the core by about 1%, so iref rises
  by 0.6 to 0.7% at every corner.

We also tried a balanced pair of rhigh loads on the mirror and drive nodes
(1 MOhm and 0.77 MOhm to ground) to lower the DC loop gain. It settled at ss
and -40 C on a false state with half of iref (24.9 uA), so it was dropped.
Turning self-heating off in the replica as well passed every block deck but
made the whole top fail at slow.

Results of that block (schematic, corner libraries, no hints):

====================== ===== ===== ===== ============ ============ ============
Deck                   typ   slow  fast  ss, -40 C,   ff, 125 C,   ff, -40 C,
                                         low supplies low supplies low supplies
====================== ===== ===== ===== ============ ============ ============
bias bench (op, ramp,  yes   yes   yes   yes          yes          yes
temperature sweep)
pump op, codes 0, 7,   8/8   8/8   8/8   8/8          8/8          8/8
8, 15, up and down
obuf bench, op         yes   yes   yes   yes          yes          yes
whole top, op          no    yes   yes   not run      not run      not run
====================== ===== ===== ===== ============ ============ ============

The pump decks hold the output at 0.556 V, the value that failed before. Low
supplies are 2.375 V and 1.14 V. The pump decks were also run as a transient
from a 1 us supply ramp at fast and at ss, -40 C. All 16 ran through and ended
within 0.1% of the pump current found by ``op``.

The whole top still fails at typ with the same NaN. In the top it can come
from the replica or from any of the HBTs of the other blocks. The previous
block was recorded as converging there, so the top at typ is a regression of
this change, and small changes of the block still move the top's failures from
corner to corner.

The bias bench at each condition:

============ ====== ======= ======= ======= ========== ==========
Condition    vbn    tail    iref    current start-up   iref drift
============ ====== ======= ======= ======= ========== ==========
typ          1.028  250 uA  50.3 uA 0.54 mA 1028 ns    0.34 %
slow         0.947  228 uA  46.0 uA 0.56 mA 1040 ns    0.51 %
fast         1.081  276 uA  55.5 uA 0.56 mA 1020 ns    0.45 %
ss, -40 C    1.087  225 uA  45.8 uA 0.48 mA 1035 ns    0.51 %
ff, 125 C    0.932  276 uA  55.3 uA 0.60 mA 1023 ns    0.46 %
ff, -40 C    1.079  273 uA  55.5 uA 0.56 mA 1020 ns    0.46 %
============ ====== ======= ======= ======= ========== ==========

The last three rows are at low supplies. Note that "trouble with
xbias.xq_unit" names the first HBT of the netlist, where the NaN is first
seen, so in the top it does not by itself point at the bias block.

That block was not kept. The loop bench needs the whole top at typ, which the
block with the switched start-up finds and this one does not, so the switched
start-up stays until the NaN in the HBT thermal nodes is cured for the whole
top. With it the pump-current deck at fast (code 8), the obuf bench at fast and
the iq bench's measure run at fast and in one mismatch sample still find no
operating point.
