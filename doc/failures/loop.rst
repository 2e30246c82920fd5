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
