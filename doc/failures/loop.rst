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

Since the bias and PFD repairs (Operating-point hints dropped, below) the whole
top finds its operating point with all three nodes held, by dynamic gmin
stepping, at typ, slow and fast, and the ten closed cycles now start that way
(Ten cycles started from the settling run).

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

Preset dragged by the divided clock
-----------------------------------

After the PFD was changed to rest in reset while the reference is quiet, the
ten closed cycles still started with vtune 54 mV below the lock voltage at typ
(v_release_offset_mv = -53.8). The waves of that run show why. While the
reference is held low, the PFD's down side follows the high half of the
divided clock, so the pump, enabled from the start, sinks about half its
current on average. The vpre buffer and the preset switches give way under
that load, and C2 sat 28 mV and C1 up to 50 mV below the 0.575 V level during
the whole hold. The level itself was 12 mV below the lock voltage, and the
release came 1.3 ns before the first reference edge, from that dragged state.

The closed cycles now run in one deck. The transient stops at 12 ns, the
control script reads the divided period on two edges after 4 ns, places the
reference 30 ps ahead of the next divided edge (``alter`` on a pulse source)
and resumes. The preset is held for three reference edges, with the PFD and
pump in balance, and is released mid-cycle, where neither pulse is active.
The preset select is the level nearest the lock voltage at the run's step
(next section). At typ the first counted edge then found vtune 12 mV above
that voltage and the divided clock 33 ps late, and at slow 6 mV and 33 ps.
While the preset held, the divided clock ran 276 ppm slow at typ and 330 ppm
slow at slow (start_ppm), where the 54 mV start stood for about 1000 ppm.

At fast the same run started 39 mV high and 214 ppm fast. C2 rose through
the hold to 0.622 V at select 1 (0.600 V nominal), and opening the preset
switches lifted C1 by a further 28 mV and vtune by 14 mV. The bench now reads
vpre's output on its own operating point at the nominal level and both
neighbours, and holds the select whose output is nearest the lock voltage.
That output is 0.609 V at select 1 and 0.583 V at select 0 (fast), so the
choice did not change at any corner, and the start at fast is still about
40 mV high. In the whole top vpre ends the hold 13 mV above its own
operating point at fast and 9 mV below it at slow. We have not traced why,
and the lift at the release is the preset path's own charge, so both stay
with the vpre and lpf blocks.

The first divided period after the start can be 30 ps long, so a period read
on the first two edges put the reference 43 ps off and gave the wrong
correction sign at typ. Breakpoints of a source altered at a stop are not
honoured, which a small deck with a 1 ns largest step showed. The closed
cycles take steps under 3 ps against 50 ps edges, so the edges are resolved
all the same. ngspice prints "Too many iterations without convergence" at the
first stop of the whole top. The waves run on across it without a break.

Oscillator slower at the closed cycles' step
--------------------------------------------

With the filter at the searched lock voltage, the divided clock ran about
730 ppm slow over the closed cycles at typ. The trapezoidal rule lengthens a
lossless tank's period by about (pi/n)^2/3 at n steps a cycle, which is 0.205%
at the 40 steps of the closed cycles against 0.131% at the 50 steps of the
tuning curve, a difference of 737 ppm. On the whole top the loop therefore
locks about 40 mV above the searched lock voltage. The bench takes the lock
voltage at the run's step from the tuning curve (top_lock_v), carried on along
its end tangent where it must, and presets the level nearest it.

A coarser step would move that voltage further. At 32 steps it would be about
100 mV above the searched one, beyond the top preset level (0.75 V) at slow,
so the closed cycles keep 40 steps an oscillator cycle.

Model bench CPU
---------------

In the clean-clone CI run the model bench took 550, 623 and 704
CPU-seconds at typ, slow and fast, and the filter fault runs it once more
at typ. The loop bench pays for the same characterisation (about 260
CPU-seconds at typ). Every deck the bench starts now prints its CPU time as
``note: cpu NAME SECONDS``. The table gives them for two ``signoff sim``
runs at typ on the shared machine, before and after the changes below. The
characterisation that both benches run fell from 297 to 209 CPU-seconds of
it. The
same deck varies by up to 30% between runs on that machine (the 0.40 V band
run took 45 s in one run and 63 s in another), so the figures are a guide
and not a measurement to the second.

