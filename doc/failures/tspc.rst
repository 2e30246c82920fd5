TSPC and static divider design failures
=======================================

None so far. Both dividers worked as first sized at the typical corner, and
the TSPC stage starts dividing from a supply ramp with the clock already
running.

Slow corner with the converter's edge
-------------------------------------

The block bench now drives the TSPC stage from the two output inverters of
c2c at their own sizes, with the static divider and the PFD's fb input as
the load, and sweeps the clock over 1.056, 1.3 and 2.0 GHz. Both dividers
divide with full swing up to the top of the sweep at every corner, so no
change was needed.

====== ============================ ============ ============
Corner highest divided clock        tspc at      sdiv at
                                    1.056 GHz    1.056 GHz
====== ============================ ============ ============
typ    2.0 GHz (top of the sweep)   21 uA        12 uA
slow   2.0 GHz (top of the sweep)   20 uA        11 uA
fast   2.0 GHz (top of the sweep)   23 uA        13 uA
====== ============================ ============ ============

At the slow and cold crossing (ss, -40 C, 1.14 V, run by hand) both dividers
also divide up to 2.0 GHz.

Floating node at DC
-------------------

With the clock held high and x low, y is held only by the off devices xp3 and
xn2, and with the clock held low qb is held only by xp4 and xn4. Once the PFD
rests in reset without a reference (see the PFD note), the whole top in the
loop bench's form at ss, -40 C and low supplies runs dynamic gmin stepping down
to 1e-12 S, and then the last Newton solve without the shunt fails. The clock
from c2c is high there. A weak pull-down on y alone lets that deck converge.

No DC path was kept, because each one we tried slowed the stage by more than
2%. The delay is the mean of the rising and falling output edges from the
clock edge before them, at 1056 MHz in the tspc bench at typical:

========================================== ======== ======== ===============
Design                                     delay    idd      top, ss, -40 C
========================================== ======== ======== ===============
unchanged                                  106.6 ps 21.3 uA  no
pull-up on y, pull-downs on x and qb,      128.7 ps 28.7 uA  yes
0.15 um by 10 um each
pull-down on y, 0.15 um by 10 um           116.5 ps 25.1 uA  yes
pull-down on y through two minimum         110.7 ps 22.1 uA  not run
devices gated by qb and the clock
========================================== ======== ======== ===============

The first two rows are from signoff, the others by hand. The top runs are
schematic, by hand, with no hints. The long devices load their node with
channel capacitance wherever it sits near their source rail, which is on the
critical edge for y. The gated pair adds little load, but at a rising clock
with qb still high it pulls on y until qb falls. The toggle rate stays at the
top of the bench's sweep (2.0 GHz) in every row.
