div4 design failures
====================

Tail kickback on vbn
--------------------

With vbn made in the testbench from 250 uA into a diode-connected unit tail,
vbn moved between 0.989 and 1.043 V while the divider ran. The base-collector
capacitance of the six latch tails couples their collector steps, which
repeat at the 4.224 GHz clock, into a node of roughly 1 kOhm. A 1 pF cap_cmim
from vbn to vss was added inside div4, and the ripple fell to about 2 mV
peak-to-peak. The bias block should not rely on this capacitor alone,
because c2c and qload hang on the same net.

No operating point with vdda moved
----------------------------------

The first supply-sensitivity bench ran div4 and c2c at vdda 2.475 and
2.525 V, each from its own operating point, and the bias block's bandgap
found none at either. The ripple measurement now starts at nominal vdda and
steps the supply inside the run (down 5 mV after 0.5 ns, then up 10 mV),
which is also the shape of the square ripple. The cause stays in the bias
block.

Current over its budget
-----------------------

div4 draws 2.09 mA at typ, 1.96 mA at slow and 2.36 mA at fast from vdda
against the 2 mA planned (div4 bench, schematic). The latch tails take
1.5 mA and the two follower stages another 0.6 mA, so the block was over its
budget as drawn. It is not changed, because the followers set the falling
clock slew and the power row has room (64 of 100 mW planned).