.. list-table:: Model bench CPU at typ (schematic, ``signoff sim``, CPU-seconds)
   :header-rows: 1

   * - Part
     - before
     - after
   * - search, six oscillator runs
     - 107
     - 59
   * - tuning ramp
     - 80
     - 69
   * - held pump currents
     - 14
     - 10
   * - pump charge into the filter, three runs
     - 101
     - 72
   * - filter, filter node loads
     - 7
     - 7
   * - bands, two oscillator runs
     - 168
     - 125
   * - reference spur
     - 33
     - 6
   * - pushing, two oscillator runs
     - 48
     - 40
   * - divider and buffer delays
     - 29
     - 26
   * - Python (relock, fits, model)
     - 21
     - 14
   * - whole bench
     - 607
     - 427

An oscillator run costs 3.6 to 4.4 CPU-seconds a nanosecond and about
2.5 s to load. Every step is held to 50 steps an oscillator cycle, and
device evaluation takes most of each step (3.5 Newton iterations of 2.3 ms).
The time therefore goes with the simulated nanoseconds, and these were cut
where the readings allowed it.

We kept the following:

- The search runs are read from 1.5 to 2.2 ns after the kick (3 to 4 ns
  before). The start-up drift then reads 0.6 to 0.9 MHz higher. On the
  recorded frequencies of the three corners the estimated band codes stay the
  same for any shift above -1.25 MHz, and the choice of k or k + 1 has at least
  2.4 MHz in hand.
- The band runs start reading at 1.5 ns. A switch of bank bits 0 to 2 alone is
  read 0.15 to 0.65 ns after it. A carry into bit 3 or above, and the code after
  a carry into bit 4 or above, keep 0.25 to 0.95 ns.
- The three pump charge runs take steps of up to 40 ps (20 ps before). By hand
  at typ this moved the late charge from 33.57 to 33.73 fC and the in-phase
  charge from 6.48 to 6.60 fC. Loosening reltol to 1e-3 at 20 ps gave the same
  charge within 0.02 fC and saved only 5%.
- The spur deck runs 5 reference periods at 20 ps steps (8 at 5 ps). By hand
  at typ that read -76.69 dBc against -76.79 dBc, in 7 s against 34 s.
- The held pump currents come from one deck with an up pump and a down pump,
  which alters the code bits between operating points, and each code is kept
  once measured. The currents agree with one deck a code to the last digit
  printed. A deck with a pump pair for each code took as long as separate
  decks, because every copy needs gmin stepping.
- Relock evaluates the tuning curve as a plain Horner function, which took
  its six event-model runs from 14 to about 8 CPU-seconds with the same
  result.

These trials were rejected:

- Shorter runs throughout (search and band runs read after 1.5 ns, bands
  0.15 ns settle and 0.45 ns read, the ramp started at 1.5 ns with 5 ns ramps
  and a 0.5 ns hold). At typ a band window held only three edges at code 23,
  and at slow the curve reached only 8.4444 GHz, short of the target.
- The search in two switched runs (the seven trial codes of the upper three
  bits, then the eight codes above them) and every band code read 0.15 to
  0.65 ns after its switch. This took 394 and 463 CPU-seconds at typ and fast.
  The switching transients moved the readings, though. After the carry from
  31 to 32, code 32 read 11.7 and 27.5 MHz low at the two window ends, and the
  band overlap at typ fell from 29.0 to 1.35 MHz. At fast the carry into 48
  read 13 MHz low and the overlap fell from 34.4 to 21.6 MHz. The coarse
  search codes read up to 9 MHz low after their large switches, which added
  code 17 to the bands and raised cover_high by 22 MHz.
- Pushing runs started at 1.0 ns with 1.0 ns reads (typ). The settled
  pushing read -7.61 MHz/V against -8.40, and the fast pushing -30.8 and
  -18.4 MHz/V (0.6 and 0.4 ns after the swap) against -34.4.
