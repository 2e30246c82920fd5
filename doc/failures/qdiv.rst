qdiv design failures
====================

Trim range short at the first sizing
------------------------------------

The first bench cut had 1 mA latch tails, 230 Ohm loads and a 0.5 mA DAC, and
with obuf, div4 and qload as loads it read -6.0 and +5.2 degrees at codes 0
and 127. The skew that a steered current buys grows with the latch's RC and
with the share of the tail that is steered. That share is capped near 0.6,
because the current added to a hold pair also adds to that latch's swing, and
both latches must stay within 0.25 to 0.4 V at every code. The tails were cut
to 0.75 mA and the loads raised to 300 Ohm, keeping the 0.5 mA DAC. The range
is now -8.5 to +8.6 degrees with 0.25 to 0.40 V of swing.

Mid-code skew from vbn ripple
-----------------------------

At code 64 the skew settled at -0.19 degrees, although ideal equal currents
put into the cascodes gave 0.01 degrees, and the 64 to 63 split of the DAC
should give about +0.1. The latch tails couple their collector swing at twice
the clock frequency into vbn through Cbc, and the testbench's diode-connected
vbn moved by 97 mV peak-to-peak. The DAC cells carried that ripple into the
hold pairs, with a different phase on the nmos and pmos sides. A 1 pF
cap_cmim on vbn and 0.5 pF on clock_bias inside qdiv brought the ripple to
4 mV and the mid-code skew to +0.04 degrees.

Corrector range short at fast
-----------------------------

The iq bench gave +-6.5 degrees at the pins at typ but only +-4.4 at fast
(schematic). Two effects compound. The skew a steered current buys scales with
the latch time constant, and R_L*C_L at fast falls to about 0.7 of typ (rppd
0.90, HBT cje 0.83). The buffer also passed only about three quarters of the
divider's skew to its pins. With the first cut's swing limits the DAC could not
be made larger, so the range had to come from a new latch (next section).

In the new latch the DAC adds to the hold tail, which the clock devices take
away during track. The corrector therefore changes only the hold swing, and a
latch that held a larger swing needs longer to cross zero when it tracks
again. The tails are 0.75 mA (track) and 0.5 mA (hold), and the DAC steers
1 mA over 7 bits. At mid code each hold pair carries 1 mA, and at the ends
1.5 mA and 0.5 mA. We found that the buffer now adds to the divider's skew
rather than removing part of it, because the latch with the larger hold swing
also drives its buffer harder. The pins see about 1.3 times the divider's skew
at typ and 1.1 times at fast.

An early sizing with 0.25 mA hold tails and the same DAC gave +-34 degrees at
the pins at typ for +-13 at the divider. The weak latch held only 37 mV, which
distorted its output. Raising the hold tails to 0.5 mA fixed that and still
leaves 2.5 degrees of margin at fast.

Tails saturate at slow and cold
-------------------------------

The first cut stacked the load, the latch pairs, the clock pair and the tail.
The tail collector sat at vdda - 2 V_BE - 0.36 V, which is 0.47 V at typ and
about 0.15 V at vdda 2.375 V and -40 C, where V_BE is 0.93 V at 0.75 mA. A
tail must also keep its base-collector junction within 0.3 V of forward bias,
so its collector has to stay above vbn - 0.3 V (0.79 V at slow and cold). With
a clock pair in the stack this needs clock bases at 1.72 V under collectors at
1.45 V, which no clock swing survives. Lowering the tail degeneration gains
0.15 V and is not enough.

The clock devices were moved beside the latch pairs. Each pair has its own
tail, and a clock device on the pair's emitters takes that tail current while
its base is above vdda, the latch high level. The clock inputs are biased at
vdda through 5.3 kOhm. The tail collector is then one V_BE below vdda, which is
too high at fast. With 0.4 V of clock above vdda the tail would see 1.95 V from
collector to emitter against the 1.6 V limit. A cascode above every tail takes
that swing. Its base sits 0.58 V below vdda, set by two unit tail currents in
an rppd of 2.9 unit degenerations, so the drop tracks the tails over the
corners. The tail collector then sits at vdda - 0.58 V - V_BE.

