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