- A ramp started at 2 ns with 6 ns ramps and a 1 ns hold. At slow the curve
  ended at 8.4475 GHz, below the target, and at fast it ended at 0.643 V.
  Note that the curve, read against the channel less the gates' shift, ends
  at 0.66 V at every corner today, although vtune reaches 0.80 V. Above that
  it is the end tangent, and the lock voltage at slow (0.645 V) is 18 mV from
  the end.
- The delay deck with 2.5 ns of settling (typ). The feedback step read
  -0.322 ps against -0.201 ps and the buffer step -0.031 ps against -0.004 ps.
- A search run at 40 steps an oscillator cycle read 8440.86 MHz against
  8446.65 MHz at 50 steps, the trapezoidal rule's frequency warping, for 15%
  less CPU. reltol 2e-3 took as many iterations as the default.

The figures that moved, against the clean-clone CI run, are below with the
tolerance we hold them to. The filter, the lock code and voltage, K_VCO, the
calibration, cover_low and relock came out the same to the
digits printed, because the filter and ramp decks are unchanged. So did the
measured pushing and the delay steps. The pump charge's step moved the pump
gains by up to 1.1%, which is within the 1.6% that the charge runs' own step
and reltol were found to move them. The ends of the lock span follow the largest
code step, so a band reading that moves by 0.3 MHz moves them by about 2 mV,
and the gain at the span's end moves with the steep K_VCO there.

.. list-table:: Model bench, before / after (schematic, ``signoff sim``)
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - tolerance
   * - search_offset_mhz
     - 0.59 / 1.44
     - 0.33 / 0.97
     - 0.62 / 1.42
     - 0 to +1.5 MHz
   * - i_cp_ua (loop_gain, bandwidth_mhz alike)
     - 569.1 / 570.1
     - 532.7 / 538.6
     - 643.6 / 638.1
     - 1.5%
   * - bandwidth_mhz
     - 5.087 / 5.095
     - 4.161 / 4.202
     - 5.088 / 5.046
     - 1.5%
   * - cover_high_ghz
     - 8.6805 / 8.6814
     - 8.6982 / 8.6990
     - 8.6916 / 8.6924
     - 1 MHz
   * - band_overlap_mhz
     - 28.96 / 29.53
     - 31.62 / 31.62
     - 34.41 / 34.34
     - 1 MHz
   * - span_high_v
     - 0.6605 / 0.6605
     - 0.6628 / 0.6628
     - 0.6451 / 0.6473
     - 3 mV
   * - gain_low
     - 0.9050 / 0.9066
     - 0.6545 / 0.6618
     - 1.0963 / 1.0712
     - 3%
   * - ref_spur_dbc
     - -74.16 / -74.07
     - -72.86 / -72.82
     - -75.54 / -75.29
     - 0.5 dB
   * - ripple_pp_ps
     - 1.402 / 1.401
     - 1.409 / 1.403
     - 1.485 / 1.487
     - 1%
   * - cpu_s
     - 550 / 427
     - 623 / 461
     - 704 / 505
     -

Every row of the model bench is still met at the three corners. With the
filter fault's patch applied to a copy of the schematic, the bench gave
2.63 MHz and 1.96 dB at typ by hand, so the fault is still caught.

The bench still takes 7 to 8.4 CPU-minutes a corner on the
loaded machine, against the 5 that its share allows. Going further would
change what the bench measures. The band runs are the largest part, and
their readings near a carry move by megahertz with the read window. The
ramp cannot be shortened without losing the lock voltage at slow, and the
pushing and delay readings move by 10 to 60% with their windows. Fewer band
codes, band ends estimated from the searched code, or a lighter load on the
tank would each cut a large part, and none of them was taken.

Loop bench CPU at every corner
------------------------------

The bench took 1509 CPU-seconds at typ in the clean-clone CI run (settling run
435, phase probe and ten closed cycles 823, with 32172 time points between
them), and 25 to 31 CPU-minutes a corner by hand, so CI closed the loop at typ
only. The trials below were each measured on one corner of the loaded shared
machine, by hand unless noted, and the closed-cycle trials start from the
same characterisation.

