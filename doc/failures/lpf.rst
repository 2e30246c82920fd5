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

Preset switches and buffer at slow
----------------------------------

The lpf bench now runs under signoff at every corner. At slow the preset
switches measure 71 Ohm at worst over 0.40 to 0.80 V against the 50 Ohm of
the plan, and C2 is still 5.1 mV from the buffer's output at the end of the
100 ns preset (0.15 mV at typ, under 0.01 mV at fast). Both come from the
thin-oxide switches and the vpre buffer at ss, 125 C and 1.14 V. They are not
mended yet and have no rows.

=========== =============== ================
Corner      worst switch    C2 at 100 ns
            resistance      from vpre
=========== =============== ================
typ         47 Ohm          0.15 mV
slow        71 Ohm          5.1 mV
fast        27 Ohm          0.01 mV
=========== =============== ================

At the slow and cold crossing (ss, wcs, -40 C, 1.14 V, run by hand) the
preset fails outright. The switches measure 330 Ohm at worst and C2 ends the
100 ns preset 44 mV from vpre. The thin-oxide switches run out of gate drive
at 1.14 V with the cold threshold, so a wider switch alone will not reach
50 Ohm there. Switches with a boosted gate or from vdda are the likely fix.

Preset switches still thin-oxide
--------------------------------

With the new vpre buffer the lpf bench gives these C2 errors at the end of
the preset from 0.95 V to 0.575 V (schematic). The switches are unchanged.

=========== =============== ================
Corner      worst switch    C2 at 100 ns
            resistance      from vpre
=========== =============== ================
typ         47 Ohm          0.08 mV
slow        71 Ohm          1.2 mV
fast        27 Ohm          0.002 mV
slow, -40 C 330 Ohm         0.55 mV
=========== =============== ================

The switches still miss 50 Ohm at slow and at the slow and cold crossing.
Thick-oxide switches with their gates driven from vdda would mend both, but
lpf has no vdda port. Adding one changes the lpf instance in the analog top
and in every deck that builds the filter, so the switches are left as they
are until the port list is changed.
