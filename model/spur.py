import math

import numpy as np

from model import loop, waveform

ICP_CODE = 7
DIVIDE_DB = 20 * math.log10(2)


def fundamental(time, current, f_ref=loop.F_REF):
    """Peak amplitude of the component of current at f_ref, from the last whole reference
    periods of the record."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise waveform.WaveformError("time and current need the same length of three or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise waveform.WaveformError("a sample is not a number")
    if np.any(np.diff(time) <= 0):
        raise waveform.WaveformError("time does not rise")
    period = 1 / f_ref
    periods = math.floor((time[-1] - time[0]) / period * (1 + 1e-9))
    if periods < 1:
        raise waveform.WaveformError("the record is shorter than one reference period")

    # WHOLE PERIODS FROM THE END
    start = time[-1] - periods * period
    grid = np.union1d(time[time > start], [start])
    values = np.interp(grid, time, current)
    phasor = values * np.exp(-2j * np.pi * f_ref * grid)
    coefficient = np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(grid)) * 2 / (periods * period)
    return float(abs(coefficient))


def reference_spur_dbc(time, current, k_vco, filter_values=None, f_ref=loop.F_REF):
    """Spur at I at f_ref offset, in dBc, from the pump's output current in lock.

    The current's component at f_ref (peak i_1) ripples the tuning voltage by
    v_1 = i_1 |Z(j 2 pi f_ref)|, which frequency-modulates the oscillator with
    sidebands of k_vco v_1 / (2 f_ref) against the carrier. The divide-by-2 to I
    takes 6 dB off. filter_values holds c1, r2, c2, r3 and c3 (loop defaults if None).
    Returns -inf for a current with nothing at f_ref.
    """
    if k_vco <= 0:
        raise ValueError(f"the oscillator gain must be positive, not {k_vco}")
    i_1 = fundamental(time, current, f_ref)
    v_1 = i_1 * abs(loop.impedance(2j * np.pi * f_ref, **(filter_values or {})))
    sideband = k_vco * v_1 / (2 * f_ref)
    if sideband == 0:
        return -math.inf
    return 20 * math.log10(sideband) - DIVIDE_DB


def pump_deck(header, netlist, vdd, v_lock, code=ICP_CODE, cycles=5, kept=2, f_ref=loop.F_REF, step=20e-12):
    """A deck of the PFD and pump at a current code into the filter node held at v_lock,
    with the reference and divided clock in phase. It writes i(vhold) (positive into the
    filter) over the last `kept` periods to waves.txt."""
    if kept < 1 or kept >= cycles:
        raise ValueError("kept must be at least one period and fewer than cycles")
    if not 0 <= code <= 15:
        raise ValueError(f"the pump code runs from 0 to 15, not {code}")
    period = 1 / f_ref
    stop = 1e-9 + cycles * period
    edges = f"pulse(0 {vdd} 1n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})"
    codes = [(code >> bit) & 1 for bit in range(4)]
    lines = ["pfd and pump in lock for the reference spur", f'.include "{header}"', f'.include "{netlist}"', "",
             "* SUPPLIES AND BIAS", "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "xbias vbn iref vdda vdd 0 bias", "",
             "* REFERENCE AND DIVIDED CLOCK", f"vref ref_src 0 {edges}", "rref ref_src ref 100",
             f"vfb fb_src 0 {edges}", "rfb fb_src fb 100", "", "* PFD AND PUMP",
             *[f"vicp{bit} icp{bit} 0 {level * vdd}" for bit, level in enumerate(codes)],
             f"ven en 0 {vdd}", "xpfd ref fb up dn vdd 0 pfd",
             "xcp up dn out icp0 icp1 icp2 icp3 en iref vdd 0 cp",
             f"vhold hold 0 {v_lock:.6f}", "rhold hold out 1", "",
             f".tran {step:.3e} {stop:.6e} {stop - kept * period:.6e} {step:.3e}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata waves.txt i(vhold)", "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_current(waves):
    """Time and pump current from the columns of the spur deck's waves.txt."""
    if "time" not in waves or "i(vhold)" not in waves:
        raise waveform.WaveformError("the spur waveform has no time or i(vhold) column")
    return waves["time"], waves["i(vhold)"]