.. list-table::
   :header-rows: 1

   * - Trial (corner)
     - Figures
     - CPU-seconds
     - Kept
   * - one deck for the closed cycles, period from the first two divided edges (typ)
     - count 0, sign -1, probe error -13 ps, 21016 points
     - 648
     - no, the first divided period is long
   * - one deck, period read after 4 ns, preset at the run's lock voltage (typ)
     - count 0, sign +1, probe error 33 ps, swing 1.685 V, power 62.6 mW, 21633 points
     - 750
     - yes
   * - the same (slow)
     - count 0, sign +1, probe error 33 ps, swing 1.611 V, power 54.4 mW, 21324 points
     - 654
     - yes
   * - the same (fast)
     - count 0, sign +1, probe error 28 ps, swing 1.695 V, power 73.4 mW
     - 809
     - yes, with vpre's output read
   * - settling run at 50 ps steps in place of 25 ps (typ)
     - lock 51.5 ppm, drift 8.0 ps, agreement 15.6%, 27288 points
     - 394
     - no
   * - closed cycles at 32 steps an oscillator cycle
     - not run, the lock voltage at that step lies above the top preset level at slow
     -
     -

The single deck takes a third of the time points out of the closed cycles.
Its CPU-seconds fell by less, because the cost of a time point rose from about
26 ms in the CI run to 30 to 38 ms with more runs sharing the machine. With
50 ps steps the settling run held its static phase until about 800 ns and
then crept by 8 ps, and its CPU fell by only a tenth, because each larger step
took more Newton iterations. It keeps 25 ps steps and its 1 us span, which the
drift row needs.

The figures below are from ``signoff sim`` runs of the loop bench with these
changes, one a corner, on the schematics. The CPU-seconds of one deck moved by
up to a fifth between runs with the load on the machine. An earlier typ run
of the same closed cycles took 1319 CPU-seconds in all.

.. list-table::
   :header-rows: 1

   * - Figure (run)
     - typ
     - slow
     - fast
   * - lock_ppm (settling)
     - 7.46
     - 6.18
     - 6.92
   * - phase_drift_ps (settling)
     - 1.50
     - 1.28
     - 1.32
   * - step_error_pct (settling against the model)
     - 15.3
     - 11.0
     - 13.0
   * - static_phase_ps (settling)
     - -16.9
     - -18.9
     - -9.0
   * - count_error (ten closed cycles)
     - 0
     - 0
     - 0
   * - correction_sign (ten closed cycles)
     - +1
     - +1
     - +1
   * - correction_fc (ten closed cycles)
     - 319
     - 469
     - 222
   * - probe_error_ps (ten closed cycles)
     - 32.8
     - 33.0
     - 27.6
   * - top_lock_v, V
     - 0.629
     - 0.703
     - 0.597
   * - preset_level
     - 2
     - 5
     - 1
   * - preset_v, V
     - 0.627
     - 0.702
     - 0.609
   * - v_release_offset_mv
     - +12.2
     - +6.2
     - +39.0
   * - start_ppm
     - -276
     - -329
     - +214
   * - swing_vpp (ten closed cycles), V
     - 1.685
     - 1.611
     - 1.694
   * - power_mw (ten closed cycles)
     - 62.6
     - 54.4
     - 73.4
   * - CPU-seconds, whole bench
     - 1456
     - 1299
     - 1653

The bench now takes 22 to 28 CPU-minutes a corner on the loaded machine,
against the 18 we aimed for. Three things were tried on the CPU (one deck,
the settling step, and the closed-cycle step by analysis), and only the first
was kept. The settling run (430 to 470 CPU-seconds) and the ten closed cycles
(650 to 930) are what remains.

Calibration went on after a flat gain count
-------------------------------------------

The model's calibration took pump code 15 when the two gain counts did not
differ, and the bench carried on, where the sequencer goes to FAILED with
cal_fail set and leaves the pump table alone. A stopped or unresponsive
varactor would then have shown a normal relock and bandwidth at the top code.
The model bench now calibrates with ``calibrate_levels``, which fails on a
search residual of more than 4 counts and on a count difference of 0 or less,
as the sequencer does, keeps the reset code, and the bench prints
``cal_fail = 1`` and exits 1. Run: the model tests with a flat and a falling
count, and the bench's exit code on cal_fail.

Relock judged from small starting phases
----------------------------------------