The latch outputs keep the first cut's levels (high at vdda, 300 Ohm loads),
so div4, qload and the buffers see the common mode they were designed for. We
tried a common drop of 0.4 V below vdda for the latch supply first. It gave
the tails room without cascodes, but div4's input followers then passed 1.6 V
from collector to emitter at typ.

Corrector cells and the operating point
---------------------------------------

Three DAC arrangements failed before the present one:

- npn cells on vbn behind MOS switches and cascodes, as in the first cut,
  would saturate at slow and cold by arithmetic, because the switch node sits
  near 0.5 V there.
- npn cells switched in their emitter legs leave the off cell's emitter
  floating. With the bias block the operating point was then not found at
  slow and fast with code 0 or 127.
- nmos cells fed from an npn reference through an hv pmos mirror also lost the
  operating point at fast.

The cells are now nmos mirrors (L 1 um, binary fingers) whose gate is set by
0.25 mA from vdda through 8 kOhm of rppd. Each cell is steered by a pair of
nmos switches into the master or slave hold tail below the cascodes. That node
stays between 0.85 V and 1.2 V over the corners, so the thin-oxide switches
never see more than 1.5 V, and no node floats. One extra finger is tied to the
master, so that code 64 splits the current exactly in half. Every operating
point at typ, slow, fast and slow-and-cold, for codes 0, 64 and 127, is now
found without gmin stepping.

Mid-code skew and load balance
------------------------------

The first runs of the new bench read -0.65 degrees at code 64, even with qload
in place of div4 on I. The bench's start-up kick hung 2 fF on each I output
only. With the same 2 fF on every output the mid-code skew is -0.01 degrees at
typ. The skew moves by about 0.3 degrees for each fF added to both I wires,
so the drawn layout must route I and Q alike.

Cascodes forward from base to collector
---------------------------------------

Once the tail rows took in the cascodes, the cascodes read 0.40 V forward from
base to collector at typ, 0.44 V at fast and 0.47 V at slow and -40 C (qdiv
bench, signoff sim, schematic, tails on vbn). Their bases sat 0.58 V below
vdda, set by a current in an rppd. A latch pair with 1.5 mA at -40 C needs
about 0.98 V from base to emitter, and while the latch regenerates its higher
base sits 0.05 V below vdda. The cascode base could not come down, because the
tails were already 0.20 V forward at slow and cold. Summed, the two junctions
needed 0.67 V there against the 0.6 V that two 0.3 V limits allow.

The tails now take their base from a local diode with 50 mV of degeneration,
where vbn carries 0.2 V. An hv pmos mirror feeds that diode the current of a
unit tail copied on vbn, so the tail currents still follow the bias block. The
stack sits 0.16 V lower, the cascode drop went up to 0.81 V, and the hold
cascodes, which carry up to 1.5 mA, went from two to four units. The first
mirror (hv pmos 40/2 um) needed 1.58 V from source to gate at slow and cold,
which left the copy on vbn 0.29 V forward. At 200/2 um it is 0.16 V reverse.
qdiv draws 0.47 mA more.

.. list-table::
   :header-rows: 1

   * - V_BC, most forward (V)
     - typ
     - fast
     - slow, -40 C
   * - tails, before
     - -0.024
     - -0.060
     - +0.202
   * - cascodes, before
     - +0.402
     - +0.443
     - +0.468
   * - tails, now
     - +0.007
     - -0.014
     - +0.229
   * - cascodes, now
     - +0.179
     - +0.214
     - +0.253

I/Q error read on the fundamental
---------------------------------

The bench now reads the I/Q error from the fundamentals of differential I and
Q over whole periods, as the specification's row does, through the function
that the iq bench uses. At the code ends the divider outputs move about three
times as far on the fundamental as on the mean of their rising and falling
edges (-33.3 / +32.4 degrees against -10.6 / +10.3 at typ, from the waves of
the results below). The latch with the larger hold current holds a larger
swing than it tracks, which shifts the weight of each half period. The pins,
behind the limiting buffer, read -16.9 / +16.2 degrees against -13.9 / +13.4 on
edges. At mid code both latches carry the same currents, and the two readings
agree within 0.04 degrees at every corner.

Results
-------

