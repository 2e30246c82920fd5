Loop benches
============

The command bench ``model/characterise.py`` serves two signoff benches. Both
measure the blocks at the corner through the netlist and header that signoff
gives, so every figure belongs to that corner's schematic.

Characterisation
----------------

- The bank search repeats the logic's successive approximation on the
  oscillator at the preset voltage (0.575 V), then keeps the nearer of codes
  k and k+1. Each point is a 6 ns transient of the oscillator with the coil,
  the quadrature divider, both output buffers with their pin loads, div4, qload,
  c2c and the bias, read from 3 to 6 ns.
- The lock voltage and K_VCO come from two points 50 mV either side of the
  preset at the chosen code.
- The pump current is read at the lock voltage with up, then down, held on at
  the nominal code (k = 7).

The ``model`` bench then gives the closed-loop bandwidth and peaking of the
linearised loop, with half a reference period of sampling delay.

Closed loop on transistors
--------------------------

The ``loop`` bench runs the analog top (``circuits/mahiq_top.spice``) with every
block as transistors and the stated mixer-switch load on each pin. The
reference is a PWL source through 50 Ohm with 50 ps edges, and the logic clock
a 66 MHz pulse through 100 Ohm. The logic's outputs are held at their preset
values (bank code from the search, pump code 7, corrector code 64), because
in the first 0.5 us no part of the logic acts: the I/Q integrator waits for
lock, which the lock detector declares after four windows of 256 reference
cycles.

- C2's node is held at the measured lock voltage by ``.ic``, and the tank is
  started by a 4 mV imbalance.
- A probe run with the pump off finds the divided clock's phase after 15 ns.
- The loop run is the same deck up to the first reference edge. That edge
  clears the pending down pulse, the pump is enabled, and the next reference
  edge leads its divided edge by 0.025 of a period (95 ps).
- lock_ppm is the worst error of the divided clock against 264 MHz, averaged
  over each 8 reference cycles of the last 64.
- step_error_pct compares v_tune at each reference edge with the event-driven
  model (``model/loop.py``) started from the same voltage and measured phase
  error, with the measured K_VCO and pump current, as a share of the model's
  peak excursion.
- swing_vpp is the smaller differential peak-to-peak of I and Q at the pins
  over the last 3 ns, and power_mw the mean power from both rails over the
  last 100 ns.

Model comparison
----------------

The model starts from the filter's three voltages and the oscillator's
free-running frequency read from the loop run just before the loop closes,
with the measured K_VCO, pump current and the pump's net charge a cycle at zero
phase error (``pump_offset``, PFD and pump into a held output). That charge is
large in this first cut: about 29 fC at typ, which the loop answers with a
static phase offset near -76 ps (``static_phase_ps``). Without it the model
saw a step of 95 ps where the transistors saw about 170 ps. The offset bench
is read only where the loop closes: its operating point, with the PFD's
flip-flops, does not converge at slow, and a start from ramped supplies (a
scratch run by hand, not a project bench) showed the charge moving from -8 fC
to +29 fC within 40 cycles at typ, so the
PFD's in-phase behaviour needs a closer look before the figure is trusted.

What is left of the difference is a slow drift of the oscillator after
start-up. The transistor loop settles 10 mV above the voltage at which the
model's oscillator, anchored at the close, reaches 8.448 GHz. The slow RC
networks on and around the tuning node (vmon's input filter of 240 kOhm and
2 pF, the bank drains' bias resistors) are the likely cause, and the
model_agreement row stays open until the drift is found.

CPU
---

The whole top holds 95 npn13G2, 180 MOS devices, 119 kit resistors and 55 MIM
capacitors. In a 3 ns run of the whole top by hand at typ, at 2.4 ps steps, it took
about 3.8 Newton iterations a time point.
In the ``signoff sim`` run of the loop bench at typ, the 0.5 us closed-loop run
took 1721 CPU-seconds (28.7 minutes) and the whole bench, with the search and
the probe, 1939 CPU-seconds. In CI, with seven other runs sharing the machine,
the same run took 1909 CPU-seconds (31.8 minutes, 1.8 over the 30 that the
plan allows) and the bench 2151. The plan's 0.8 us would take about 46 minutes, so
the run is held to 0.5 us: by then the model is within about 25 ppm, and the
transistor loop within 43 ppm. CI closes the transistor loop at typ only.
The slow and fast corners need the specification's two-run form, which is not
built yet.