The relock row took the worst of starting phases of -0.4 to +0.4 of a period
with the pump as constant currents and the preset at the nominal level, and
gave 0.94, 0.88 and 0.97 us at typ, slow and fast. Starts of -0.99 to +0.99,
the pump's output characteristic, its in-phase charge and vpre's own level
give 1.58, 1.76 and 1.48 us, all at +0.99 of a period, where the long up pulse
drives C1 toward vdd and the pump's up side clips. The row is still met.
Run: model bench at the three corners (schematic).

Ripple relaxation fitted at one corner
--------------------------------------

The pushing part of the ripple took the fast pushing 0.8 to 2.3 ns after the
swap and let it relax with 15 ns, fitted once from a 48 ns run at typ, at
every corner. At slow the fast pushing read -9.18 MHz/V in that window,
close to the settled figure, because the excess there rises over several
nanoseconds, so the short window missed most of it. The bench now reads the
excess over 12 ns after the swap, fits its time constant at the corner and
gives the exponential the area it has. The ripple figure moved from 1.40,
1.40 and 1.49 ps to 1.76, 2.12 and 1.37 ps (typ, slow, fast), with time
constants of 13.5, 15.8 and 10.0 ns. Run: model bench at the three corners,
and two 25 ns pushing runs by hand at each corner (schematic).

Calibration window spent by its own terms
-----------------------------------------

With every count emulated at both of its possible readings, the calibration
leaves loop gains of 0.840 to 1.099 at typ, 0.844 to 1.109 at slow and 0.845
to 1.033 at fast (pump at 150 + 50 k uA), against the 0.85 to 1.13 the plan
sets. The low
end falls near the top of the lock span, where K_VCO drops by a fifth over
30 mV and the secant's centre can sit 24 mV below lock, with its upper level
past the end of the tuning curve. Ideal preset levels leave the window at
typ and slow as well, so vpre's rows get no positive limit from it there.
This is not mended. The bandwidth and peaking rows over the lock span are
met at every corner with the pump's own currents, and the fix belongs to the
varactor's linearity or the pump step (vco-linearity in signoff/pending).
Run: model bench at the three corners (schematic).

Message at the first stop
-------------------------

ngspice printed "doAnalyses: Too many iterations without convergence" at the
first stop of the whole-top transient, where the reference is placed, and
"pause requested" at the second. The waves ran on across the stop without a
break. The message is left over from the operating point. The whole top needs
dynamic gmin stepping, and the Newton runs that fail inside it leave their
message behind, which ngspice then prints at the next pause in place of its
own. We checked this by hand at typ (schematic). A 20 ps run of the whole top
with a stop at 20 ps printed the message, and so did the same run with
``.option noopiter``, whose operating point goes straight to gmin stepping.
The stand-in deck of the stop test, whose operating point needs no stepping,
prints "pause requested" at both stops. The message is a leftover and not a
failed time point, so nothing in the bench changed.

Ten cycles started from the settling run
----------------------------------------

The ten closed cycles started from the preset select nearest the lock voltage
and ran 276 ppm slow at typ, 329 ppm slow at slow and 214 ppm fast at fast
while the preset held (start_ppm). vpre's levels are 25 mV apart and stray by
up to 23 mV, the divided clock dragged the preset while the reference was
quiet, and the switches lifted vtune at release, so part of the correction's
sign was the start's (design review, Review of the logic, model and corners,
L5).

