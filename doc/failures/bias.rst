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

Fold of the gmin path
---------------------

The NaN itself was not the fault. Plain Newton from zero bias ends in NaN in
every deck that holds the bias block, also in those that converge and also with
``selft=0`` on every HBT (then without the thermal message). ngspice then falls
back to dynamic gmin stepping, and that is where the failing decks differed:
the pump-current deck at fast, the obuf and iqdet decks at fast, the bias block
alone into the pump's reference diode at fast and the iq trim deck at fast all
stopped at a gmin of 4.905 uS, and the whole top without ``.ic`` at typ at
5.16 uS. Dynamic gmin stepping cannot pass a turning point, and the true gmin
and source stepping that follow started from the NaN state and failed on their
first step. The transient operating point was the last fallback, which is why
the logs ended with "trouble with xbias.xq_unit", the first HBT of the netlist.

We traced the path with ``.option gshunt`` held at values around the fold. The
table is from the first attempt below (xr_start at 200 kOhm) in the pump deck at
fast, code 8 down, where the snap is clean:

======== ========== ======== ========== ===========
gshunt   start_gate drive    bandgap    emitter
======== ========== ======== ========== ===========
7 uS     0.57 V     1.18 V   0.58 V     0.01 mV
5.3 uS   0.71 V     1.20 V   0.70 V     2.2 mV
5.2 uS   0.72 V     1.01 V   0.98 V     170 mV
2 uS     1.30 V     1.11 V   1.24 V     410 mV
======== ========== ======== ========== ===========

The solver's shunt sits on every node, including the internal nodes of each HBT
and PSP device. At a few uS it draws several uA from the diode-connected mirror
node, which xp_sense copies into drive, and several more from the internal base
nodes of the core HBTs. Both hold the core off. The 2 MOhm pull-up of the
start-up lost against the same shunt (start_gate near 0.1 V at 5 uS), so the
start-up was off too, and the core snapped on as the shunt fell. At 200 kOhm
the start-up was still too weak and the snap stayed, between 5.3 and 5.2 uS.
Self-heating only decided on which side of that snap a step landed. With
``selft=0`` on xq_wide alone, or on xq_replica alone, the fast pump deck
passed, and this is why earlier changes moved the failures from deck to deck.

The cure is a start-up that stays stiff while the shunts are large:

- xr_start is 50 kOhm (was 2 MOhm) and xm_start is 10 um by 1 um (was 1 um by
  2 um), so the start-up lifts the base while the core is still held off by the
  shunts, and the core comes on gradually.
- The release branch carries 10 uA (a 1/5 copy into 150 kOhm, was 1/20 into
  600 kOhm) and xm_release is 8 um wide. With 2.5 uA the shunts on the copy
  device's internal nodes kept sense near 1 V down to 0.3 uS. The start-up then
  stayed half on, the core ran overdriven (bandgap 1.44 to 1.63 V) and the whole
  top folded there instead.
- Released, start_gate sits near 0.04 V and xm_start carries nothing measurable,
  so vbn, the unit tail and iref are unchanged to the fourth digit. The block
  draws 0.056 to 0.067 mA more from vdda.

Attempts, all without hints (schematic, corner libraries, runs by hand):

#. xr_start at 200 kOhm alone. The pump decks up at fast, obuf and iqdet at
   fast passed, but the pump deck down at fast still folded at 5.25 uS and the
   pump decks at ss, -40 C and low supplies needed source stepping.
#. Start-up as kept but with the 2.5 uA release branch (xm_release 4 um).
   Every block deck passed by dynamic gmin at the three corners and at ss,
   -40 C, but the whole top with the loop bench's ``.ic`` folded at typ at
   0.29 uS, where the start-up was still half on and the bandgap node sat at
   1.44 to 1.63 V.
#. The kept design above.

Results of the kept design (schematic, no ``.nodeset``, no ``noopiter``). Every
deck that converged did so by dynamic gmin stepping, except the plain op of the
whole top at ss and -40 C, which needed source stepping:

