VCO design failures
===================

Start-up kick through the coil
------------------------------

The first bench started the core with ``.ic`` of 2.55 V and 2.45 V on the tank
nodes. Each coil half is 0.3 nH and 1.6 Ohm to the centre tap at vdda, so the
initial operating point forced 31 mA through the coil and the oscillator began
at full swing instead of growing from the imbalance. We now set the tank nodes
2 mV either side of their DC level (2.496 V at typical, written against vdda so
that it holds at every supply), which still reaches 90% of the final amplitude
in 0.8 ns.

Varactor gain twice the target
------------------------------

The first varactor (w = 10 um, l = 0.5 um per side behind 150 fF) gave about
290 MHz/V, and its gain fell off above 0.575 V because the C-V edge sat near
0.45 V. The small-signal C-V of the sg13_lv_nmos is steep, going from 14 fF to
73 fF within 0.4 V of gate voltage. We shrank the device, raised the replica to
1.08 V to centre the edge in the window, and sized the coupling caps for a gate
swing near 0.35 V, which averages the C-V over most of the window.

Bank gap at the major carries
-----------------------------

With exactly binary caps, every bit below the MSB came out about 0.16 of an
LSB short, because each bit carries a fixed off-state load (switch junctions
and the rppd drain resistors) that does not scale with its weight. The shortfall
added up to a 1.7 step gap between codes 31 and 32. Lengthening the drain
resistors to 40 kOhm made the gap larger, since the longer rppd brings more
substrate capacitance. We kept 10 kOhm and made every cap about 1 um2 larger
than binary. The carries at 16, 32 and 48 are now 13 to 16 MHz, smaller than
the ordinary 17 to 22 MHz steps but with no gap.

Divider input lighter than planned
----------------------------------

The bank was first centred with a 40 fF stand-in for the divider on each side.
The divider's real input (AC-coupled, about 15 fF a side) moved code 0 from
9.11 GHz to 9.27 GHz. The fixed tank cap was raised to 0.38 pF and the bank
caps were trimmed by 6% to bring the span back to 7.82 to 9.12 GHz. A later
change in the divider's input cap moves the span again.

Pushing from the replica
------------------------

Pushing is about -30 MHz/V against a budget of 10 MHz/V, and this is not
fixed. The replica is a diode-connected sg13_lv_nmos at about 0.6 V overdrive
fed from vdda through 27 kOhm, so its voltage follows vdda at about 0.2 V/V and
the varactor sees that as a shift of its fixed terminal. With K_VCO near
170 MHz/V that accounts for nearly all of the pushing. Feeding the replica
from a current that does not depend on vdda (from the bias block, or a tail
unit on vbn mirrored by a pair of sg13_hv_pmos) should remove it, at the cost
of three devices.

Tail saturation and pair V_CE
-----------------------------

The first core held the pair's bases at 0.6 vdda (1.48 V) from a divider of
about 4 kOhm. The tail collectors then sat at 0.62 to 0.70 V against vbn at
1.03 to 1.08 V, so the tails saturated (base-collector 0.38 V forward at fast
DC), and the pair's V_CE was 1.84 V at typical DC and 1.92 V at fast, past the
model's vce_max of 1.6 V.

The pair's peak V_CE is roughly vdda minus the base bias, plus one V_BE, plus
a tenth of the single-ended swing. Meeting 1.6 V at fast needs the bases
within about 0.6 V of vdda, which an npn follower from vdda cannot give. We
kept the centre tap at vdda and now hang the base bias one PMOS V_SG below
vdda:

- A wide sg13_lv_pmos diode (160 um, l = 0.5 um) from vdda carries one unit
  of vbn (0.25 mA), so its V_SG is about 0.5 V and the bias node follows vdda
  one for one. No terminal pair of the PMOS sees more than 0.6 V.
- Each base is fed through 0.5 kOhm from the bias node, whose own DC
  impedance is 0.33 kOhm, so a base sees 0.84 kOhm at DC (about 4 kOhm in the
  first core). The resistors cannot go much lower, because they also load the
  base swing of 0.9 of the tank's. The bias node has 0.6 pF to vdda so the
  bases also follow fast supply steps.
- The sink's collector takes 2 kOhm of rppd to keep its own V_CE under 1.6 V.

The tail node now sits above vbn at every corner. The price is that the pair's
on side is driven a little into saturation at the swing peaks (0.30 V forward
at fast), which limits the amplitude. Lower bases would relieve that but put
V_CE back over 1.6 V at fast.

Peak values over the cycle after start-up, vco bench on the schematic at the
code nearest 8.448 GHz, divider input as load:

============================  =======  =======  =======  ==========  ==========
Figure                        typ      slow     fast     slow, -40C  fast, 125C
============================  =======  =======  =======  ==========  ==========
pair V_CE peak (V)            1.437    1.336    1.484    1.546       1.271
pair V_CB peak (V)            1.127    1.018    1.225    1.164       1.077
pair V_BC, most forward (V)   0.164    0.074    0.304    0.081       0.299
tail V_BC, most forward (V)   -0.106   -0.180   -0.139   0.204       -0.265
varactor gate peak (V)        1.286    1.186    1.306    1.436       1.123
oscillator current (mA)       5.29     4.35     6.12     4.85        5.80
============================  =======  =======  =======  ==========  ==========

