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