qdiv bench, ``signoff sim`` at commit 12451f5 (schematic, bias block from the
work tree, obuf, div4 and qload as loads, the detector inputs as 30 fF). The
clock is 8.448 GHz with 0.5 V on each side behind 50 Ohm. Each run pins the
temperature of its corner (``--at temp=27`` at typ), and slow and -40 C is
``--corner slow --at temp=-40``. Skews are on the fundamental over the whole I
periods after 3 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - slow, -40 C
   * - skew_low_deg / skew_high_deg (divider)
     - -33.26 / +32.39
     - -38.01 / +36.97
     - -32.82 / +32.00
     - -30.86 / +30.07
   * - pin_skew_low_deg / pin_skew_high_deg
     - -16.90 / +16.23
     - -28.16 / +27.21
     - -10.95 / +10.45
     - -16.30 / +15.71
   * - skew_mid_deg
     - -0.019
     - -0.028
     - -0.011
     - -0.018
   * - duty_pct
     - 49.999
     - 49.994
     - 50.001
     - 49.998
   * - tail_vce_min_v (tails / cascodes)
     - 0.811 / 0.659
     - 0.765 / 0.630
     - 0.886 / 0.676
     - 0.653 / 0.642
   * - tail_vce_max_v
     - 1.224
     - 1.125
     - 1.372
     - 1.129
   * - vbc_max_v (tails / cascodes)
     - +0.007 / +0.179
     - -0.032 / +0.126
     - -0.014 / +0.214
     - +0.229 / +0.253
   * - i_qdiv_ma
     - 4.90
     - 4.28
     - 5.63
     - 4.22
   * - cpu_s
     - 39.7
     - 42.5
     - 41.0
     - 40.6

cpu_s is ngspice's elapsed time, read while the machine ran eight jobs. Runs
of the same circuit with a window one clock period shorter read 23.5 to 26.6 s
on a lighter load. None of these runs reported an HBT breach with warn=1, and
the thin-oxide devices report none under the kit's settings. The runs at
125 C print vmax warnings of the rppd model for resistors in qdiv, div4, qload
and bias, as the circuit before the tail bias change did in the same run. The
fast corner at 125 C and vdda 2.375 V
(``--corner fast --at temp=125 --at vdda=2.375``) gives -19.77 / +19.01 degrees
at the pins, -0.004 degrees at mid code, V_CE from 0.66 to 1.18 V and every
tail and cascode within 0.08 V forward from base to collector.

The iq bench at typ with the same circuit (``signoff sim signoff/mahiq.toml iq
--corner typ --samples 0``) reads -13.41 / +12.93 degrees at the pins on rising
edges, as that bench still reads its range, and trims the planted skew to
0.11 degrees with a duty cycle of 50.0 % (564.7 CPU-seconds).

The division check at the ends of the oscillator's raw span is run by hand,
because it would add about 50 CPU-seconds a corner. It is the same deck with
``--at fin=7.4e9`` or ``--at fin=9.6e9``. Every case divides by exactly 2: the
input frequency over the mean frequency of I, Q and the I pins after 3 ns lies
between 1.99988 and 2.00014 at all three codes.

.. list-table::
   :header-rows: 1

   * - Clock
     - typ
     - slow
     - fast
     - slow, -40 C
   * - 7.4 GHz, pin skew at codes 0 / 127
     - -15.7 / +15.0
     - -26.6 / +25.7
     - -10.0 / +9.5
     - -15.0 / +14.4
   * - 7.4 GHz, skew_mid_deg
     - -0.019
     - -0.028
     - -0.012
     - -0.018
   * - 9.6 GHz, pin skew at codes 0 / 127
     - -18.3 / +17.6
     - -30.1 / +29.1
     - -12.1 / +11.5
     - -17.9 / +17.3
   * - 9.6 GHz, skew_mid_deg
     - -0.018
     - -0.032
     - -0.011
     - -0.018

Residual stress on devices outside the rows, from the deck of the earlier
circuit probed at code 0 by hand and not rerun since the tail bias changed:

- The clock devices are up to 0.39 V forward from base to collector at the
  clock peak, because their bases swing 0.4 V above vdda.
- At code 0 the Q pins swing 1.22 V differential peak-to-peak at slow, just
  above the buffer's 1.2 V, because the Q latch then holds only 0.15 V.
