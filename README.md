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

Every figure below is from the schematics (no block is drawn yet). The rows
come from the clean-clone CI run of commit a814d12 on 2026-12-21, a whole
`signoff run` with every block bench at every corner. Benches are named after signoff's: `model` and `loop` are
`model/characterise.py`, `iq` is `benches/iq.py`, the others are decks in
`benches/`. Figures marked "by hand" come from `signoff sim` runs of the same
bench on the same circuits with the loop closed at that corner, as
`make loop-corners` does (doc/benches.rst).

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Bands cover, low end | ≤ 8.28 GHz | 8.209 | 8.217 | 8.222 | model |
| Bands cover, high end | ≥ 8.62 GHz | 8.681 | 8.699 | 8.692 | model |
| Smallest band overlap | ≥ 1 MHz | 29.5 | 31.6 | 34.3 | model |
| Closed-loop bandwidth, calibrated pump | 3 to 6 MHz | 5.09 | 4.20 | 5.05 | model |
| Closed-loop peaking | ≤ 1.5 dB | 0.90 | 0.88 | 0.96 | model |
| Relock from the stored code | ≤ 3 us | 0.94 | 0.88 | 0.97 | model |
| Reference spur at I | ≤ -40 dBc | -74.1 | -72.8 | -75.3 | model |
| Supply ripple at the I edges | ≤ 5 ps | 1.40 | 1.40 | 1.49 | model |
| Integrated jitter at I | ≤ 1.5 ps | | not built | | |
| I/Q skew at codes 0 and 127 | ≤ -6°, ≥ 6° | -13.20 / +12.72 | -21.03 / +20.33 | -9.10 / +8.79 | iq |
| I/Q error after trim, planted 3° skew | ≤ 1.5° | 0.10 | 0.45 | 0.10 | iq |
| I/Q error after trim, 10 mismatch samples | ≤ 1.5° (stretch 0.5°) | worst 0.55 (sample 6) | | | iq |
| Duty cycle of I, 10 samples | 49 to 51 % | 49.50 to 50.35 | | | iq |
| Lock, two-run form | ≤ 100 ppm | 7.46 | 6.18 (by hand) | 6.92 (by hand) | loop (settling run) |
| Phase drift over the last 64 cycles (own row) | ≤ 2 ps | 1.50 | 1.28 (by hand) | 1.32 (by hand) | loop (settling run) |
| Model against transistors | ≤ 20 % | 15.3 | 11.0 (by hand) | 13.0 (by hand) | loop (settling run) |
| Output swing at the pins | ≥ 1.2 V | 1.68 | 1.61 (by hand) | 1.69 (by hand) | loop (ten transistor cycles) |
| Power, both rails | ≤ 98 mW | 62.6 | 54.4 (by hand) | 73.4 (by hand) | loop (ten transistor cycles) |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |

Own rows of the blocks, each run at every corner:

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| VCO pushing | ≤ 10 MHz/V | -7.0 | -8.9 | -5.8 | vco |
| VCO pair peak V_CE | ≤ 1.6 V | 1.44 | 1.37 | 1.48 | vco |
| VCO tail V_BC, most forward | ≤ 0.3 V | -0.10 | -0.12 | -0.15 | vco |
| Divider skew range at the pins | ≥ 6.6° | -13.7 / +13.2 | -21.3 / +20.6 | -9.5 / +9.1 | qdiv |
| Divider tail V_CE, lowest | ≥ 0.4 V | 0.84 | 0.76 | 0.93 | qdiv |
| Pump up/down match over 0.40 to 0.75 V | ≤ 2 % | 0.59 | 1.73 | 1.01 | cp |
| Pump in-phase charge into a held node | ±3 fC | +0.07 | +2.51 | -2.68 | cp_offset |
| Pump top code | 855 to 945 uA | 904 | 899 | 908 | cp |
| vmon's pull on vtune after a preset | ≤ 1 mV | 0.35 | 0.28 | 0.48 | lpf |
| Preset level error | ≤ 5 mV | 4.1 | 9.4 | 11.3 | vpre |
| Detector offset | ±0.2° | +0.08 | +0.06 | +0.00 | iqdet |
| Detector step left at the next decision | ±5 % | 0.71 | 2.62 | 0.12 | iqdet |

The search picks code 28 at typ, 10 at slow and 51 at fast. At typ the lock
point is 0.587 V and the calibrated pump code 8 (570 uA, with the charge gains
measured into the filter). The whole transistor top costs about 23.5 ms a time
step on this machine, so the closed loop runs in the specification's two-run
form: a settling run of 1 us with the transistor PFD, pump, filter, vmon and
bias around a behavioural oscillator and divider fitted at the corner, and ten
reference cycles on the whole transistor top, started from the preset level
nearest the lock voltage, which show the right count and a correction of the right sign. CI closes the
loop at typ only, because the bench takes 19 to 28 CPU-minutes a corner, and
`make loop-corners` closes it at slow and fast. The CI run summed 167.9
CPU-minutes with its fault runs (iq 105.5, model 29.2, loop 18.8) in 49 minutes
on 8 cores, and a second clean-clone CI run of the same circuits (commit
13948f4) summed 192.3 (iq 117.1, model 33.1, loop 23.1) in 49 minutes, with the
same figures. Both are under the 200 that a 2-core machine allows but over the
aim of 150, and the spread comes from the load of the shared machine (ci-cpu in
signoff/pending). The I/Q error and duty are read on the pins in
the trim run itself, after its last update. The I/Q rows
are judged on the schematic divider; the specification judges them on the
extracted divider, which is not drawn yet.

The plots are made by `make plots` from the model and loop bench runs
(`doc/plots.py`).

![Oscillator bands at typ](doc/plots/tuning_typ.png)

![Oscillator bands at slow](doc/plots/tuning_slow.png)

![Oscillator bands at fast](doc/plots/tuning_fast.png)

![Step response at typ, settling run against the loop model](doc/plots/step_typ.png)

Every row of the specification that is not met, and every part not built yet,
is listed with its reason in [signoff/pending](signoff/pending), which CI
prints.

## Set-up

The project needs `signoff` (the sign-off command installed on the machine),
ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and
Python 3.11. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off.

Lock the loop at the typical corner, in the two-run form (about 20 minutes of CPU):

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
| benches/ | one ngspice bench a block, run by signoff at every corner, the loop and iq command benches, the qdiv bench's post script, the thin-oxide peaks of the preset decks (`oxide.py`), the CPU figure of a deck (`cpu.py`), behavioural stand-ins for runs by hand |
| model/ | the model's command bench `characterise.py`, the block measurements that the model and loop benches share (`blocks.py`), the sampled loop model `loop.py`, the spur and ripple estimates, waveform measurements, the ngspice runner |
| rtl/ | the control logic (`mahiq_logic` and one module a file), the I/Q integrator and its co-simulation wrapper |
| signoff/ | the configuration, its fragments in `parts/`, the locked limits and the open items |
| doc/ | block interfaces, the benches, the loop model, the divider's layout groups, the varactor's gate noise, the design review, design failures and plots |
| tests/ | tests of the measurements, the model and the benches' glue, the logic's cocotb bench and reset test (`logic/`), planted faults (`faults/`) |
