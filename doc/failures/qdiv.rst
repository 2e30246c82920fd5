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

Results
-------

qdiv bench under signoff (schematic, bias block from the work tree, obuf, div4
and qload as loads, the detector inputs as 30 fF). The clock is 8.448 GHz with
0.5 V on each side behind 50 Ohm. Skews are from differential zero crossings,
rising and falling edges averaged, over three output periods after 3 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - slow, -40 C
   * - skew_low_deg / skew_high_deg (divider)
     - -10.43 / +10.15
     - -14.42 / +14.03
     - -8.48 / +8.26
     - -10.41 / +10.21
   * - pin_skew_low_deg / pin_skew_high_deg
     - -13.67 / +13.19
     - -21.31 / +20.63
     - -9.48 / +9.12
     - -13.51 / +13.05
   * - skew_mid_deg
     - -0.011
     - -0.027
     - -0.011
     - +0.010
   * - duty_pct
     - 49.999
     - 49.994
     - 50.001
     - 49.998
   * - tail_vce_min_v / tail_vce_max_v
     - 0.842 / 0.898
     - 0.765 / 0.831
     - 0.931 / 0.980
     - 0.679 / 0.726
   * - vbc_max_v
     - -0.024
     - -0.030
     - -0.060
     - +0.202
   * - i_qdiv_ma
     - 4.43
     - 3.93
     - 5.06
     - 3.81
   * - cpu_s
     - 35.6
     - 40.8
     - 41.0
     - 33.5

A code step is 0.16 degrees at the divider and 0.21 degrees at the pins at
typ, and 0.33 degrees at the pins at slow. The slow-and-cold run is ``signoff
sim signoff/mahiq.toml qdiv --corner slow --at temp=-40``. None of these runs
reported a V_CE or thin-oxide breach with warn=1. The fast corner at 125 C
and vdda 2.375 V (``--corner fast --at temp=125 --at vdda=2.375``) gives
-14.75 / +14.27 degrees at the pins, tail V_CE of 0.80 V or more and the tails
0.08 V reverse from base to collector.

The iq bench's range run, by hand with the detector and comparator in place of
the 30 fF, gives -13.20 / +12.72 degrees at typ, -21.01 / +20.33 at slow and
-9.10 / +8.79 at fast at the pins (schematic, 143 to 190 CPU-seconds a
corner). This agrees with the qdiv bench within 0.4 degrees.

The division check at the ends of the oscillator's raw span is run by hand,
because it would add about 20 CPU-seconds a corner. It is the same deck with
the clock at 7.4 or 9.6 GHz and codes 0 and 127. Every case divides by
exactly 2 (output period times input frequency between 1.99999 and 2.00003).

.. list-table::
   :header-rows: 1

   * - Clock
     - typ
     - slow
     - fast
     - slow, -40 C
   * - 7.4 GHz, pin skew at codes 0 / 127
     - -12.0 / +11.6
     - -18.9 / +18.3
     - -8.3 / +8.0
     - -11.8 / +11.4
   * - 9.6 GHz, pin skew at codes 0 / 127
     - -15.5 / +15.0
     - -24.1 / +23.3
     - -10.9 / +10.5
     - -15.4 / +14.9

Residual stress on devices other than the tails, from the same deck probed at
code 0 (hand runs):

- The cascodes are up to 0.47 V forward from base to collector at slow and
  cold, and 0.44 V at fast, for a moment when the hold pair with 1.5 mA turns.
  They are not tails, and their V_CE stays at 0.46 V or more.
- The clock devices are up to 0.39 V forward from base to collector at the
  clock peak, because their bases swing 0.4 V above vdda.
- At code 0 the Q pins swing 1.22 V differential peak-to-peak at slow, just
  above the buffer's 1.2 V, because the Q latch then holds only 0.15 V.
