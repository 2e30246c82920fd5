c2c design failures
===================

Slow thick-oxide mirrors
------------------------

The first cut works, but c2c takes about 305 ps of the 352 ps from an input
edge to its output, against a half period of 473 ps at 1.056 GHz. The
sg13_hv_pmos diodes need W = 20 um to keep their V_SG near 1.2 V, so each
diode node carries about 100 fF, and 0.25 mA slews it over 0.4 V. The diode
that turns off then settles in weak inversion for most of the half period.
This is not fixed in the first cut and must be checked at the slow corner.
A 50 uA bleed on each diode node gained only 34 ps for 0.2 mA more on vdda,
and a resistive-feedback inverter on the difference node gained 26 ps,
because the mirror currents themselves ramp slowly.

Thin-oxide mirror with thick-oxide cascodes
-------------------------------------------

To speed the mirrors up we tried sg13_lv_pmos diodes and mirrors with
sg13_hv_pmos cascodes, their gates at vdd/2, to keep the thin-oxide drains
within 1.5 V. The delay fell by 55 ps, but the supply sensitivity of div4 and
c2c together rose from -0.011 to -0.057 ps/mV. The thin-oxide mirror output
sees a V_SD that follows vdda one for one, and its channel-length modulation
moves the mirrored current. We kept the thick-oxide mirror, whose longer
channel holds the current against vdda.

Current over its budget
-----------------------

c2c draws 0.70 mA at typ, 0.65 mA at slow and 0.79 mA at fast from vdda,
and 0.16 to 0.21 mA from vdd, against the 0.5 mA planned (div4 bench,
schematic). The followers take 0.2 mA and the thick-oxide mirrors carry the
pair's 0.25 mA into the difference node a second time. A smaller tail would
slow the mirrors further, so the block is left as it is.
