Loop filter and preset design failures
======================================

Preset switches above 50 Ohm at mid-range
-----------------------------------------

Transmission gates of 40 um n-channel and 80 um p-channel measured 97 Ohm
with vpre at 0.575 V, where neither device has much overdrive and the
n-channel device also carries body effect. Both devices were widened to 90 um
and 180 um, giving 47 Ohm at worst over vpre 0.40 to 0.80 V.

Preset buffer slew-limited into C2
----------------------------------

The first vpre buffer had a 500 uA tail and a 50 um input pair. With the
output near 0.95 V the pair pushed the tail device to 0.07 V across it, so
the tail delivered about 250 uA and C2 was still 54 mV away from 0.575 V at
the end of the 100 ns preset. A 200 um input pair keeps the tail in
saturation, and the tail was raised to 550 uA. C2 now settles within 1 mV by
100 ns.
