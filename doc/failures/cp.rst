Charge pump design failures
===========================

Up cascode in triode at the top of the window
---------------------------------------------

With 16 um p-channel steering switches the up switch dropped 0.14 V at
500 uA with vout at 0.75 V, and the up cascode was left with 0.09 V across it.
The up current fell with vout and the up and down currents differed by 4.1%
over 0.40 to 0.75 V. The switches were widened to 48 um (up) and 24 um (down),
the mirror devices were widened to lower their overdrive, and the cascodes
were lengthened to 0.2 um and 0.3 um for output resistance. The worst mismatch
fell to about 1.0%, and to 1.5% once the bias resistors were shortened for the
top code (below).

DAC legs far from the reference drain voltage
---------------------------------------------

The current DAC legs (1 um by 1 um units) sat with their drains near 0.40 V
while the iref diode sat at 0.53 V, and the reference came out 4% low
(480 uA at k = 7). The units were widened to 8 um by 2 um so the diode sits
near 0.37 V. This fixed the nominal code but not the ends, because the DAC
drain node follows the p-channel reference, which moves with the code. The
top code also pushed 0.33 V across the cascode bias resistor, starving the
legs (810 uA at k = 15). The resistors were shortened to 1.1 kOhm and
1.35 kOhm, giving 867 uA at k = 15, while k = 0 still reads 167 uA and 175 uA
against 150 uA.

Steering complements too slow
-----------------------------

The first complement inverters (2 um and 4 um) drove the 48 um switch gates
with edges near 150 ps. A second inverter added for make-before-break on the
up side then shortened the up pulse, and 200 ps pulses on both inputs left
-11 fC a cycle in the filter. One stronger inverter per input (6 um and 12 um)
now drives the vout-side up switch and the dummy-side down switch. The net
charge a cycle is +8 fC with the first dummy buffer and +14.5 fC with the
present one (below). Most of it comes from the up path running one inverter
behind the down path, and it was left for a later pass.

Dummy buffer lost its tail at the top of the window
---------------------------------------------------

Widening the p-channel reference raised gp, and the dummy buffer's tail,
mirrored from gp, then had too little overdrive to stay in saturation behind
a 4 um input pair. The dummy node sat 32 mV below vout at 0.575 V and 93 mV
below it at 0.75 V. The input pair was widened to 16 um and the tail doubled
to half the reference, which leaves 9 mV at 0.575 V and 35 mV at 0.75 V. The
tail still runs short of headroom at 0.75 V, and the pair adds about 12 fF to
the output.
