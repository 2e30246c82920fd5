Loop bench failures
===================

Operating point lost with the filter held
-----------------------------------------

The loop bench first set ``.ic`` on all three filter nodes (C1, C2 and C3) at
the measured lock voltage. With the whole top in the deck, ngspice then failed
the operating point in every stepping method and stopped with "timestep too
small". Holding only C2's node (nz) converges, and because no DC current
flows through R2 and R3, C1 and C3 come out within 0.1 mV of it. The bench
now holds nz alone. The direct operating-point iteration also fails on the
whole top, so the decks set ``.option noopiter`` and give the bandgap a
``.nodeset`` near its working point.

Behavioural oscillator stalled the transient
--------------------------------------------

The behavioural stand-in oscillator integrated its phase deviation on a
capacitor and drove the tank through a sine of it. At any tuning voltage away
from the stand-in's centre the transient stopped advancing (13 CPU-minutes
for under 2 ns), which we did not trace further. The real blocks were all in
place by then, so the swap went straight to transistors, and the stand-ins
stay in benches/standins.spice for runs by hand.

Feedback phase depends on the start
-----------------------------------

The bench aligns the reference to the divided clock measured in a probe run
with the pump off. A reference running from t = 0 adds breakpoints during the
dividers' start-up, and a divider that leaves its balanced start on numerical
noise may then settle in another state than in the probe. The reference is
now held low until the dividers have run for 15 ns, so the probe and the loop
run are the same deck until the first reference edge. A lone reference edge
then clears the down pulse that the divided clock has set, so that every
later reference edge pairs with the divided edge after it. The bench checks
that the loop run's divided edges match the probe's before the loop closes.

Pump offset bench without an operating point at slow
----------------------------------------------------

The bench that reads the pump's net charge a cycle (PFD and pump into a held
output, reference and divided clock in phase) found no operating point at
slow, in every stepping method, with or without hints on the PFD's
flip-flops. The PFD's keepers and reset loop leave more than one DC
solution. Started instead from ramped supplies it converges at every corner,
but the charge then moved from -8 fC to +29 fC within 40 cycles at typ. The
bench is now read only where the loop closes (typ), from the operating-point
start that agrees with the loop's own static phase offset, and the PFD's
in-phase behaviour stays open.

Event model lost the first pulse on an early start
--------------------------------------------------

The event-driven model started at t = 0 even when the divided clock came
first. The down pulse that the early divided edge had set was then cleared at
the first reference edge without being integrated, so a -5 ps start lagged by
a cycle and was 24% of its peak away from the exact response (design review,
Review of the first cut, F10). The model now starts at the earlier of the two
first edges and places the first divided edge exactly. Starts of +5 ps and
-5 ps now mirror each other and agree with the linear sampled form within
0.2% of the peak.

Half-period delay in place of the sampling
------------------------------------------

The bandwidth and peaking came from the s-domain loop with half a reference
period of delay, which gives 4.45 MHz at nominal gain where the exact
impulse-sampled loop gives 4.28 MHz (F8 in the same review). The model now
steps the filter over one reference period by its matrix exponential and
reads bandwidth, peaking and the noise transfer from that sampled form. The
model also takes the filter elements at the corner (F7), which the ``model``
bench must measure and pass in.

Oscillator read during its own start-up
---------------------------------------

The search and the lock point were read from 6 ns runs, 3 to 6 ns after the
tank was kicked. A 20 ns run at code 32 and 0.575 V (typ) shows why that is
early: the growing swing pumps charge onto the varactor's channel node
(+16 mV at 1 ns) and gates, which relax through 10 kOhm and 20 kOhm over about
10 ns, and the frequency falls by 3 MHz meanwhile. The two-point K_VCO at 0.525
and 0.625 V took that drift into its difference. The search still reads early
(up to 2.5 MHz high, well inside the 20 MHz code step), but the lock voltage,
the tangent K_VCO and the calibration counts now come from the tuning curve.

Tuning ramp read against vtune
------------------------------

A ramp of vtune over the window is far cheaper than a settled run at each
voltage, but read against the channel voltage alone it gave 159 MHz/V at
0.6 V and 8438.7 MHz at 0.575 V, against 188 MHz/V from settled runs and
8440.9 MHz from the 20 ns run. The gates, held from the replica through
20 kOhm, follow the ramp by up to 50 mV, so the varactor's bias lags the
channel. Averaging a rising and a falling ramp did not remove it. Each point
is now read against the channel less the gates' mean shift from their
operating point, which is the tuning voltage of the same bias in steady
state. Rising and falling points then agree within about 1 MHz, and the curve
gives 8440.9 MHz at 0.575 V.

