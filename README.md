# mahiq

mahiq is a quadrature LO generator IP for a fixed-carrier direct-conversion
transceiver on IHP SG13G2. An integer-N charge-pump PLL locks an npn13G2 LC
oscillator at 8.448 GHz to a 264 MHz reference (N = 32). A master-slave CML
divide-by-2 makes differential I and Q at 4.224 GHz, and a background loop
trims their phase with a current-steering corrector inside the divider
latches. The oscillator, CML dividers, I/Q detector, output buffers and bias
run from a 2.5 V analog rail (vdda); the pump, CMOS dividers, comparators and
logic from the 1.2 V baseband rail (vdd).

```
ref_clk 264M ─► PFD ─► CP ─► LPF ─► VCO 8.448G ─► QDIV ÷2 ─┬─ I ─► OBUF ─┤├─ lo_ip/lo_in
                 ▲             │     ▲ bank[5:0]   ▲ iq[6:0] └─ Q ─► OBUF ─┤├─ lo_qp/lo_qn
                 │      VMON ◄─┘     │             │             │       │  (AC-coupled pins)
                 │        │    ctrl (66 MHz) ◄─ COMP ◄─ IQDET ◄──┴───────┘ (buffer side)
                 │        └────────►  ▲ fb count
 264M ◄─ SDIV ÷2 ◄─ TSPC ÷2 ◄─ C2C ◄─ DIV4 ÷4 ◄─ I        (QLOAD: replica of DIV4's input on Q)
```

## Results

Figures from the schematics (no block is drawn yet), from the `signoff run` of
`.ci/run` on a clean clone of commit bea7726, 2026-12-20. Benches are named
after signoff's: `loop` and `model` are `model/characterise.py`, `iq` is
`benches/iq.py`, `obuf_load` is `benches/obuf_load.sp`.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Lock on transistors (lock_typical, lock_corners) | ≤ 100 ppm | 43.4 ppm | not run | not run | loop |
| Output swing at the pins | ≥ 1.2 V | 1.69 V | not run | not run | loop |
| Power, both rails | ≤ 98 mW | 54.5 mW | | | loop |
| Model against transistors (model_agreement) | ≤ 20 % | 27.0 % | not run | not run | loop |
| Closed-loop bandwidth, nominal pump code | 3 to 6 MHz | 5.80 MHz | 4.49 MHz | 6.27 MHz | model |
| Closed-loop peaking | ≤ 1.5 dB | 0.79 dB | 0.86 dB | 0.83 dB | model |
| I/Q skew at corrector codes 0 and 127 | ≤ -6°, ≥ 6° | -6.48° / +6.60° | -12.1° / +12.1° | -4.43° / +4.60° | iq |
| I/Q phase error after trim, no mismatch | ≤ 1.5° | 0.027° | 0.13° | 0.073° | iq |
| I/Q phase error after trim, 10 mismatch samples | ≤ 1.5° (stretch 0.5°) | worst 0.93° | | | iq |
| Duty cycle of I, no mismatch / 10 samples | 49 to 51 % | 50.01 / 49.91 to 50.11 % | 50.00 % | 50.00 % | iq |
| Mixer switch gate-source voltage, high / low (own rows) | ≥ 0.6 V / ≤ 0.2 V | 0.82 / -0.03 V | 0.77 / -0.08 V | 0.87 / 0.02 V | obuf_load |
| Mixer switch gate peak (own row) | ≤ 1.5 V | 1.42 V | 1.37 V | 1.47 V | obuf_load |

The bank search picks code 32 at typ, 13 at slow and 54 at fast, with the lock
point at 0.608, 0.536 and 0.563 V and an oscillator gain of 188, 164 and
178 MHz/V at that code. The I/Q rows are met on the schematic divider; the
specification judges them on the extracted divider, which is not drawn yet.
The stretch goal of 0.5° is missed by four of the ten samples. Bands, relock,
jitter, reference spur, supply ripple and the logic's rows are not built yet.
The 0.5 us closed-loop run at typ took 1909 CPU-seconds in that CI run
(1721 in a `signoff sim` run by hand with the machine otherwise idle), and the whole of `.ci/run` took 61 minutes on 8 cores.

The two plots are made by `doc/plots.py` (`make plots`): the bands from a
sweep of 13 codes at typ by hand, the lock from the CI run above.

![Oscillator bands at typ](doc/plots/tuning_typ.png)

![Closed loop at typ](doc/plots/lock_typ.png)

Every row of the specification that is not met, and every part not built yet,
is listed with its reason in [signoff/pending](signoff/pending), which CI
prints.

## Set-up

The project needs `signoff` (the sign-off command installed on the machine),
ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and
Python 3.11. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off.

Lock the loop on transistors at the typical corner (about half an hour of CPU):

    make lock

Pass the tests:

    make test

CI runs `bash .ci/run`: it installs the packages, runs the tests, prints the
open items and runs `signoff run` on each configuration in `signoff/`.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the analog top `mahiq_top.spice` |
| benches/ | one ngspice bench a block (`make benches` runs them at typ), the iq command bench, behavioural stand-ins for runs by hand |
| model/ | the command bench `characterise.py`, the loop model `loop.py`, waveform measurements |
| rtl/ | the I/Q integrator and its co-simulation wrapper |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | block interfaces, the loop benches, the design review, design failures and plots |
| tests/ | tests of the measurements, the model, the integrator and the iq bench |
