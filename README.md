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

Every figure below is from the schematics (no block is drawn yet). The rows of
the specification come from the `signoff run` of `.ci/run` on a clean clone of
commit 84af7e7 on 2026-12-20, and the block rows from `signoff sim` runs of
every block bench at every corner of the same circuits that day. Benches are
named after signoff's: `model` and `loop` are `model/characterise.py`, `iq` is
`benches/iq.py`, the others are decks in `benches/`. "No op" marks a run that
found no operating point (the bias-op item in signoff/pending).

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Bands cover, low end | ≤ 8.28 GHz | 8.209 | 8.216 | no op | model |
| Bands cover, high end | ≥ 8.62 GHz | 8.680 | 8.698 | no op | model |
| Smallest band overlap | ≥ 1 MHz | 29.0 | 31.6 | no op | model |
| Closed-loop bandwidth, calibrated pump | 3 to 6 MHz | 5.00 | 5.01 | no op | model |
| Closed-loop peaking | ≤ 1.5 dB | 0.76 | 0.72 | no op | model |
| Relock from the stored code | ≤ 3 us | 0.94 | 0.76 | no op | model |
| Reference spur at I | ≤ -40 dBc | -71.1 | -69.8 | no op | model |
| Supply ripple at the I edges | ≤ 5 ps | 1.63 (by hand) | 1.29 (by hand) | no op | model/ripple.py, not yet in `model` |
| Integrated jitter at I | ≤ 1.5 ps | | not built | | |
| I/Q skew at codes 0 and 127 | ≤ -6°, ≥ 6° | -13.20 / +12.72 | -21.01 / +20.33 | -9.10 / +8.79, then no op | iq |
| I/Q error after trim, planted 3° skew | ≤ 1.5° | 0.07 | 0.44 | no op | iq |
| I/Q error after trim, 10 mismatch samples | ≤ 1.5° (stretch 0.5°) | worst 1.16 over 8 samples; samples 2 and 4 no op | | | iq |
| Duty cycle of I, 10 samples | 49 to 51 % | 49.80 to 50.16 over 8 samples; 2 and 4 no op | | | iq |
| Lock, two-run form | ≤ 100 ppm | 14.8 | not run | not run | loop (settling run) |
| Phase drift over the last 64 cycles (own row) | ≤ 2 ps | 2.72 | | | loop (settling run) |
| Model against transistors | ≤ 20 % | 28.6 | not run | not run | loop (settling run) |
| Output swing at the pins | ≥ 1.2 V | 1.68 | not run | not run | loop (ten transistor cycles) |
| Power, both rails | ≤ 98 mW | 62.4 | | | loop (ten transistor cycles) |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |

Own rows of the blocks, each run at every corner:

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| VCO pushing | ≤ 10 MHz/V | -6.0 | -7.4 | -5.9 | vco |
| VCO pair peak V_CE (peak V_CB 1.13, 1.02, 1.22 V) | ≤ 1.6 V | 1.44 | 1.34 | 1.48 | vco |
| VCO tail V_BC, most forward | ≤ 0.3 V | -0.11 | -0.18 | -0.14 | vco |
| Divider skew range at the pins | ≥ 6.6° | -13.7 / +13.2 | -21.3 / +20.6 | -9.5 / +9.1 | qdiv |
| Divider tail V_CE, lowest | ≥ 0.4 V | 0.84 | 0.76 | 0.93 | qdiv |
| Pump up/down match over 0.40 to 0.75 V | ≤ 2 % | 0.59 | 1.73 | 1.01 | cp |
| Pump in-phase charge | ±3 fC | +0.05 | +0.31 | -1.25 | cp_offset |
| Pump top code | 855 to 945 uA | 904 | 899 | 908 | cp |
| vmon's pull on vtune after a preset | ≤ 1 mV | 0.35 | 0.28 | 0.48 | lpf |
| Preset level error | ≤ 5 mV | 4.1 | 9.4 | 11.3 | vpre |
| Detector offset | ±0.2° | -0.06 | -0.10 | no op | iqdet |

The search picks code 28 at typ and 10 at slow. At typ the lock point is
0.587 V and the calibrated pump code 8 (551 uA). The whole transistor top costs about 23.5 ms a time step on this
machine, so the closed loop runs in the specification's two-run form: a
settling run with the transistor PFD, pump, filter, vmon and bias around a
behavioural oscillator and divider fitted at the corner, and ten reference
cycles on the whole transistor top, started in lock, which show the right
count and a correction of the right sign. Both run at typ only in CI for now,
with a settling run of 800 ns. The whole signoff run summed 290.6 CPU-minutes
in that CI run (221.4 of them in the 13 iq runs), over the 200 that a 2-core
machine allows (ci-cpu in signoff/pending).
The I/Q rows are judged on the schematic divider; the specification judges
them on the extracted divider, which is not drawn yet.

The two plots below are from the first cut of the oscillator and loop and are
not remade yet (`doc/plots.py` does not follow the new bench code).

![Oscillator bands at typ, first cut](doc/plots/tuning_typ.png)

![Closed loop at typ, first cut](doc/plots/lock_typ.png)

Every row of the specification that is not met, and every part not built yet,
is listed with its reason in [signoff/pending](signoff/pending), which CI
prints.

## Set-up

The project needs `signoff` (the sign-off command installed on the machine),
ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and
Python 3.11. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off.

Lock the loop at the typical corner, in the two-run form (about 36 minutes of CPU):

    make lock

Pass the tests:

    make test

CI runs `bash .ci/run`: it installs the packages, runs the tests, prints the
open items, runs `signoff run` on each configuration in `signoff/` and ends with
the summed CPU-minutes of those runs. `make benches` runs every block bench at
one corner (`CORNER=slow`), `make logic` the logic's bench and reset test, and
`make synth` the logic's synthesis check.

The Python packages come from PyPI (numpy, pytest, matplotlib, cocotb and
find_libpython, pinned in requirements.txt).

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the analog top `mahiq_top.spice` |
| benches/ | one ngspice bench a block, run by signoff at every corner, the iq command bench, the CPU figure of a deck (`cpu.py`), behavioural stand-ins for runs by hand |
| model/ | the command bench `characterise.py`, the sampled loop model `loop.py`, the spur and ripple estimates, waveform measurements, the ngspice runner |
| rtl/ | the control logic (`mahiq_logic` and one module a file), the I/Q integrator and its co-simulation wrapper |
| signoff/ | the configuration, its fragments in `parts/`, the locked limits and the open items |
| doc/ | block interfaces, the loop benches, the design review, design failures and plots |
| tests/ | tests of the measurements, the model and the benches' glue, the logic's cocotb bench and reset test (`logic/`), planted faults (`faults/`) |
