Varactor gate noise
===================

The varactor's gates are biased from the two taps of its replica, each gate
through 5 kOhm of rppd. The taps sit at about 18 kOhm (low half) and 31 kOhm
(high half) to ground. The replica's 25 uA feed current and its resistors are
noisy, and whatever noise reaches the gates changes the varactor's capacitance,
so it appears as frequency modulation of the tank. Each tap now carries 5 pF of
cap_cmim to vss, which puts the corner of each tap near 1 MHz.

The figures below are estimates from simulated device noise and simulated
sensitivities. ngspice has no periodic noise analysis, so the oscillator's own
noise (pair, tails, coil) is not in them, and they give only the share that
comes through the gates.

Method
------

Every run is on the vco bench's circuit (bias block, oscillator, coil and the
quadrature divider as load) at slow (ss, 125 C, res, cap and hbt wcs, vdda
2.375 V, vdd 1.14 V), at code 12, the code nearest 8.448 GHz there, with vtune
held at 0.575 V. All were run by hand on the schematic.

- Gate sensitivity. Three transient runs read the frequency over 13 cycles
  after 2.5 ns, first as built, then with 10 mV added in series between each
  tap and its gate resistors. The low half gives -121 MHz/V and the high half
  -28 MHz/V (both gates of a half moved together).
- Noise. One ``.noise`` run at the operating point, with the output taken as
  the sum of each gate's voltage times half its group's sensitivity (linear
  controlled sources in the noise deck only). The result is the frequency
  noise density in Hz/rtHz, with the correlation between the two taps and the
  separate noise of each gate resistor kept.
- Phase noise. L(f) = S_f / (2 f^2), with S_f the one-sided frequency noise
  power density, at the oscillator (8.448 GHz). At I, after the divide by 2,
  every figure is 6 dB lower.

Results
-------

Noise density at the nodes (nV/rtHz, slow, hand runs of ``.noise``):

=================  =======  =======  =======  ==================
Node               100 kHz  1 MHz    10 MHz   Decoupling
=================  =======  =======  =======  ==================
low tap            97       68       49       none
high tap           142      103      75       none
low tap            95       31       4.2      5 pF
high tap           139      47       6.7      5 pF
low gate           96       33       12       5 pF
high gate          140      48       13       5 pF
=================  =======  =======  =======  ==================

Share of the gate noise in the oscillator's phase noise at 1 MHz offset (slow,
estimate):

==========================  ==============  ==============
Decoupling on each tap      S_f (Hz/rtHz)   L (dBc/Hz)
==========================  ==============  ==============
none                        11.1            -102.1
5 pF (as built)             5.0             -109.0
10 pF                       2.9             -113.9
20 pF                       1.7             -118.5
==========================  ==============  ==============

The 10 and 20 pF rows change only those two capacitors. At 100 kHz the share is
-79 to -81 dBc/Hz in every case, because the capacitors act only above about
1 MHz and the taps' noise rises toward low offsets. Inside the loop's bandwidth
(4.4 to 5.2 MHz in the model bench) the loop suppresses the oscillator's noise,
so the closed-loop jitter feels these terms mostly near and above the bandwidth.

At 1 MHz, with 5 pF, the frequency noise power comes from:

- the bias block, through vbn and the replica's unit tail, 48 % (its resistors,
  HBTs and PMOS mirror)
- the replica's 10:1 feed transistor (xp_feed, channel and gate noise), 27 %
- the replica's own resistors (rppd and rhigh), 15 %
- the replica's unit tail and PMOS diode, 6 %
- the gate resistors, 4 %, and the replica's NMOS diode, 2 %

With 5 pF the gate share alone (-109 dBc/Hz) is above the -112 dBc/Hz that
mahiq architecture (Blocks and ports) sets for the whole oscillator at slow. Twenty pF on each tap would bring it
to -118.5 dBc/Hz for about 0.027 mm2 of cap_cmim, and a quieter feed (a lower
transconductance in xp_feed, with its diode scaled to match) would act on the
largest single term. Neither is built.