========================================= ======= ======= ======= ============
Deck                                      typ     slow    fast    ss, -40 C
========================================= ======= ======= ======= ============
bias bench (op, ramp, temperature)        yes     yes     yes     yes
bias block into the reference diode, op   yes     yes     yes     yes
pump current, code 8, up and down, op     yes     yes     yes     yes
obuf bench deck, op                       yes     yes     yes     yes
iqdet bench deck, op                      yes     yes     yes     yes
iq trim and measure decks, 2 ns           yes     not run yes     not run
whole top from the loop bench's ``.ic``   yes     yes     yes     no
whole top, op, preset released            no      no      yes     yes
========================================= ======= ======= ======= ============

The ss, -40 C column is at 2.375 V and 1.14 V. At fast and at ss, -40 C the
pump decks at codes 0, 7 and 15 converge as well. The iq decks at typ are
mismatch samples 2 and 4. The whole-top decks run 2 ns after the operating
point.

The iq trim deck at fast is the one iq deck that we could make fail with the
old block (the fold at 4.905 uS). The iq measure decks at fast (codes 45 and
60) and the trim and measure decks of mismatch samples 2 and 4 (kit mismatch
libraries, seed equal to the sample number, as signoff writes them) found their
operating point with the old block and with the new one, so the sample failures
of the earlier signoff run were not reproduced here.

The benches that stopped at fast now run through under signoff (schematic):

========= ===================================================================
Bench     Figures at fast
========= ===================================================================
model     tuning 8.222 to 8.692 GHz, band overlap 34.4 MHz, bandwidth 5.11 MHz,
          peaking 0.85 dB, relock 0.97 us, reference spur -72.4 dBc
iq        range -9.10 and +8.79 deg, trimmed at code 42 to 0.10 deg, duty
          50.0 %
iqdet     gain 13.9 mV/deg, offset -0.036 deg, 0.79 mA
obuf      pin swing 1.71 V
========= ===================================================================

The whole top still folds in three places, none of them in this block. In each,
the bias nodes are settled while other nodes swing between the two gshunt
values on either side of the fold:

- Loop bench form at ss, -40 C and low supplies, at 0.29 uS: the PFD's reset
  path (rm, up and dn move by 0.3 to 0.5 V). The old block fails this deck
  too.
- Plain op at slow, at 0.17 uS: the same PFD nodes.
- Plain op at typ, at 1.09 uS: the TSPC stage (y, c and f1056). The old block
  folded earlier, at its own 5.16 uS.

The bias bench at each corner, before and after (schematic):

========= ===== ====== ====== ======== ======== ======== ==========
Corner    Block vbn    tail   iref     current  start-up iref drift
========= ===== ====== ====== ======== ======== ======== ==========
typ       old   1.0265 248 uA 49.96 uA 0.536 mA 881 ns   0.45 %
typ       new   1.0265 248 uA 49.96 uA 0.592 mA 876 ns   0.45 %
slow      old   0.9455 227 uA 45.73 uA 0.556 mA 864 ns   0.43 %
slow      new   0.9455 227 uA 45.73 uA 0.609 mA 865 ns   0.43 %
fast      old   1.0795 274 uA 55.10 uA 0.559 mA 881 ns   0.67 %
fast      new   1.0795 274 uA 55.10 uA 0.626 mA 872 ns   0.67 %
ss, -40 C new   1.0858 224 uA 45.60 uA 0.520 mA 972 ns   0.43 %
========= ===== ====== ====== ======== ======== ======== ==========

The ss, -40 C line was run by hand at 2.375 V and 1.14 V, the others under
signoff. Ten mismatch samples at typ all start, with iref from 47.7 to 51.3 uA
and at most 1.9% of iref drift.

The vco bench now takes vbn and iref from this block, as the top does, in place
of its own controlled source. Its rows stay met at the three corners, but the
pushing reads -7.0, -8.9 and -5.8 MHz/V at typ, slow and fast, against -6.0,
-7.4 and -5.8 with the fixed vbn, because the block's tail current now follows
the vdda step.
