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

RESULTS_TABLE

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
