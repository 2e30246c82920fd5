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

Pushing at slow and cold
------------------------

The vco bench at slow and cold (ss, -40 C, vdda 2.375 V, vdd 1.14 V) gave
-26.1 MHz/V of pushing at code 9 against 10 MHz/V. The -9.1 MHz/V in the note
on the replica above was run before the bias block's output stage changed. We
split the figure by feeding one part at a time from a vdda source that does not
step (hand runs of the bench's own deck at slow and cold, schematic, circuits of
commit abde268):

=========================================================  ===============
Condition                                                  Pushing (MHz/V)
=========================================================  ===============
as in the bench                                            -26.1
divider on a held vdda                                     -25.9
no divider                                                 -25.8
bias block on a held vdda (vbn held everywhere)            -9.3
bias block and divider on a held vdda                      -9.1
bias block held, no divider                                -3.0
replica's unit tail alone on a held vbn                    -8.6
oscillator's tails alone on a held vbn                     -20.5
bias block and replica mirror held, divider as load        -7.2
bias block and replica mirror held, 15 fF and 4 kOhm load  -0.4
=========================================================  ===============

The runs without a divider sit at code 10, the others at code 9. Two causes
show.

- The bias block. At ss and -40 C, vbn followed vdda at 43 mV/V between 2.35
  and 2.40 V. The tail output xp_tail drives the replica's follower, whose base
  sits one V_BE above vbn (1.94 V), while its source sits 0.25 V below vdda
  behind its degeneration. At 2.35 V it had 0.175 V across and was out of
  saturation, and its current rose 0.9 % over those 50 mV. The oscillator's
  replica takes its 25 uA from a unit tail on vbn, and its taps (about 0.5 V of
  that current times the replica's resistors) moved with it. At tt and 125 C
  the follower's base sits at 1.61 V and vbn moved by less than 1 mV/V.
- The oscillator under the divider's load. With the bias block and the
  replica's mirror held, the divider still added about 7 MHz/V that a linear
  load of the same size does not. The tail node swung 0.29 V peak to peak at
  twice the carrier and rode on vdda.

Fix in the bias block. The four degenerated PMOS outputs are four times wider
at the same 0.25 V of degeneration, which lowers their V_SG and saturation
voltage, so xp_tail stays saturated at 2.35 V. vbn then follows vdda at
5.2 mV/V at ss and -40 C, and the first-cut oscillator gave -11.7 MHz/V there.
At exactly four times its width the tail output carried 0.16 % more current at
typ than before, which lifted every vpre level by about 1 mV. It is 794 um
wide, which holds the typical tail current at 248.3 uA as before. Bias bench
on the schematic after the change:

====== ====== ======= ======= ======= ========== ==========
Corner vbn    tail    iref    current start-up   iref drift
====== ====== ======= ======= ======= ========== ==========
typ    1.0265 248 uA  50.0 uA 0.59 mA 906 ns     0.41 %
slow   0.9456 227 uA  45.8 uA 0.61 mA 905 ns     0.45 %
fast   1.0794 274 uA  55.1 uA 0.63 mA 915 ns     0.63 %
====== ====== ======= ======= ======= ========== ==========

The vpre bench, which runs on the bias block, moved as follows (level error,
before and after): typ 4.09 and 4.42 mV, slow 9.45 and 4.03 mV, fast 11.30 and
11.10 mV. That bench also runs the slow corner's supplies at -40 C, where the
old tail output left saturation.

Fix in the oscillator. A capacitor from the tail node to vss holds the
emitters still at twice the carrier. Its size was swept at slow and cold, code
9, with the bias block and the replica's mirror held and the tails still at ten
units a side (hand runs):

=========  ===============  ===============
Tail cap   Frequency shift  Pushing (MHz/V)
=========  ===============  ===============
none       0                -7.2
50 fF      +87 MHz          -4.2
120 fF     +75 MHz          +9.8
210 fF     -46 MHz          +5.2
470 fF     -177 MHz         +1.2
1 pF       -221 MHz         0.0
=========  ===============  ===============

Between 50 and 210 fF the frequency and the pushing swung back and forth, so we
took 1 pF, well past that range. The capacitor also raised the swing by 24 %
at the same current. We then made these changes:

- The tails went from ten to eight units a side (4 mA), which brings the swing
  back to its old value.
- The pair's peak V_CE rose to 1.59 V at slow and cold, because the tail no
  longer lifts with the swing peaks. The base PMOS is twice as wide (V_SG about
  0.45 V), which raises the bases and brings the peak back to 1.55 V.
- Code 32 at 0.575 V fell by 150 to 250 MHz, more at fast than at slow. The
  fixed tank capacitor went from 16.15 um to 15.55 um square.

The model bench's rows moved as follows (before from the clean-clone CI run of
commit a814d12, after from signoff sim of the model bench on these circuits,
schematic):

