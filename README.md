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

Figures from the schematics (no block is drawn yet), each from the run named
beside it. `sim` is `signoff sim signoff/mahiq.toml BENCH --corner CORNER`, run
by hand on 2026-12-20 with the committed circuits.

| Row | Limit | typ | slow | fast | Run |
|---|---|---|---|---|---|
| Lock on transistors (lock_typical, lock_corners) | ≤ 100 ppm | 43.4 ppm | not run | not run | sim loop |
| Output swing at the pins | ≥ 1.2 V | 1.69 V | not run | not run | sim loop |
| Power, both rails | ≤ 98 mW | 54.5 mW | | | sim loop |
| Model against transistors (model_agreement) | ≤ 20 % | 63 %, model without the pump offset | not run | not run | sim loop |
| Closed-loop bandwidth, nominal pump code | 3 to 6 MHz | 5.79 MHz | 4.49 MHz | 6.27 MHz | sim model |
| Closed-loop peaking | ≤ 1.5 dB | 0.79 dB | 0.86 dB | 0.83 dB | sim model |
| I/Q skew at codes 0 and 127 | ≤ -6°, ≥ 6° | -6.48° / +6.60° | not run | not run | sim iq |
| I/Q phase error after trim, no mismatch | ≤ 1.5° | 0.027° (trimmed to code 64) | not run | not run | sim iq |
| Duty cycle of I | 49 to 51 % | 50.01 % | not run | not run | sim iq |
| Mixer switch gate-source voltage, high / low (own rows) | ≥ 0.6 V / ≤ 0.2 V | 0.82 / -0.03 V | 0.77 / -0.08 V | 0.87 / 0.02 V | sim obuf_load |
| Mixer switch gate peak (own row) | ≤ 1.5 V | 1.42 V | 1.37 V | 1.47 V | sim obuf_load |

The bank search picks code 32 at typ, 13 at slow and 54 at fast, with the
lock point at 0.608, 0.536 and 0.563 V (sim model). The oscillator gain at that
code is 188, 164 and 178 MHz/V. The I/Q rows come from the schematic divider
with no mismatch; the rows as specified need the extracted divider and ten
mismatch samples. Bands, relock, jitter, reference spur, supply ripple and the
logic's rows are not built yet.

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

Lock the loop on transistors at the typical corner (about an hour of CPU):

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