Model agreement anchored on one period
--------------------------------------

The event model took the oscillator's free-running frequency from a single
divided period just before the loop closed, and the filter voltages at one
instant after it. One picosecond of edge error is 12 mV of tuning voltage
there, about 11% of the excursion. The closed run now keeps the pump off for
nine divided edges after the dividers have started, and the model takes its
frequency over those eight periods and the filter voltages averaged over the
same window, with vtune held.

The oscillator with two varactor halves, each with its own replica, moved the
two groups of gates by up to 150 mV and 100 mV during the ramp. Taking their
plain mean left a fit residual of 1.8 MHz and a negative tangent near 0.45 V
at typ. The bench now weights the two groups' shifts and keeps the weight
with the smallest residual (0.27 MHz at typ), and the curve gives 8445.4 MHz
at 0.575 V against 8445.1 MHz at the end of a 20 ns run held there.

Relock run off the tuning curve
-------------------------------

The first pump pulse after a relock lifts C1 by about 0.5 V, past the end of
the tuning ramp, where the fitted polynomial ran off and the event model
stopped producing divided edges. The curve now goes on along its end tangent
outside the fitted range.

Operating-point hints dropped
-----------------------------

With the repaired bias block, the oscillator deck, the pump offset deck and
the whole top find their operating point without ``.option noopiter`` and
without the ``.nodeset`` on the bandgap at typ and slow, so the decks no
longer carry them. At fast the whole top (code 32, pump code 7, C2 held at
0.6 V) finds no operating point with or without them, and neither does the
pump's current deck (bias and pump alone) at pump code 10 and 0.556 V. Both
stop in source stepping, so the fault is left with the bias and pump blocks.

Closed transistor loop too slow for a corner
--------------------------------------------

The whole transistor top costs about 23.5 ms a time step at 2.37 ps, so the
440 ns closed run would take about 73 CPU-minutes a corner. The bench now
settles the loop with the PFD, pump, filter, vmon and bias on transistors and
a behavioural oscillator and divider chain fitted at the corner, and checks
the count and the sign of the correction over ten reference cycles on the
whole transistor top started in lock.

Pump enabled just before the loop closed
----------------------------------------

The first settling run enabled the pump 2 ns before its first reference edge,
with the divided clock 95 ps late. The filter lost about 60 fC a cycle, and
vtune fell by 80 mV in four cycles while the phase error grew. A pump deck
with a 1 ns up pulse at code 8 (typ) shows the cause: the up side delivers
130 fC 5 ns after cp_en, 287 fC after 15 ns and 594 fC after 39 ns, because
its reference and cascode gates start from the rails. The down side is
ready at once. The settling run now enables the pump at the operating point,
where the PFD rests with up and dn low, and the transistor run keeps the
pump on from the start with the preset holding C1 and C2 until the loop
closes. With the pump on from the start the same settling run pumps up and
the phase error falls from 95 ps to 42 ps in 15 cycles. Any sequence that
enables the pump shortly before it closes the loop will see the same weak
up current for about 30 ns.

Lone reference edge set an up pulse
-----------------------------------

The transistor run first sent a lone reference edge before the ten cycles to
clear the down pulse that the divided clock had set, as the earlier closed
run did. The present PFD lets its down state decay while the reference is held
low, so the lone edge set an up pulse that lasted to the next divided edge.
About 0.7 pC reached the filter after the preset was released, and the
correction charge of 1639 fC over ten cycles (typ) was mostly that pulse. The
bench now sends no lone edge.

Settling run slower than the model
----------------------------------

At typ the settling run gives 137 ppm (lock_ppm), 14.7 ps of drift over the
last 64 cycles and a model agreement of 28.6%. The phase error overshoots to
-38 ps at 150 ns and creeps to a static -22 ps by 440 ns, while the event
model settles by about 200 ns. The filter gains about 43 fC a cycle over the
first eight cycles for errors of 95 ps to 78 ps, so the pump's charge does not
follow I_CP times the error as the model assumes. The static -22 ps also
needs about 12 fC a cycle from somewhere other than the 1.1 fC offset that the
held-output pump deck measures. This is one attempt, and the rows stay open
until the pump's pulse charge into the filter is understood.

Model blind to the filter's loads and the pump's charge into the filter
-----------------------------------------------------------------------