The cycles now start from the settling run's end state, moved to the top's own
lock voltage, with ``.ic`` on C1, C2 and C3. The preset stays released and the
pump stays off while the oscillator starts and the reference is placed, so the
filter holds its start. The pump is enabled mid-cycle after two reference
edges, and ``start_ppm`` reads the divided clock over those edges. The preset
level decks went with the preset. Three cuts were run (schematic,
``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Cut
     - typ
     - slow
     - fast
   * - end state read 20 ps before the last reference edge, moved along the
       tuning curve by the trapezoidal shift
     - +79.8 ppm
     -
     -
   * - end state as the mean over the last eight periods, the same move
     - +41.4 ppm
     - +360 ppm
     - +82.1 ppm
   * - the same, with the top's lock voltage from a held oscillator run
     - +14.7 ppm
     - +59.2 ppm
     - +36.4 ppm

Read 20 ps before a reference edge, C1 and C3 sit at the bottom of their ripple
and rose toward C2 once the pump was off. Their mean over whole periods is the
voltage they hold with the pump off. At slow the divided clock ran a steady
357 to 362 ppm fast over the whole hold. The top's lock voltage there lies
58 mV above the searched one, beyond the end of the fitted curve (near
0.66 V), and on the curve's end tangent that is 107 MHz/V on average where
the top has about 154. A run of the loaded oscillator held at that voltage at
40 steps a cycle read +322 ppm over 9 to 14 ns, where the whole top, with
vtune about 1 mV higher, read +357 to +362, so the loaded oscillator stands
for the top's tank. The bench now runs it at every
corner and takes the top's lock voltage on the secant through its point and
the searched lock point. It costs 42 to 57 CPU-seconds a corner.

What is left of ``start_ppm`` is the settling run's unfinished slow tail (C2
ends 1.5 to 3.5 mV above C1 and C3, and they follow it while the pump is off)
and the oscillator's own start, which still drifts down by about 20 ppm over
the hold. The count is 0 and the correction +1 at every corner, with 250 to
300 fC of charge against the 30 ps error.

Loop bench at every corner in CI
--------------------------------

The loop bench took 1429 CPU-seconds at typ in CI (characterisation about 220,
settling run 491, ten cycles 716), so CI closed it at typ only (design review,
Review of the logic, model and corners, L6). The changes for every corner, each
run at one corner with ``signoff sim``:

- The ten cycles start in lock, so the divided clock's phase is read on one
  edge after 4 ns and the reference period stands for the divided one. The
  transient stops at 8 ns in place of 12 ns, the pump is enabled after two
  reference edges in place of the preset's three, and the three preset level
  decks are gone. The cycles take about 19000 time points against 21600.
- The held oscillator run adds 14 ns of the loaded oscillator at 40 steps a
  cycle.
- The characterisation is what the two runs use (filter, search, tuning ramp,
  calibration, pump currents and charge, node loads), which the loop bench
  already ran. The model bench's bands, lock span, relock, spur and ripple runs
  were never part of it.
- The settling run keeps 1 us, because the drift row reads the last 64
  reference cycles (Drift row marginal at 800 ns) and it reads 1.50, 1.28 and
  1.32 ps at 1 us.

The three corners took 1205, 1196 and 1326 CPU-seconds (62.1 CPU-minutes) with
the machine's 8 cores loaded, against the plan's 50. An earlier cut at typ took
853 CPU-seconds on a less loaded machine. The settling run (400 to 450) and the
ten cycles (510 to 630) are what remains, and neither was cut further:

- A settling run with fewer points needs a larger step, and 50 ps steps let
  the phase creep by 8 ps (Loop bench CPU at every corner).
- Starting the settling run with C2 offset from C1 and C3 removes most of the
  slow tail. In the event model with values near typ (570 uA, 160 MHz/V, the
  typ node loads and in-phase charge), C2 10 mV below the others left 0.14 ps
  of drift over the last 64 of 132 cycles (500 ns), against 2.51 ps with all
  three equal. That is a start the preset cannot make and not the phase step
  that the model agreement is judged on, so it was not taken.
- One quiet reference edge in place of two would leave a single divided edge
  to read ``start_ppm`` on, and the drift of the oscillator's start is larger
  there.


Pushing relaxation with a decoupled gate bias
---------------------------------------------

Once the varactor's gate-bias taps carried 5 pF each, the model bench stopped at
typ with "the excess pushing does not relax within 1 to 300 ns of the swap". The
excess after the supply swap is now a spike of -78 MHz/V that swings through
zero within 2.5 ns, followed by a slow part of about -5 MHz/V from the gate-bias
nodes. The fit started at the spike's peak, so no single time constant matched
both. The fit now starts at the peak after the last window of the other sign,
which gives 33 ns and -7.9 MHz/V of excess at typ on the same windows (pushing
runs by hand at code 28 and 0.628 V, schematic). A known-answer test with such
a spike holds it.