============================  ===============  ===============  ===============
Row                           typ              slow             fast
============================  ===============  ===============  ===============
searched code                 28, 28           10, 12           51, 48
bands cover, low end (GHz)    8.209, 8.199     8.217, 8.215     8.222, 8.221
bands cover, high end (GHz)   8.681, 8.684     8.699, 8.707     8.692, 8.683
smallest overlap (MHz)        29.5, 30.6       31.6, 32.3       34.3, 27.6
bandwidth (MHz)               5.09, 4.83       4.20, 4.42       5.05, 5.16
peaking (dB)                  0.90, 0.89       0.88, 0.91       0.96, 0.95
relock (us)                   0.94, 0.94       0.88, 0.88       0.97, 0.94
reference spur (dBc)          -74.1, -73.9     -72.8, -72.1     -75.3, -75.2
supply ripple at I (ps)       1.40, 0.86       1.40, 0.86       1.49, 0.61
============================  ===============  ===============  ===============

The bench's code estimate from code 32 and a nominal 19 MHz step landed two
codes off at slow (lock point 0.35 V). It now runs a second short run at the
estimate and corrects it with the local step.

Figures of the vco bench after both fixes (signoff run of a configuration
holding only the vco rows, schematic, code nearest 8.448 GHz, vdda stepped
25 mV either side for pushing):

============================  ======  ======  ======  ==========  ==========
Figure                        typ     slow    fast    slow, cold  fast, hot
============================  ======  ======  ======  ==========  ==========
code                          28      12      48      11          50
lock point estimate (V)       0.618   0.619   0.556   0.604       0.595
K_VCO, 0.45 to 0.70 V (MHz/V) 167     164     157     195         135
pushing (MHz/V)               -2.2    -2.1    -1.9    -5.7        -2.7
pair V_CE peak (V)            1.437   1.346   1.472   1.554       1.254
tail V_BC, most forward (V)   -0.308  -0.327  -0.369  +0.014      -0.469
pair V_BC, most forward (V)   0.251   0.178   0.356   0.136       0.365
oscillator current (mA)       4.50    4.11    4.98    4.07        4.97
============================  ======  ======  ======  ==========  ==========

Before the fixes the same rows read -7.0, -8.9, -5.8, -26.1 and -6.5 MHz/V of
pushing, with 5.45, 4.98, 6.01, 4.89 and 6.01 mA. The pair is driven a little
further into saturation at fast (0.36 V forward against 0.29 V), which no row
limits.

K_VCO in MHz/V after both fixes, from central differences of the frequency at
0.40, 0.45, 0.50, 0.575, 0.65, 0.70 and 0.75 V at the code the bench picks
(hand runs of the vco bench's circuit, schematic):

==========  ======  ======  ======  ======  ======  ============
Corner      0.45 V  0.50 V  0.575 V 0.65 V  0.70 V  span (MHz)
==========  ======  ======  ======  ======  ======  ============
typ, 28     177     173     166     161     151     57.6
slow, 12    187     178     164     150     134     56.7
fast, 48    158     156     154     158     153     54.2
==========  ======  ======  ======  ======  ======  ============

At slow the gain still falls to -18 % of its value at 0.575 V by 0.70 V (it was
-34 %), so the aim of +-15 % is met at typ and fast only.

Varactor gate bias undecoupled
------------------------------

The replica's two taps sat at about 18 and 31 kOhm with nothing else on them.
Their noise reached the gates at 58 to 102 nV/rtHz, and in the model bench's
7 ns tuning ramp the gates moved with the channel by up to 150 mV, so the
tuning curve read against the channel less the gate shift ended near 0.66 V.
Each tap now has 5 pF of cap_cmim to vss. Their noise and its share of the
phase noise are in the note on varactor gate noise. The model bench's tuning
curve at the searched code now spans 0.355 to 0.763 V at typ (code 28), 0.355
to 0.760 V at slow (code 12) and 0.356 to 0.769 V at fast (code 48), past both
ends of the 0.40 to 0.75 V window (signoff sim of the model bench, schematic).

Thin-oxide devices unguarded
----------------------------

The kit sets SWSOA = 0, so ngspice never reports a MOS over-voltage. The bank
switches and the base PMOS had no row, and the varactor's row read only its
gates against ground (1.447 V at slow and cold). The vco bench now reads, over the cycle after start-up,
the largest voltage between any two terminals of each thin-oxide group: the
varactor and its replica diode, the six bank switches (each on or off as the
code sets it) and the base PMOS. Each is an own row held to 1.5 V at every
corner and at both crossings (signoff run of a configuration holding only the
vco rows, schematic):

============================  ======  ======  ======  ==========  ==========
Group, peak (V)               typ     slow    fast    slow, cold  fast, hot
============================  ======  ======  ======  ==========  ==========
varactor and replica          1.308   1.268   1.310   1.441       1.148
bank switches                 1.304   1.214   1.399   1.229       1.248
base PMOS                     0.443   0.427   0.428   0.510       0.341
============================  ======  ======  ======  ==========  ==========

The bank switches peak at fast, where the gates of the switches that are on
sit at 1.26 V. A planted bug with the drain resistors of bit 3 returned to vdda
in place of vss reads far above 1.5 V on the bank row in the bench's tests, and
leaves the other two rows below it.
