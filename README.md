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
come from the clean-clone CI run of commit dd53d6c on 2026-12-21, a whole
`signoff run` with every bench at every corner, the closed loop included.
Benches are named after signoff's: `model` is `model/characterise.py`, `loop`
is `benches/loop.py`, `iq` is `benches/iq.py`, the others are decks in
`benches/`.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Bands cover, low end | ≤ 8.28 GHz | 8.199 | 8.215 | 8.221 | model |
| Bands cover, high end | ≥ 8.62 GHz | 8.683 | 8.707 | 8.683 | model |
| Smallest band overlap | ≥ 1 MHz | 30.6 | 32.3 | 27.6 | model |
| Closed-loop bandwidth, calibrated pump | 3 to 6 MHz | 4.82 | 4.41 | 5.15 | model |
| Bandwidth over the lock span (own rows) | 3 to 6 MHz | 4.70 to 4.98 | 4.12 to 4.59 | 4.66 to 5.28 | model |
| Closed-loop peaking, and its worst over the span | ≤ 1.5 dB | 0.87, 0.87 | 0.87, 0.89 | 0.93, 0.98 | model |
| Relock from the stored code, starts to ±0.99 of a period | ≤ 3 us | 1.55 | 1.64 | 1.42 | model |
| Reference spur at I | ≤ -40 dBc | -73.5 | -71.7 | -74.8 | model |
| Supply ripple at the I edges | ≤ 5 ps | 0.97 | 0.98 | 0.89 | model |
| Integrated jitter at I | ≤ 1.5 ps | | not built | | |
| I/Q error at codes 0 and 127 (fundamental) | ≤ -6°, ≥ 6° | -16.80 / +16.14 | -28.07 / +27.12 | -11.04 / +10.53 | iq |
| I/Q error after trim, planted 3° skew | ≤ 1.5° | 0.32 | 1.02 | 0.18 | iq |
| I/Q error after trim, 10 mismatch samples | ≤ 1.5° (stretch 0.5°) | worst 0.96 (sample 3) | | | iq |
| Duty cycle of I, 10 samples | 49 to 51 % | 49.46 to 50.42 | | | iq |
| Duty cycle of I at the corners | 49 to 51 % | 50.00 | 50.00 | 50.00 | iq |
| Lock, two-run form | ≤ 100 ppm | 7.23 | 5.88 | 9.18 | loop (settling run) |
| Phase drift over the last 64 cycles (own row) | ≤ 2 ps | 1.30 | 1.26 | 1.94 | loop (settling run) |
| Model against transistors | ≤ 20 % | 16.1 | 13.1 | 13.8 | loop (settling run) |
| Start of the ten cycles (own row) | ±100 ppm | +34.7 | +13.5 | +28.5 | loop (ten transistor cycles) |
| Output swing at the pins, into the mixer-switch load of Block interfaces (Signal levels) | ≥ 1.2 V | 1.67 | 1.56 | 1.70 | loop (ten transistor cycles) |
| Power, both rails | ≤ 98 mW | 62.8 | | | loop (ten transistor cycles) |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | logic |

Own rows of the blocks, each run at every corner, and at slow and -40 °C
(slow, cold) or fast with 125 °C and vdd 1.14 V, vdda 2.375 V (fast, hot)
where named:

