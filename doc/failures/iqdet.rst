I/Q detector design failures
============================

Comparator kickback on a resistive level shift
----------------------------------------------

The first level shift was a 20.6 kOhm resistor from each sum node into a
50 uA npn13G2 sink, with 25 fF across the outputs. It worked into a 5 fF
stand-in, but with the comparator's netlist in the bench its input pair
kicked the outputs between 0.36 V and 1.61 V at every clock edge. That put
more than 1.5 V on the comparator's thin-oxide gates and drove the sinks
into saturation. The outputs are now driven by sg13_hv_nmos source followers
at 100 uA into 1 pF a side. The kick is about 55 mV in common mode and
6.5 mV differential, and has decayed to 0.4 mV at the next decision. An
npn13G2 follower was not used because its V_CE on vdda would be about 1.8 V.

Output common mode high
-----------------------

The first cut put the outputs at 0.79 V instead of 0.7 V, because the tails
and sinks run about 10% below nominal from the bench's loaded vbn. The
shift resistor was lengthened before the followers replaced it. With the
followers the common mode is 0.70 V, and it now depends on the follower's
gate-source voltage, which moves with temperature and process.