With the pump's enable and dummy buffer repaired (pump failure notes), the
800 ns settling run at typ gave 13.4 ppm, a drift of 2.20 ps and an agreement
of 31.7%. The model took the pump's in-phase charge from a held node
(+1.2 fC) and the filter from its five elements alone, and three things were
missing.

- Into the filter itself the in-phase charge is +7.0 fC at typ. A run of the
  settling deck with the oscillator held at a fixed 15 ps phase error showed
  the pump giving -1.4 fC a cycle into the filter, where a held node took
  -7.5 fC. The static phase of -16 ps in the settling run is this charge.
- The PFD and pump give 1.02 (up) and 1.01 (down) of the held current times
  the error at 47 ps (typ). Into a held node the figures were 1.04 and 1.00 at
  95 ps, and before the dummy buffer was repaired 0.95 and 0.85.
- The pump output, the preset switches, vmon and the tuning port add 213 fF
  to C1 and 402 fF to C3 at typ. The transistor loop's vtune rose 10 mV behind
  the model's in the first cycles for this reason, and not because the pump
  gave less charge. Reading the charge a cycle from the capacitor voltages
  made the same error look like a pump that lagged the phase error by about
  three cycles.

On the same settling waves the agreement became 22.1% with the charge into
the filter and the gains, and 14.1% with the loads as well. The
characterisation now measures all three at the corner (loop model notes).

Drift row marginal at 800 ns
----------------------------

The model alone, started like the settling run at typ, drifts by 1.87 ps over
the last 64 of 212 cycles (800 ns) with the filter's in-phase charge, and by
1.62 ps with none. The creep is the loop's own slow settling through R2 and
C2 (0.5 us), so a 2 ps limit at 800 ns leaves no margin for the transistors.
At 1 us the model gives 1.21 ps, and the settling run now spans 1 us.

Ten closed cycles start off the lock voltage
--------------------------------------------

The ten closed cycles on the whole top start with vtune 163 mV below the lock
voltage at typ and 286 mV below it at slow (v_release_offset_mv). During the
preset the reference is held low while the divided clock runs, so the PFD
holds dn high, and the preset holds C1 and C2 at vpre with the select at 0
(0.575 V), not at the lock voltage. When the preset is released 1.3 ns before
the first reference edge, that dn pulse puts about 0.7 pC into the free
filter, and C1 falls to 0.26 V at typ. The count and the sign still pass, but
the correction charge (1.2 pC at typ) is mostly the recovery from this pulse.
Releasing the preset just after the first reference edge has cleared the PFD,
one reference cycle more, and a preset select nearest the lock voltage would
start the cycles in lock. This is not done yet.

Results of the two-run form at every corner
-------------------------------------------

The runs below are the loop bench run by hand at each corner with a 1 us
settling run (schematic). The first column is the 800 ns settling run at typ
before the pump and model repairs. CPU is by hand on the shared machine and
includes the kit's .lib load in every deck.

.. list-table::
   :header-rows: 1

   * - Figure (run)
     - typ, before (800 ns)
     - typ
     - slow
     - fast
   * - lock_ppm (settling)
     - 14.8
     - 7.58
     - 6.50
     - 11.7
   * - phase_drift_ps (settling)
     - 2.72
     - 1.57
     - 1.32
     - 0.97
   * - step_error_pct (settling against the model)
     - 28.6
     - 15.2
     - 10.5
     - 13.1
   * - static_phase_ps (settling)
     - -18
     - -17.1
     - -18.8
     - -8.9
   * - count_error (ten closed cycles)
     -
     - 0
     - 0
     - 0
   * - correction_sign (ten closed cycles)
     -
     - +1
     - +1
     - +1
   * - swing_vpp (ten closed cycles), V
     -
     - 1.685
     - 1.611
     - 1.695
   * - power_mw (ten closed cycles)
     -
     - 62.8
     - 54.7
     - 73.5
   * - CPU-seconds, whole bench
     - about 2160
     - 1507
     - 1526
     - 1847

Under ``signoff sim`` at typ the bench took 1518 CPU-seconds (25 minutes) on
the same loaded machine, and the fast corner takes longer still. That is above
the 20 minutes a corner we aimed for, and the three corners together would
take over an hour, so CI closes the loop at typ only. Cutting the settling step from 10 ps to
20 ps and 25 ps, and the closed cycles to 40 steps an oscillator cycle, took
19% of the time points out of the closed cycles, but the CPU-seconds on the
loaded machine did not fall with them.