The oscillator current follows the rppd corner through vbn, as it does in the
top. The two crossings are the slow corner at -40 C (ss, wcs, vdda 2.375 V) and the
fast corner at 125 C with vdda 2.375 V (ff, bcs). The core starts from the
4 mV imbalance in both, and ngspice reported no SOA breach. The slow and cold
crossing is the tightest case for both rows, because V_BE, vbn and the PMOS
V_SG all rise in the cold while vdda is low.

Replica bias following vdda
---------------------------

The replica diode in the note on pushing above ran at about 0.6 V of
overdrive from vdda through 27 kOhm. It read 1.036, 1.082 and 1.164 V at -40,
27 and 125 C while the varactor's threshold falls with temperature, and it
followed vdda at 0.18 V/V, which gave -30 MHz/V of pushing at typ and -38 at
fast.

The replica now runs near threshold from a current that does not depend on
vdda. A unit tail on vbn sinks 0.25 mA, and a 10:1 sg13_hv_pmos mirror feeds
25 uA into a 10 um by 0.5 um sg13_lv_nmos diode. Its source is lifted to about
0.45 V, the varactor channel's potential in the middle of the window, so the
replica carries the same body effect. The replica follows the varactor's
threshold over process and temperature (its V_GS is 0.43, 0.38 and 0.33 V at
-40, 27 and 125 C).

Pushing with vdda stepped 25 mV either side and vtune held at 0.575 V is
-6.0 MHz/V at typ, -7.4 at slow, -5.8 at fast, -9.1 at slow and cold and
-6.5 at fast and hot (vco bench, schematic). The oscillator alone, with no
divider on the tank, reads +0.6 MHz/V at typ and +1.4 at slow. Nearly all of
the remaining pushing is the divider's input capacitance moving with vdda, so
a change to the divider's clock input moves this figure.

Lock point drift over temperature
---------------------------------

With the replica tracking the threshold, the lock point at a fixed code still
moved 0.16 V from -40 to 125 C (0.57 to 0.74 V at code 33, typical process),
because the rest of the tank loses about 23 MHz over that range. We now
build part of the replica's source resistor from rhigh, whose tempco is
-2300 ppm/C against +170 ppm/C for rppd. The gates then fall by about
0.7 mV/C, which moves the varactor's edge down as the tank drifts.

At code 28, typical process, 8.448 GHz is reached at these tuning voltages
(hand runs of the vco bench's circuit at vdda 2.5 V):

=========  ========
Temp (C)   vtune (V)
=========  ========
-40        0.578
27         0.576
125        0.629
=========  ========

The drift of 0.05 V stays inside vmon's 0.45 to 0.70 V. Note that the
compensation also shifts the varactor's curve against the window between the
corners (next section).

Tuning gain across the window
-----------------------------

The first varactor gave 138 MHz/V at 0.50 V, 189 at 0.575 V and 168 at 0.65 V
at typ, so a gain calibrated at fixed levels missed the gain at lock.

The varactor is an inversion-mode sg13_lv_nmos with rfmode=1 (the kit's
accumulation varicap stops a transient above 50 C). It is now split into two
halves whose C-V edges sit about 0.27 V apart in vtune. Their gates hang on
two taps of the replica, 0.29 V apart, and their sources and drains share the
node that follows vtune. Each half alone gives a broad hump of gain about
0.3 V wide, and the two humps add to a gain that falls gently across the
window. The high half takes a smaller share of the tank swing (3.85 um cap
against 8.1 um of device) so that its gates peak below 1.5 V at slow and cold,
where they sit highest.

K_VCO in MHz/V from central differences of the frequency at 0.40, 0.45, 0.50,
0.575, 0.65, 0.70 and 0.75 V, at the code nearest 8.448 GHz (hand runs of the
vco bench's circuit, schematic):

==========  ======  ======  ======  ======  ======  ============
Corner      0.45 V  0.50 V  0.575 V 0.65 V  0.70 V  span (MHz)
==========  ======  ======  ======  ======  ======  ============
typ, 28     182     167     157     157     149     56.7
slow, 9     188     174     162     142     107     53.8
fast, 50    170     156     144     144     153     53.8
==========  ======  ======  ======  ======  ======  ============

The span is over 0.40 to 0.75 V. The bank's mean step at typ is 19.6 MHz, so
the span covers 2.7 to 2.9 mean steps. At typ the gain stays within +16% and -5% of its value at
0.575 V, which misses the aimed +-15% by a little at 0.45 V at every corner.
At slow it falls to -34% at 0.70 V, because the rhigh lift lowers the edges at
125 C. This is a trade against the drift above: a flatter curve at slow needs
less temperature compensation. The secants printed by the bench (0.45 to
0.575 V and 0.575 to 0.70 V) stay within 10% of the 0.45 to 0.70 V secant at
every corner and crossing.

Bands after the varactor change
-------------------------------

The new varactor and base bias raised code 0 to 9.20 GHz. The fixed tank cap
was raised from 15.9 um to 16.15 um square, which gives these frequencies at
typ (MHz, hand runs of the vco bench's circuit):

======  ========  ========
Code    0.40 V    0.75 V
======  ========  ========
0       9024.6    9092.1
31      8357.0    8412.6
32      8345.5    8401.1
63      7808.3    7854.9
======  ========  ========

The step across the carry from 31 to 32 is 11.5 MHz, against a mean of
19.6 MHz. Code 32 at 0.575 V moves by -4.4% at slow and +5.1% at fast (first
run of the vco bench). Scaled by those, the bottom code reaches about
8.20 GHz at fast and the top code about 8.69 GHz at slow. This is an estimate
until the model bench sweeps the codes at each corner.