| Row | Limit | typ | slow | fast | crossing | Bench |
|---|---|---|---|---|---|---|
| VCO pushing, magnitude | ≤ 10 MHz/V | 2.2 | 2.2 | 1.9 | 5.6 cold, 2.7 hot | vco |
| VCO pair peak V_CE | ≤ 1.6 V | 1.44 | 1.35 | 1.47 | 1.55 cold, 1.25 hot | vco |
| VCO tail V_BC, most forward | ≤ 0.3 V | -0.31 | -0.33 | -0.37 | 0.01 cold, -0.47 hot | vco |
| Thin oxide: varactor, bank switches, base PMOS | ≤ 1.5 V | 1.31, 1.30, 0.44 | 1.27, 1.21, 0.43 | 1.31, 1.40, 0.43 | 1.44, 1.23, 0.51 cold | vco |
| Divider I/Q error at mid code (fundamental) | ±0.3° | -0.018 | -0.028 | -0.011 | -0.017 cold | qdiv |
| Divider range at the pins | ≤ -6.6°, ≥ 6.6° | -16.9 / +16.2 | -28.2 / +27.2 | -11.0 / +10.4 | | qdiv |
| Divider tails and cascodes, lowest V_CE | ≥ 0.4 V | 0.66 | 0.63 | 0.68 | 0.65 cold | qdiv |
| Divider tails and cascodes, most forward V_BC | ≤ 0.3 V | 0.18 | 0.13 | 0.21 | 0.25 cold | qdiv |
| Pump up/down match over 0.40 to 0.75 V | ≤ 2 % | 0.59 | 1.73 | 1.01 | | cp |
| Pump in-phase charge into a held node | ±3 fC | +0.07 | +2.51 | -2.68 | | cp_offset |
| Pump top code | 855 to 945 uA | 904 | 899 | 908 | | cp |
| Preset switch on-resistance | ≤ 50 Ohm | 23.2 | 42.1 | 14.5 | 23.2 cold | lpf |
| C2 from the level 100 ns into a preset | ≤ 1 mV | 0.001 | 0.030 | 0.001 | 0.015 cold, 0.002 hot | lpf |
| vmon's pull on vtune after a preset | ≤ 1 mV | 0.42 | 0.41 | 0.49 | | lpf |
| Preset level error | ≤ 5 mV | 4.3 | 4.5 | 11.0 | | vpre |
| Detector offset, no mismatch | ±0.2° | +0.07 | +0.05 | -0.01 | | iqdet |
| Detector offset, 1 sigma of 10 samples | ≤ 0.15° | 0.28 | | | | iqdet |
| Comparator threshold, 1 sigma of 10 samples | ≤ 2 mV (0.14° at the detector gain) | 0.98 mV | | | | comp |
| Detector step left at the next decision | ±5 % | 0.52 | 2.99 | -0.32 | | iqdet |

The search picks code 28 at typ, 12 at slow and 48 at fast, and the gain
calibration sets pump code 7, 8 and 8. The settling run locks at 0.628, 0.627
and 0.569 V on vtune. The whole transistor top holds its own lock voltage about
38 mV higher (0.663, 0.665 and 0.607 V), and the ten transistor cycles start
there, within 35 ppm of lock, show no count error and correct with the right
sign at every corner. The I/Q error and duty are read on the fundamental at the
pins over whole periods of the held window after the trim's last update, at the
worse of the two codes the integrator dithers between. Of the ten mismatch
samples five trim to more than the stretch row's 0.5° (0.25 to 0.96°), because
the trim settles where the detector's and comparator's offsets null
(iq-offsets in signoff/pending); on the first cut's bench, which read rising
edges, the same ten samples re-read on the fundamental gave 1.18° at worst
(sample 8, I/Q trim design failures). The I/Q rows are judged on the schematic
divider; the specification judges them on the extracted divider, which is not
drawn yet.

This CI run shared the machine with other simulations and summed 234.9
CPU-minutes (iq 79.8, loop 70.8, model 46.3 with the filter fault's rerun,
iqdet 12.7, logic 5.6, the other blocks 19.7). The last run on a quiet machine,
of commit 2af8597 with the same benches but for a 20 ns pushing read, summed
195.6 (iq 68.7, loop 57.3, model 39.0), so the CPU that ngspice reports rises
by about a fifth under load, and the quiet figure sits near the 200 that a
2-core machine allows and over the aim of 150 (ci-cpu in signoff/pending).

The plots are made by `make plots` from the model and loop bench runs
(`doc/plots.py`).

![Oscillator bands at typ](doc/plots/tuning_typ.png)

![Oscillator bands at slow](doc/plots/tuning_slow.png)

![Oscillator bands at fast](doc/plots/tuning_fast.png)

![Step response at typ, settling run against the loop model](doc/plots/step_typ.png)

![Step response at slow](doc/plots/step_slow.png)

![Step response at fast](doc/plots/step_fast.png)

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
