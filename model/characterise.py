import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, ripple, spice, spur, waveform  # noqa: E402
from model.spice import ROOT, SpiceError  # noqa: E402

F_TARGET = loop.F_LOCK
T_REF = 1 / loop.F_REF
T_CTRL = 4 * T_REF
STEP = 1 / (50 * F_TARGET)                      # 50 steps an oscillator cycle
TOP_STEP = 1 / (40 * F_TARGET)                  # the ten closed cycles read no frequency
COUNT_HZ = loop.N_DIV * loop.F_REF              # oscillator frequency of one count a reference cycle

# SEARCH AND CALIBRATION
V_PRESET = 0.575
LEVEL_STEP = 0.025
CENTRE_LEVELS = (-3, 3)
GAIN_LEVELS = 2                                 # levels either side of the centre for the gain counts
RESIDUAL_CYCLES = 2048
RESIDUAL_LIMIT = 4
RECOUNT_CYCLES = 16384
GAIN_CYCLES = 65536
K_NOMINAL = 170e6
I_NOMINAL = 500e-6
PUMP_BASE = 150e-6
PUMP_STEP = 50e-6
PUMP_CODES = (0, 15)
ICP_RESET = 7
IQ_CODE = 64
PRESET_HOLD = 8 * T_CTRL
RELOCK_CYCLES = 900                             # 3.4 us, past the 3 us limit

# BANDS AND WINDOWS
WINDOW = (0.40, 0.75)
GAIN_WINDOW = (0.45, 0.70)
COVER = (8.28e9, 8.62e9)
START_ERROR = 0.025 * T_REF
PROBE_ERROR = 30e-12                            # divided clock late in the transistor run
GAIN_ERROR = START_ERROR / 2                    # phase error of the pump's charge gain, mid-way down the step
PROBE_CYCLES = 10
PRESET_EDGES = 3                                # reference edges with the preset still held
DIVIDED_FROM = 4e-9                             # the divided clock's period is read after its first
DIVIDED_SEEN = 12e-9                            # and has risen twice more by then
PRESET_LEVELS = (-7, 7)                         # select -8 gives the 0.575 V level, as 0 does

# OSCILLATOR RUNS
START_UP = 1.5e-9
SEARCH_MEASURE = 0.7e-9
SWITCH_SETTLE = 0.25e-9                         # after a carry into bit 3 or above
SWITCH_MEASURE = 0.7e-9
STEP_SETTLE = 0.15e-9                           # after a switch of the lower three bits alone
STEP_MEASURE = 0.5e-9
RAMP_START = 3e-9
RAMP = 7e-9
RAMP_HOLD = 1.5e-9
RAMP_WINDOW = 4                                 # oscillator cycles a point of the tuning curve
RAMP_ENDS = (0.35, 0.80)                        # beyond the window, for the varactor's lag
TUNING_DEGREE = 5

KICK = ".ic v({p})={{vdda-0.002}} v({n})={{vdda-0.006}}"


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def nearest(x):
    """Rounding of the logic: halves go up."""
    return math.floor(x + 0.5)


def clip(x, bounds):
    return min(max(x, bounds[0]), bounds[1])


def report(name, value):
    print(f"{name} = {value:.6g}")


# SEARCH

def search(frequency):
    """The bank code the logic's search settles on, from frequency(code) at the preset voltage:
    successive approximation (a higher code switches in more capacitance), then the nearer
    of k and k + 1."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if frequency(trial) > F_TARGET:
            code = trial
    if code < 63 and abs(frequency(code + 1) - F_TARGET) < abs(frequency(code) - F_TARGET):
        code += 1
    return code


# GAIN CALIBRATION

def count(f_osc, cycles):
    """Divided edges that the logic's counter sees in `cycles` reference cycles."""
    return math.floor(f_osc * cycles / COUNT_HZ)


def level_voltage(level):
    return V_PRESET + LEVEL_STEP * level


def pump_code_current(code):
    return PUMP_BASE + PUMP_STEP * code


class Calibration(NamedTuple):
    residual: int
    failed: bool
    error: int
    v_estimate: float
    centre: int
    v_low: float
    v_high: float
    count_low: int
    count_high: int
    k_measured: float
    pump_code: int


def calibrate(f_preset, tuning):
    """The logic's lock-point estimate and gain calibration at the searched code. f_preset is
    the frequency with the preset at V_PRESET, tuning(v) the frequency at a preset level v.
    Every count is an integer as the counters hold it."""
    residual = count(f_preset, RESIDUAL_CYCLES) - RESIDUAL_CYCLES
    failed = abs(residual) > RESIDUAL_LIMIT
    error = count(f_preset, RECOUNT_CYCLES) - RECOUNT_CYCLES
    v_estimate = V_PRESET - error * (COUNT_HZ / RECOUNT_CYCLES) / K_NOMINAL
    centre = clip(nearest((v_estimate - V_PRESET) / LEVEL_STEP), CENTRE_LEVELS)
    v_low, v_high = level_voltage(centre - GAIN_LEVELS), level_voltage(centre + GAIN_LEVELS)
    count_low, count_high = count(tuning(v_low), GAIN_CYCLES), count(tuning(v_high), GAIN_CYCLES)
    k_measured = (count_high - count_low) * (COUNT_HZ / GAIN_CYCLES) / (v_high - v_low)

    # A flat or falling count asks for the most current the pump has.
    if failed:
        code = ICP_RESET
    elif k_measured <= 0:
        code = PUMP_CODES[1]
    else:
        code = clip(nearest((K_NOMINAL * I_NOMINAL / k_measured - PUMP_BASE) / PUMP_STEP), PUMP_CODES)
    return Calibration(residual, failed, error, v_estimate, centre, v_low, v_high, count_low, count_high,
                       k_measured, code)


def loop_gain(k_vco, i_cp):
    return k_vco * i_cp / (K_NOMINAL * I_NOMINAL)


# TUNING CURVE

class TuningCurve:
    """Oscillator frequency (Hz) against tuning voltage (V) at one bank code, a least-squares polynomial."""

    def __init__(self, v, f, degree=TUNING_DEGREE):
        v, f = np.asarray(v, float), np.asarray(f, float)
        if v.shape != f.shape or v.size < degree + 3:
            raise ValueError(f"{v.size} points for a tuning curve of degree {degree}")
        self.low, self.high = float(v.min()), float(v.max())
        self.fit = np.polynomial.Polynomial.fit(v, f, degree)
        self.slope_fit = self.fit.deriv()
        self.residual = float(np.sqrt(np.mean((self.fit(v) - f) ** 2)))

    def __call__(self, v):
        # Outside the fitted range the curve goes on along its end tangent, because the
        # polynomial itself runs off within tens of millivolts.
        end = min(max(v, self.low), self.high)
        return float(self.fit(end) + self.slope_fit(end) * (v - end))

    def slope(self, v):
        return float(self.slope_fit(min(max(v, self.low), self.high)))

    def voltage(self, f, low=None, high=None):
        """Tuning voltage at which the curve reaches f, by bisection inside the fitted range."""
        low, high = self.low if low is None else low, self.high if high is None else high
        f_low, f_high = self(low) - f, self(high) - f
        if f_low * f_high > 0:
            raise ValueError(f"{f / 1e9:.4f} GHz is outside {self(low) / 1e9:.4f} to {self(high) / 1e9:.4f} GHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if (self(middle) - f) * f_low > 0:
                low, f_low = middle, self(middle) - f
            else:
                high = middle
        return 0.5 * (low + high)


def curve_points(time, tank, bias, cycles=RAMP_WINDOW, after=0.0):
    """(v, f) of each run of `cycles` oscillator cycles after a time: the mean of the varactor's
    bias, as a tuning voltage, and the mean frequency over the same edges."""
    edges = waveform.crossings(time, tank, 0.0, "rise")
    edges = edges[edges > after]
    if edges.size < 2 * cycles + 1:
        raise waveform.WaveformError(f"{edges.size} oscillator edges, too few for a tuning curve")
    starts, ends = edges[:-cycles:cycles], edges[cycles::cycles]
    v = np.array([waveform.mean_between(time, bias, start, end) for start, end in zip(starts, ends)])
    return v, cycles / (ends - starts)


def varactor_nodes(netlist_text):
    """The channel node of the oscillator's MOS varactors (rfmode=1) and their gate nodes,
    grouped by the resistor's far end that holds them (their replica)."""
    found = re.search(r"(?ms)^\.subckt\s+vco\b.*?^\.ends", netlist_text)
    if not found:
        raise SpiceError("no vco subcircuit in the netlist")
    lines = [line.split("$")[0].split() for line in found.group(0).split("\n")]
    devices = [words for words in lines if any(re.fullmatch(r"rfmode\s*=\s*1", word) for word in words)]
    if not devices:
        raise SpiceError("the vco subcircuit has no varactor (rfmode=1) to read its bias on")
    channels = {words[1] for words in devices} | {words[3] for words in devices}
    if len(channels) != 1:
        raise SpiceError(f"the varactors do not share one channel node ({', '.join(sorted(channels))})")
    groups = {}
    for gate in sorted({words[2] for words in devices}):
        feeds = [words[1] if words[2] == gate else words[2] for words in lines
                 if len(words) > 4 and words[0].lower().startswith("xr") and gate in words[1:3]]
        groups.setdefault(feeds[0] if len(feeds) == 1 else gate, []).append(gate)
    if len(groups) > 2:
        raise SpiceError(f"the varactor gates hang from {len(groups)} replicas; the bench reads one or two")
    return channels.pop(), list(groups.values())


def best_curve(time, tank, channel, shifts, weights=11):
    """The tuning curve against the channel less the gates' shift. With two groups of gates the
    shift is a weighted mean of theirs, and the weight with the smallest fit residual is kept."""
    if len(shifts) == 1:
        return TuningCurve(*curve_points(time, tank, channel - shifts[0], after=RAMP_START))
    curves = [TuningCurve(*curve_points(time, tank, channel - share * shifts[0] - (1 - share) * shifts[1],
                                        after=RAMP_START))
              for share in np.linspace(0.0, 1.0, weights)]
    return min(curves, key=lambda curve: curve.residual)


# BANDS

def estimated_frequencies(measured):
    """Frequency of every code at the preset voltage, interpolated in 1/f^2 (linear in the
    switched capacitance) between the measured codes, with the end slopes carried on."""
    codes = np.array(sorted(measured), float)
    inverse = np.array([measured[int(code)] ** -2 for code in codes])
    if codes.size < 2:
        raise ValueError("two or more measured codes are needed to place the bands")
    every = np.arange(64, dtype=float)
    result = np.interp(every, codes, inverse)
    below, above = every < codes[0], every > codes[-1]
    result[below] = inverse[0] + (every[below] - codes[0]) * (inverse[1] - inverse[0]) / (codes[1] - codes[0])
    result[above] = inverse[-1] + (every[above] - codes[-1]) * (inverse[-1] - inverse[-2]) / (codes[-1] - codes[-2])
    return result ** -0.5


def band_codes(measured, below, above, span=COVER, margin=1):
    """Codes whose band (f - below to f + above about the preset frequency) is estimated to
    reach into the span, with `margin` more codes at each end."""
    f = estimated_frequencies(measured)
    inside = np.nonzero((f + above >= span[0]) & (f - below <= span[1]))[0]
    if inside.size == 0:
        raise ValueError("no bank code is estimated to reach the covered span")
    return list(range(max(0, inside[0] - margin), min(63, inside[-1] + margin) + 1))


def band_cover(bands, f_centre=F_TARGET, span=COVER):
    """Covered range about f_centre and the smallest overlap of adjacent codes in the span.

    bands maps each code to (f_low, f_high), its frequencies at the two ends of the tuning
    window. Returns (cover low, cover high, smallest overlap, lower code of that pair). A
    negative overlap is a gap."""
    if not bands:
        raise ValueError("no bands")
    pieces = sorted((low, high) for low, high in bands.values())
    merged = [list(pieces[0])]
    for low, high in pieces[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    around = [piece for piece in merged if piece[0] <= f_centre <= piece[1]]
    if not around:
        raise ValueError(f"no band covers {f_centre / 1e9:.4f} GHz")
    cover_low, cover_high = around[0]

    overlap, pair = math.inf, None
    for code in sorted(bands):
        if code + 1 not in bands:
            continue
        (low_a, high_a), (low_b, high_b) = bands[code], bands[code + 1]
        top, bottom = min(high_a, high_b), max(low_a, low_b)
        if min(top, bottom) > span[1] or max(top, bottom) < span[0]:
            continue
        if top - bottom < overlap:
            overlap, pair = top - bottom, code
    if pair is None:
        raise ValueError("no adjacent pair of measured codes meets in the span")
    return cover_low, cover_high, overlap, pair


def bands_complete(bands, span=COVER):
    """Codes to add: the neighbour beyond each end of the measured run whose band still reaches the span."""
    codes = sorted(bands)
    more = []
    first, last = codes[0], codes[-1]
    if first > 0 and bands[first][0] <= span[1]:
        more.append(first - 1)
    if last < 63 and bands[last][1] >= span[0]:
        more.append(last + 1)
    return more


# CLOSED-LOOP FIGURES

def phase_drift(reference, divided, cycles=64):
    """Drift (s) of the divided edges against the reference over the last `cycles` reference
    cycles, from a straight line through each reference edge's phase (positive: divided falls behind)."""
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size < cycles + 1 or divided.size < 2:
        raise waveform.WaveformError(f"{reference.size} reference edges, but {cycles} cycles need {cycles + 1}")
    tail = reference[-(cycles + 1):]
    nearest_edges = divided[np.abs(divided[None, :] - tail[:, None]).argmin(axis=1)]
    slope = np.polyfit(tail - tail[0], nearest_edges - tail, 1)[0]
    return float(slope * (tail[-1] - tail[0]))


def settling_figures(waves, vdd, fb="v(fb)", ref="v(ref_clk)"):
    """Lock and phase of a closed run from its divided and reference clocks."""
    time = waves["time"]
    fb_edges = waveform.crossings(time, waves[fb], vdd / 2, "rise")
    ref_edges = waveform.crossings(time, waves[ref], vdd / 2, "rise")
    return {
        "lock_ppm": waveform.worst_window_ppm(fb_edges, loop.F_REF),
        "phase_drift_ps": abs(phase_drift(ref_edges, fb_edges)) * 1e12,
        "static_phase_ps": waveform.mean_phase(ref_edges[-16:], fb_edges) * 1e12,
    }


def pin_figures(waves, span):
    """Swing, skew and duty at the output pins over the last 3 ns."""
    time, tail = waves["time"], span - 3e-9
    i_diff, q_diff = waves["v(lo_ip)"] - waves["v(lo_in)"], waves["v(lo_qp)"] - waves["v(lo_qn)"]
    return {
        "swing_vpp": min(waveform.peak_to_peak(time, i_diff, after=tail), waveform.peak_to_peak(time, q_diff, after=tail)),
        "lo_skew_deg": waveform.pin_skew_deg(time, waves["v(lo_ip)"], waves["v(lo_in)"], waves["v(lo_qp)"],
                                            waves["v(lo_qn)"], after=tail),
        "lo_duty_pct": waveform.pin_duty_pct(time, waves["v(lo_ip)"], waves["v(lo_in)"], after=tail),
    }


def lock_figures(waves, vdd, span):
    """Lock, phase and swing of a closed transistor loop from its saved waves."""
    return settling_figures(waves, vdd) | pin_figures(waves, span)


def count_error(reference, divided, cycles=PROBE_CYCLES, end=math.inf):
    """Divided edges less reference edges over the first `cycles` reference cycles, each
    cycle counted from half a period before its reference edge."""
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size < cycles:
        raise waveform.WaveformError(f"{reference.size} reference edges, {cycles} needed for the count")
    start, stop = reference[0] - T_REF / 2, reference[cycles - 1] + T_REF / 2
    if stop > end:
        raise waveform.WaveformError("the run ends before the last counted cycle")
    return int(np.count_nonzero((divided >= start) & (divided < stop))) - cycles


def correction_sign(charge, phase_error, k_vco):
    """+1 when the pump's net charge moves the divided clock toward the reference, else -1.
    phase_error is divided less reference (positive: divided late)."""
    if phase_error == 0 or k_vco == 0:
        raise ValueError("no phase error or no oscillator gain, so no sign to check")
    return 1 if charge * phase_error * k_vco > 0 else -1


def pump_gains(late, in_phase, early, i_up, i_dn, error):
    """Charge a cycle per unit of held current and phase error, on the up side from the run with
    the divided clock `error` late and on the down side from the run with it early, each less
    the in-phase charge. 1 is the ideal tristate PFD and pump."""
    if error <= 0 or i_up <= 0 or i_dn <= 0:
        raise ValueError("the charge gain needs a positive phase error and positive currents")
    gains = ((late - in_phase) / (i_up * error), (in_phase - early) / (i_dn * error))
    if not all(0.5 < gain < 2 for gain in gains):
        raise ValueError(f"charge gains {gains[0]:.3f} up and {gains[1]:.3f} down are outside 0.5 to 2")
    return gains


def filter_admittances(values, omega, load_in=0.0, load_vtune=0.0):
    """Admittance into node in and into vtune of the filter with extra capacitance on each node."""
    s = 1j * omega
    c1, c3 = values.c1 + load_in, values.c3 + load_vtune
    branch_c2 = 1 / (values.r2 + 1 / (s * values.c2))
    y_in = s * c1 + branch_c2 + 1 / (values.r3 + 1 / (s * c3))
    y_vtune = s * c3 + 1 / (values.r3 + 1 / (s * c1 + branch_c2))
    return y_in, y_vtune


def filter_node_loads(y_in, y_vtune, omega, values):
    """Capacitance (F) that the blocks around the filter add at node in and at vtune, from the
    measured admittances into those nodes at omega (rad/s), by Newton steps on their imaginary parts."""
    loads = np.zeros(2)
    measured = np.array([y_in.imag, y_vtune.imag])
    step = 1e-15
    for _ in range(20):
        here = np.array([y.imag for y in filter_admittances(values, omega, *loads)])
        jacobian = np.column_stack([
            (np.array([y.imag for y in filter_admittances(values, omega, *(loads + step * unit))]) - here) / step
            for unit in np.eye(2)])
        change = np.linalg.solve(jacobian, measured - here)
        loads += change
        if np.max(np.abs(change)) < 1e-18:
            break
    else:
        raise ValueError("the filter node loads did not converge")
    if loads[0] < -0.05 * values.c1 or loads[1] < -0.05 * values.c3:
        raise ValueError(f"node loads of {loads[0] * 1e15:.0f} fF and {loads[1] * 1e15:.0f} fF: the admittances "
                         "do not fit the filter")
    return float(loads[0]), float(loads[1])


def filter_charge(waves, values, start, stop, nodes):
    """Net charge (C) that reached the three filter capacitors between two times, from the
    change of their node voltages (nodes: C1, C2 and C3 in order)."""
    time = waves["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise waveform.WaveformError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    change = [float(np.interp(stop, time, waves[name]) - np.interp(start, time, waves[name])) for name in nodes]
    return values.c1 * change[0] + values.c2 * change[1] + values.c3 * change[2]


class Anchor(NamedTuple):
    f_close: float      # oscillator frequency with the pump off, Hz
    v_close: np.ndarray  # C1, C2 and C3 node voltages with the pump off, V
    start_error: float  # first divided edge after the close less its reference edge, s
    enabled: np.ndarray  # reference edges with the pump on, s


def anchor(waves, vdd, window_edges, cp_en_at, cycles=8):
    """The closed run's state before the loop closes: frequency and filter voltages over the
    last `cycles` divided periods before the pump is enabled, and the first phase error."""
    time = waves["time"]
    fb_edges = waveform.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    ref_edges = waveform.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    held = fb_edges[fb_edges < cp_en_at][-(cycles + 1):]
    if held.size < cycles + 1:
        raise waveform.WaveformError(f"{held.size} divided edges before the close, {cycles + 1} needed")
    if window_edges is not None and np.max(np.abs(held - window_edges)) > 1e-12:
        raise waveform.WaveformError("the divided clock left the probe's phase before the loop closed")
    f_close = cycles * loop.N_DIV / (held[-1] - held[0])
    v_close = np.array([waveform.mean_between(time, waves[name], held[0], held[-1])
                        for name in ("v(xtop.cp_out)", "v(xtop.xlpf.nz)", "v(xtop.vtune)")])
    enabled = ref_edges[ref_edges > cp_en_at]
    after = fb_edges[fb_edges > cp_en_at]
    if enabled.size < 2 or after.size < 1:
        raise waveform.WaveformError("no edges after the pump is enabled")
    return Anchor(f_close, v_close, float(after[0] - enabled[0]), enabled)


def model_agreement(waves, start, curve, i_up, i_dn, q_offset, values, vtune="v(xtop.vtune)"):
    """Tuning voltage of the transistor loop and of the event model at each enabled reference
    edge, the model started from the anchor, and their difference as a share of the model's excursion."""
    v_tune = start.v_close[2]

    def vco(v):
        return start.f_close + curve(v) - curve(v_tune)

    _, _, v_model = loop.settle(start.v_close, start.start_error, 0.5 * (i_up + i_dn), curve.slope(v_tune), v_tune,
                                start.enabled.size, vco=vco, q_offset=q_offset, values=values, i_up=i_up, i_dn=i_dn)
    v_transistor = np.interp(start.enabled - 20e-12, waves["time"], waves[vtune])
    return v_transistor, v_model, waveform.step_error_pct(v_transistor, v_model)


# DECKS

def reference_source(vdd, pulses, stop, edge=50e-12):
    """A PWL reference, low until its first pulse; pulses are (rising edge, high time)."""
    if not pulses:
        return "vref ref_src 0 0"
    points = ["0 0"]
    for start, high in pulses:
        if start >= stop:
            break
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {vdd}", f"{start + high:.6e} {vdd}", f"{start + high + edge:.6e} 0"]
    return "vref ref_src 0 pwl(" + " ".join(points) + ")"


def stepped_source(name, schedule, edge=50e-12):
    """A held level through 1 kOhm, stepping at each (time, volts) of the schedule after the first."""
    (_, first), points = schedule[0], []
    for (start, level), (_, before) in zip(schedule[1:], schedule[:-1]):
        if level != before:
            points += [f"{start:.6e} {before}", f"{start + edge:.6e} {level}"]
    source = f"pwl(0 {first} {' '.join(points)})" if points else f"{first}"
    return [f"v{name} {name}_src 0 {source}", f"r{name} {name}_src {name} 1k"]


def top_ports(text=None):
    """Port names of mahiq_top, in order."""
    text = (ROOT / "circuits/mahiq_top.spice").read_text() if text is None else text
    found = re.search(r"(?ms)^\.subckt\s+mahiq_top\s+(.*?)\n(?!\+)", text)
    if not found:
        raise SpiceError("no .subckt mahiq_top in circuits/mahiq_top.spice")
    return found.group(1).replace("\n+", " ").split()


def top_deck(setting, title, code, pump_code, v_start, stop, cp_en_at=None, ref_pulses=(), saves=(), kick="", ports=None,
             preset_until=None, preset_level=0, reference=None, commands=("run",)):
    """The analog top with its stated loads, held codes, a reference through 50 Ohm and the
    filter capacitors preset to v_start. The pump is off until cp_en_at (never if None), and
    the preset input is asserted until preset_until (never if None) with the signed preset
    select at preset_level. reference replaces the reference source line, and commands the
    control lines that run the transient."""
    vdd = setting.vdd
    ports = ports or top_ports()
    lines = [title, f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             f'.include "{ROOT / "circuits/mahiq_top.spice"}"', "",
             "* SUPPLIES", "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "vmix mixer 0 0.6", "",
             "* REFERENCE AND LOGIC CLOCK",
             reference or reference_source(vdd, ref_pulses, stop),
             "rref ref_src ref_clk 50",
             f"vctl ctl_src 0 pulse(0 {vdd} 1n 100p 100p {T_CTRL / 2 - 100e-12:.6e} {T_CTRL:.6e})",
             "rctl ctl_src ctrl_clk 100", "", "* HELD CODES"]
    held = {f"bank{n}": level for n, level in enumerate(bits(code, 6))}
    held |= {f"icp{n}": level for n, level in enumerate(bits(pump_code, 4))}
    held |= {f"iq{n}": level for n, level in enumerate(bits(IQ_CODE, 7))}
    selects = sorted((port for port in ports if port.startswith("psel")), key=lambda port: int(port[4:]))
    span = 2 ** len(selects)
    if preset_level != 0 and not -span // 2 <= preset_level < span // 2:
        raise SpiceError(f"preset level {preset_level} does not fit {len(selects)} select bits")
    held |= dict(zip(selects, bits(preset_level % span, len(selects))))
    for name, level in held.items():
        lines += [f"v{name} {name}_src 0 {level * vdd}", f"r{name} {name}_src {name} 1k"]
    if preset_until is None:
        lines += ["vpreset preset_src 0 0"]
    else:
        lines += [f"vpreset preset_src 0 pwl(0 {vdd} {preset_until:.6e} {vdd} {preset_until + 50e-12:.6e} 0)"]
    lines += ["rpreset preset_src preset 1k"]
    if cp_en_at is None or cp_en_at <= 0:
        lines += [f"vcp_en cp_en_src 0 {0 if cp_en_at is None else vdd}"]
    else:
        lines += [f"vcp_en cp_en_src 0 pwl(0 0 {cp_en_at:.6e} 0 {cp_en_at + 50e-12:.6e} {vdd})"]
    lines += ["rcp_en cp_en_src cp_en 1k", "",
              "xtop " + " ".join("0" if port == "vss" else port for port in ports) + " mahiq_top",
              "", "* MIXER SWITCH LOADS", *spice.mixer_load(), "",
              "* PRESET FILTER AND START THE TANK",
              "* Held on C2 alone, the operating point carries no current through R2 and R3, so C1",
              "* and C3 start at the same voltage. Holding their nodes as well stops the operating point.",
              f".ic v(xtop.xlpf.nz)={v_start}", kick, f".tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
              ".save " + " ".join(saves) + " i(vsup_a) i(vsup_d)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands,
              "wrdata waves.txt " + " ".join(saves) + " i(vsup_a) i(vsup_d)", "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def curve_expression(curve, node):
    """The tuning curve as an ngspice expression of a node voltage, in Hz: the fitted polynomial
    in Horner form, carried on along its end tangents outside the fitted range."""
    offset, scale = curve.fit.mapparms()
    coefficients = curve.fit.coef

    def horner(values, variable):
        text = f"{values[-1]:.12e}"
        for value in reversed(values[:-1]):
            text = f"({value:.12e} + {variable} * {text})"
        return text

    inside = f"min(max({node}, {curve.low:.9e}), {curve.high:.9e})"
    mapped = f"({offset:.12e} + {scale:.12e} * {inside})"
    slope = np.polynomial.polynomial.polyder(coefficients) * scale
    return f"({horner(coefficients, mapped)} + {horner(slope, mapped)} * ({node} - {inside}))"


def subckt_ports(netlist_text, cell):
    """Port names of a subcircuit in the netlist, in order."""
    found = re.search(rf"(?m)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", netlist_text)
    if not found:
        raise SpiceError(f"no {cell} subcircuit in the netlist")
    return found.group(1).replace("\n+", " ").split()


def tuning_port(netlist_text):
    """Instance words of the vco resistor between vtune and the varactor channel."""
    channel, _ = varactor_nodes(netlist_text)
    found = re.search(r"(?ms)^\.subckt\s+vco\b.*?^\.ends", netlist_text)
    lines = [line.split("$")[0].split() for line in found.group(0).split("\n")]
    resistors = [words for words in lines if len(words) > 4 and words[0].lower().startswith("xr")
                 and {words[1], words[2]} == {"vtune", channel}]
    if len(resistors) != 1:
        raise SpiceError(f"{len(resistors)} resistors between vtune and the varactor channel, one expected")
    return resistors[0]


def with_step(deck, step):
    """The deck with the step and the largest step of its one transient set to step."""
    lines = deck.split("\n")
    found = [n for n, line in enumerate(lines) if line.startswith(".tran ")]
    if len(found) != 1 or len(lines[found[0]].split()) != 5:
        raise SpiceError(f"{len(found)} transient lines of the form .tran step stop start largest, one expected")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join([".tran", f"{step:.4e}", words[2], words[3], f"{step:.4e}"])
    return "\n".join(lines)


def settling_deck(setting, found, port_capacitance, stop, first_reference):
    """PFD, pump, filter, vmon and bias on transistors, closed through a behavioural oscillator
    and divider chain that follows the tuning curve, with the divided clock START_ERROR late."""
    vdd = setting.vdd
    first_divided = first_reference + START_ERROR
    pulses = [(first_reference - 25e-12 + n * T_REF, 0.5 * T_REF) for n in range(int(stop / T_REF) + 1)]
    port = tuning_port(setting.netlist_text)
    selects = [name for name in subckt_ports(setting.netlist_text, "vpre") if name.startswith("sel")]
    lines = ["closed loop with a behavioural oscillator and dividers", f'.include "{setting.header}"',
             f'.include "{setting.netlist}"', "",
             "* SUPPLIES", "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "",
             "* REFERENCE AND LOGIC CLOCK", reference_source(vdd, pulses, stop), "rref ref_src ref_clk 50",
             f"vctl ctl_src 0 pulse(0 {vdd} 1n 100p 100p {T_CTRL / 2 - 100e-12:.6e} {T_CTRL:.6e})",
             "rctl ctl_src ctrl_clk 100", "", "* HELD CODES"]
    held = {f"icp{n}": level for n, level in enumerate(bits(found["calibration"].pump_code, 4))}
    held |= {"preset": 0, "cp_en": 1} | {f"p{name}": 0 for name in selects}
    for name, level in held.items():
        lines += [f"v{name} {name}_src 0 {level * vdd}", f"r{name} {name}_src {name} 1k"]
    vpre = {"out": "vpre", "vbn": "vbn", "vdd": "vdd", "vss": "0"} | {name: f"p{name}" for name in selects}
    vpre_line = "xvpre " + " ".join(vpre[name] for name in subckt_ports(setting.netlist_text, "vpre")) + " vpre"

    lines += ["",
              "* TRANSISTOR BLOCKS", "xbias vbn iref vdda vdd 0 bias", "xpfd ref_clk fb up dn vdd 0 pfd",
              "xcp up dn cp_out icp0 icp1 icp2 icp3 cp_en iref vdd 0 cp", "xlpf cp_out vtune preset vpre vdd vdda 0 lpf",
              vpre_line, "xvmon vtune ctrl_clk above below vdd 0 vmon", "",
              "* OSCILLATOR TUNING PORT",
              " ".join([port[0] + "_port", "vtune", "varactor", "0", *port[4:]]),
              f"c_port varactor 0 {port_capacitance:.6e}", "",
              "* BEHAVIOURAL OSCILLATOR AND DIVIDERS",
              "* The node holds the divided phase less the reference's, in cycles, so that its",
              "* value stays small and the tolerances keep their meaning over the whole run.",
              f"bphase 0 phase i = 1e-12 * ({curve_expression(found['curve'], 'v(varactor)')} / {loop.N_DIV} - {loop.F_REF:.9e})",
              "cphase phase 0 1p", "rphase phase 0 1e12",
              f"bfb fb_src 0 v = {vdd / 2} * (1 + tanh(33 * sin(6.283185307179586 * ({loop.F_REF:.9e} * "
              f"(time - {first_divided:.6e}) + v(phase)))))",
              "rfb fb_src fb 100", "c_w_fb fb 0 5f", "",
              "* PRESET FILTER",
              f".ic v(phase)=0 v(cp_out)={found['v_lock']:.6f} v(xlpf.nz)={found['v_lock']:.6f} "
              f"v(vtune)={found['v_lock']:.6f} v(varactor)={found['v_lock']:.6f}",
              f".tran 25p {stop:.6e} 0 25p"]
    saves = ["v(fb)", "v(ref_clk)", "v(cp_out)", "v(xlpf.nz)", "v(vtune)", "v(phase)"]
    lines += [".save " + " ".join(saves), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata waves.txt " + " ".join(saves), "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_anchor(waves, vdd, curve):
    """The settling run's start: filter voltages just before the first reference edge, the
    first phase error, and the oscillator on the tuning curve."""
    time = waves["time"]
    enabled = waveform.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    after = waveform.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    if enabled.size < 2 or after.size < 1:
        raise waveform.WaveformError("too few edges in the settling run")
    v_start = np.array([float(np.interp(enabled[0] - 20e-12, time, waves[name]))
                        for name in ("v(cp_out)", "v(xlpf.nz)", "v(vtune)")])
    return Anchor(curve(v_start[2]), v_start, float(after[0] - enabled[0]), enabled)


def lpf_elements(netlist_text):
    """Instance lines of the filter's five elements and its C2 preset switch, from the lpf subcircuit."""
    found = re.search(r"(?ms)^\.subckt\s+lpf\b.*?^\.ends", netlist_text)
    if not found:
        raise SpiceError("no lpf subcircuit in the netlist")
    lines = {}
    for line in found.group(0).split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() in ("xc1", "xr2", "xc2", "xr3", "xc3", "xswitch2"):
            lines[words[0].lower()] = words
    missing = [name for name in ("xc1", "xr2", "xc2", "xr3", "xc3", "xswitch2") if name not in lines]
    if missing:
        raise SpiceError(f"the lpf subcircuit has no {', '.join(missing)}")
    return lines


def sweep_windows(codes, first=SWITCH_MEASURE):
    """Switch time and read window of each code of a bank sweep, the first code read for
    `first` after the start-up."""
    # A carry into bit 3 or above switches the large bank switches and leaves their bank
    # nodes floating on 10 kOhm. Read 0.15 to 0.65 ns after the carry into bit 5, the
    # frequency was 27 MHz below the long window's reading. Such a code, and the one
    # after a carry into bit 4 or above, keep the long settle and window. After a switch
    # of the lower bits alone the short window reads within 0.5 MHz of the long one.
    if not codes:
        raise ValueError("a bank sweep needs at least one code")
    starts, windows = [0.0], [(START_UP, START_UP + first)]
    for n in range(1, len(codes)):
        carry = (codes[n] ^ codes[n - 1]) >> 3 or (n > 1 and (codes[n - 1] ^ codes[n - 2]) >> 4)
        settle, measure = (SWITCH_SETTLE, SWITCH_MEASURE) if carry else (STEP_SETTLE, STEP_MEASURE)
        start = windows[-1][1]
        starts.append(start)
        windows.append((start + settle, start + settle + measure))
    return starts, windows


# BLOCK MEASUREMENTS

class Corner:
    def __init__(self, setting):
        self.setting = setting
        self.runs = 0
        # A behavioural oscillator is a source on the tank, which takes no initial condition.
        self.standin_vco = "vco" in setting.standins
        self.pump_gains = (1.0, 1.0)
        self.pump_held = {}

    def spice(self, name, deck):
        log, cpu = spice.run(self.setting, name, deck)
        self.runs += 1
        print(f"note: cpu {name} {cpu:.1f} s")
        return log

    def oscillator(self, name, bank, tune, span, saves=("v(tank_p)", "v(tank_n)")):
        """One oscillator run loaded as in the top (the quadrature divider with both buffers,
        their pin loads, div4, c2c and qload). bank and tune are (time, value) schedules."""
        s = self.setting
        lines = [f"oscillator {name}", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "vmix mixer 0 0.6"]
        source = f"pwl({' '.join(f'{start:.6e} {level}' for start, level in tune)})" if len(tune) > 1 else tune[0][1]
        lines += [f"vtune tune_src 0 {source}", "rtune tune_src tune 1k"]
        for bit in range(6):
            lines += stepped_source(f"bank{bit}", [(start, ((code >> bit) & 1) * s.vdd) for start, code in bank])
        for n, level in enumerate(bits(IQ_CODE, 7)):
            lines += [f"viq{n} iq{n}_src 0 {level * s.vdd}", f"riq{n} iq{n}_src iq{n} 1k"]
        lines += ["xbias vbn iref vdda vdd 0 bias", "xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4",
                  "xcoil tank_p tank_n vdda 0 coil",
                  "xvco tank_p tank_n tune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda 0 vco",
                  "xqdiv tank_p tank_n i_p i_n q_p q_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 vbn vdda vdd 0 qdiv",
                  "xobuf_i i_p i_n bi_p bi_n lo_ip lo_in vbn vdda vdd 0 obuf",
                  "xobuf_q q_p q_n bq_p bq_n lo_qp lo_qn vbn vdda vdd 0 obuf",
                  "xqload q_p q_n vbn vdda 0 qload", "xdiv4 i_p i_n d4_p d4_n vbn vdda 0 div4",
                  "xc2c d4_p d4_n f1056 vbn vdda vdd 0 c2c", *spice.mixer_load(),
                  "" if self.standin_vco else KICK.format(p="tank_p", n="tank_n"),
                  f".tran {STEP:.4e} {span:.6e} 0 {STEP:.4e}", ".save " + " ".join(saves),
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
                  "wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
        self.spice(name, "\n".join(lines) + "\n")
        return waveform.read_wrdata(s.folder / "waves.txt")

    def bank_sweep(self, name, codes, v_tune, measure=SWITCH_MEASURE):
        """Frequency of each code with v_tune held, the codes switched in turn in one run."""
        starts, windows = sweep_windows(codes, measure)
        waves = self.oscillator(name, list(zip(starts, codes)), [(0.0, v_tune)], windows[-1][1])
        edges = waveform.crossings(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, "rise")
        found = {}
        for code, (start, stop) in zip(codes, windows):
            inside = edges[(edges >= start) & (edges <= stop)]
            if inside.size < 4:
                raise waveform.WaveformError(f"{inside.size} oscillator edges at code {code} in {name}")
            found[code] = (inside.size - 1) / (inside[-1] - inside[0])
        return found

    def tuning_curve(self, code):
        """Frequency against the static tuning voltage at one code, from a ramp of vtune up
        over the window, a short hold and a ramp back down."""
        # The varactor's channel follows vtune through 10 kOhm and its gates are held from
        # replicas, and during the ramp the gates move with it (by up to 150 mV). The
        # frequency is therefore read against the channel less the gates' shift from their
        # operating point, each averaged over the point, which is where the same bias falls
        # in steady state. Gates of one replica move together. With two replicas their
        # shifts differ, and the share of each is the one that fits the points best.
        channel, gates = varactor_nodes(self.setting.netlist_text)
        low, high = RAMP_ENDS
        top = RAMP_START + RAMP
        span = top + RAMP_HOLD + RAMP
        saves = ("v(tank_p)", "v(tank_n)", f"v(xvco.{channel})", *(f"v(xvco.{gate})" for group in gates for gate in group))
        tune = [(0.0, low), (RAMP_START, low), (top, high), (top + RAMP_HOLD, high), (span, low)]
        waves = self.oscillator(f"ramp_{code}", [(0.0, code)], tune, span, saves=saves)
        shifts = [np.mean([waves[f"v(xvco.{gate})"] - waves[f"v(xvco.{gate})"][0] for gate in group], axis=0)
                  for group in gates]
        tank, v_channel = waves["v(tank_p)"] - waves["v(tank_n)"], waves[f"v(xvco.{channel})"]
        return best_curve(waves["time"], tank, v_channel, shifts)

    def filter_loads(self, code, pump_code, v_lock, values, frequency=10e6):
        """Capacitance that the pump, the preset switches, vmon and the oscillator's tuning port
        add to the filter's in and vtune nodes at lock, from one AC point driven into each node."""
        s = self.setting
        selects = [name for name in subckt_ports(s.netlist_text, "vpre") if name.startswith("sel")]
        vpre = {"out": "vpre", "vbn": "vbn", "vdd": "vdd", "vss": "0"} | {name: "0" for name in selects}
        admittances = {}
        for node in ("cp_out", "vtune"):
            lines = ["filter node load", f'.include "{s.header}"', f'.include "{s.netlist}"',
                     "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", f"vdrive {node} 0 dc {v_lock} ac 1",
                     "vup up_src 0 0", "rup up_src up 100", "vdn dn_src 0 0", "rdn dn_src dn 100",
                     f"ven en 0 {s.vdd}", "vpreset preset_src 0 0", "rpreset preset_src preset 1k",
                     "vclock ctrl_clk 0 0"]
            lines += [f"vicp{n} icp{n} 0 {level * s.vdd}" for n, level in enumerate(bits(pump_code, 4))]
            lines += [f"vbank{bit} bank{bit} 0 {level * s.vdd}" for bit, level in enumerate(bits(code, 6))]
            lines += ["xbias vbn iref vdda vdd 0 bias", "xcp up dn cp_out icp0 icp1 icp2 icp3 en iref vdd 0 cp",
                      "xlpf cp_out vtune preset vpre vdd vdda 0 lpf",
                      "xvpre " + " ".join(vpre[name] for name in subckt_ports(s.netlist_text, "vpre")) + " vpre",
                      "xvmon vtune ctrl_clk above below vdd 0 vmon", "xcoil tank_p tank_n vdda 0 coil",
                      "xvco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda 0 vco",
                      ".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
                      "let y_real = -real(i(vdrive))", "let y_imag = -imag(i(vdrive))",
                      'echo "y_real = $&y_real"', 'echo "y_imag = $&y_imag"', ".endc", ".end"]
            printed = spice.values(self.spice(f"load_{node}", "\n".join(lines) + "\n"))
            if "y_real" not in printed or "y_imag" not in printed:
                raise SpiceError(f"the filter load deck printed no admittance into {node}")
            admittances[node] = complex(printed["y_real"], printed["y_imag"])
        return filter_node_loads(admittances["cp_out"], admittances["vtune"], 2 * math.pi * frequency, values)

    def port_capacitance(self, code, v_tune):
        """Small-signal capacitance of the oscillator's tuning port at the operating point, from
        one AC point at 1 MHz, where the channel resistor is negligible."""
        s = self.setting
        lines = ["oscillator tuning port", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", f"vport vtune 0 dc {v_tune} ac 1"]
        for bit, level in enumerate(bits(code, 6)):
            lines += [f"vbank{bit} bank{bit}_src 0 {level * s.vdd}", f"rbank{bit} bank{bit}_src bank{bit} 1k"]
        lines += ["xbias vbn iref vdda vdd 0 bias", "xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4",
                  "xcoil tank_p tank_n vdda 0 coil",
                  "xvco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda 0 vco",
                  ".control", "set num_threads=1", "ac lin 1 1e6 1e6",
                  "let c_port = -imag(i(vport)) / (2 * pi * 1e6)", 'echo "c_port = $&c_port"', ".endc", ".end"]
        capacitance = spice.values(self.spice("tuning_port", "\n".join(lines) + "\n")).get("c_port")
        if capacitance is None or capacitance <= 0:
            raise SpiceError("the tuning port deck printed no positive capacitance")
        return capacitance

    def pump_current(self, v_out, code):
        """Up and down currents that the loop sees at a code with the output at v_out: the held
        currents of pump_dc, each scaled by its charge gain once pump_gain has measured it."""
        i_up, i_dn = self.pump_dc(v_out, code)
        return i_up * self.pump_gains[0], i_dn * self.pump_gains[1]

    def pump_dc(self, v_out, code):
        """Up and down currents of the pump at a code into a held output at v_out."""
        return self.pump_dc_codes(v_out, [code])[code]

    def pump_dc_codes(self, v_out, codes):
        """Up and down currents of the pump at each code into a held output at v_out, kept for
        later calls. One deck holds an up and a down pump, each with its own bias block, and
        alters the code bits between operating points."""
        s = self.setting
        missing = sorted({code for code in codes if (v_out, code) not in self.pump_held})
        if missing:
            lines = [f"pump held currents at codes {' '.join(map(str, missing))}", f'.include "{s.header}"',
                     f'.include "{s.netlist}"', "", "* SUPPLIES AND DRIVE", "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}",
                     f"ven en 0 {s.vdd}", *[f"vicp{n} icp{n} 0 0" for n in range(4)]]
            for side, up, dn in (("up", 1, 0), ("dn", 0, 1)):
                lines += ["", f"* {side.upper()} HELD ON",
                          f"vup_{side} up_{side}_src 0 {up * s.vdd}", f"rup_{side} up_{side}_src up_{side} 100",
                          f"vdn_{side} dn_{side}_src 0 {dn * s.vdd}", f"rdn_{side} dn_{side}_src dn_{side} 100",
                          f"xbias_{side} vbn_{side} iref_{side} vdda vdd 0 bias",
                          f"xcp_{side} up_{side} dn_{side} out_{side} icp0 icp1 icp2 icp3 en iref_{side} vdd 0 cp",
                          f"vout_{side} out_{side} 0 {v_out}"]
            control = [".control", "set num_threads=1"]
            for code in missing:
                control += [f"alter vicp{n} dc = {level * s.vdd}" for n, level in enumerate(bits(code, 4))]
                control += ["op"] + [f"let i_{side}_{code} = i(vout_{side})" for side in ("up", "dn")]
                control += [f'echo "i_{side}_{code} = $&i_{side}_{code}"' for side in ("up", "dn")]
            log = self.spice(f"pump_{'_'.join(map(str, missing))}", "\n".join(lines + control + [".endc", ".end"]) + "\n")
            printed = spice.values(log)
            for code in missing:
                if f"i_up_{code}" not in printed or f"i_dn_{code}" not in printed:
                    raise SpiceError(f"the pump bench printed no current at code {code}")
                i_up, i_dn = printed[f"i_up_{code}"], -printed[f"i_dn_{code}"]
                if i_up <= 0 or i_dn <= 0:
                    raise SpiceError(f"the pump gives {i_up * 1e6:.1f} uA up and {i_dn * 1e6:.1f} uA down at code {code}")
                self.pump_held[(v_out, code)] = (i_up, i_dn)
        return {code: self.pump_held[(v_out, code)] for code in codes}

    def pump_offset(self, v_out, code):
        """Net charge a reference cycle from the PFD and pump into the filter at v_out, with
        the reference and the divided clock in phase (positive: into the filter)."""
        return self.pump_charge(v_out, code, 0.0)

    def pump_charge(self, v_out, code, error, cycles=12, kept=8):
        """Net charge a reference cycle from the PFD and pump into the filter, started with every
        capacitor at v_out and the divided clock `error` late (positive: into the filter)."""
        # The filter is the load, not a held node. Its C1 node swings by about 50 mV in each
        # cycle, and into a held output the pump gave 6 fC a cycle more at a 16 ps error.
        s = self.setting
        reference = f"pulse(0 {s.vdd} 1n 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"
        divided = f"pulse(0 {s.vdd} {1e-9 + error:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"
        stop = 1e-9 + cycles * T_REF
        selects = [name for name in subckt_ports(s.netlist_text, "vpre") if name.startswith("sel")]
        vpre = {"out": "vpre", "vbn": "vbn", "vdd": "vdd", "vss": "0"} | {name: "0" for name in selects}
        deck = "\n".join([
            "pump charge into the filter", f'.include "{s.header}"', f'.include "{s.netlist}"',
            "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "xbias vbn iref vdda vdd 0 bias",
            f"vref ref_src 0 {reference}", "rref ref_src ref 100", f"vfb fb_src 0 {divided}", "rfb fb_src fb 100",
            *[f"vicp{n} icp{n} 0 {level * s.vdd}" for n, level in enumerate(bits(code, 4))],
            f"ven en 0 {s.vdd}", "vpreset preset_src 0 0", "rpreset preset_src preset 1k",
            "xpfd ref fb up dn vdd 0 pfd", "xcp up dn pump_out icp0 icp1 icp2 icp3 en iref vdd 0 cp",
            "vprobe pump_out out 0", "xlpf out vtune preset vpre vdd vdda 0 lpf",
            "xvpre " + " ".join(vpre[name] for name in subckt_ports(s.netlist_text, "vpre")) + " vpre",
            f".ic v(out)={v_out} v(xlpf.nz)={v_out} v(vtune)={v_out}", ".option reltol=2e-4",
            f".tran 5p {stop:.6e} 0 40p", ".control", "set num_threads=1", "run",
            f"meas tran i_mean avg i(vprobe) from={stop - kept * T_REF:.6e} to={stop:.6e}",
            f"let q_cycle = i_mean * {T_REF:.6e}", 'echo "q_cycle = $&q_cycle"', ".endc", ".end"])
        name = "pump_offset" if error == 0 else f"pump_charge_{error * 1e12:+.0f}ps"
        charge = spice.values(self.spice(name, deck)).get("q_cycle")
        if charge is None:
            raise SpiceError(f"the pump charge bench printed no charge at {error * 1e12:+.0f} ps")
        return charge

    def pump_gain(self, v_out, code, i_up, i_dn, error=GAIN_ERROR):
        """Charge gains of the PFD and pump at a code with held currents i_up and i_dn, from the
        net charge a cycle with the divided clock `error` late, in phase and `error` early. Later
        calls of pump_current carry them. Returns the gains and the in-phase charge."""
        late, in_phase, early = (self.pump_charge(v_out, code, shift) for shift in (error, 0.0, -error))
        self.pump_gains = pump_gains(late, in_phase, early, i_up, i_dn, error)
        return self.pump_gains, in_phase

    def filter_values(self):
        """The five filter elements at the corner, each alone from its lpf instance line (resistors
        from the operating point, capacitors at 1 MHz), and the on-resistance of the C2 preset switch."""
        s = self.setting
        found = lpf_elements(s.netlist_text)
        lines = ["filter elements", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "vsup_d vdd 0 {vdd}", "vsup_a vdda 0 {vdda}", f"vlevel level 0 {V_PRESET}",
                 f"vprobe probe 0 {V_PRESET + 0.01}"]
        for name in ("xr2", "xr3"):
            words = found[name]
            lines += [f"v_{name} {name}_a 0 dc 1", " ".join([words[0], f"{name}_a", "0", "0", *words[4:]])]
        for name in ("xc1", "xc2", "xc3"):
            words = found[name]
            lines += [f"v_{name} {name}_a 0 dc 0 ac 1", " ".join([words[0], f"{name}_a", "0", *words[3:]])]

        # C2 preset switch between a probe 10 mV above the level and the level, gate driven from vdda
        switch = found["xswitch2"]
        lines += [" ".join([switch[0], "probe", "vdda", "level", "0", *switch[5:]])]
        lines += [".control", "set num_threads=1", "op",
                  "let r2 = -1 / i(v_xr2)", "let r3 = -1 / i(v_xr3)", "let r_preset = -0.01 / i(vprobe)",
                  'echo "r2 = $&r2"', 'echo "r3 = $&r3"', 'echo "r_preset = $&r_preset"',
                  "ac lin 1 1e6 1e6"]
        for name in ("c1", "c2", "c3"):
            lines += [f"let {name} = -imag(i(v_x{name})) / (2 * pi * 1e6)", f'echo "{name} = $&{name}"']
        lines += [".endc", ".end"]
        log = self.spice("filter", "\n".join(lines) + "\n")
        printed = spice.values(log)
        names = ("c1", "r2", "c2", "r3", "c3", "r_preset")
        missing = [name for name in names if name not in printed]
        if missing:
            raise SpiceError(f"the filter deck printed no {', '.join(missing)}")
        if any(printed[name] <= 0 for name in names):
            raise SpiceError("the filter deck measured an element that is not positive")
        return loop.FilterValues(*(printed[name] for name in names[:5])), printed["r_preset"]


# CHARACTERISATION

def characterise(corner):
    """Filter, searched code, tuning curve, gain calibration and pump at this corner."""
    values, r_preset = corner.filter_values()

    measured = {}

    def at_preset(code):
        if code not in measured:
            measured[code] = corner.bank_sweep(f"search_{code}", [code], V_PRESET, SEARCH_MEASURE)[code]
        return measured[code]

    code = search(at_preset)
    curve = corner.tuning_curve(code)
    # The logic recounts over 62 us, long after the start-up drift of the search runs.
    calibration = calibrate(curve(V_PRESET), curve)
    v_lock = curve.voltage(F_TARGET)

    # PUMP AS THE LOOP SEES IT
    # The PFD and pump deliver a little more or less than the held current times the
    # phase error, so i_up and i_dn carry the measured charge gains from here on.
    i_up, i_dn = corner.pump_dc(v_lock, calibration.pump_code)
    (gain_up, gain_dn), q_offset = corner.pump_gain(v_lock, calibration.pump_code, i_up, i_dn)

    # FILTER AS THE LOOP SEES IT
    # The pump, the preset switches, vmon and the tuning port add about a seventh to C1
    # and two fifths to C3, which the model must carry to follow the transistor loop.
    loads = corner.filter_loads(code, calibration.pump_code, v_lock, values)
    loaded = values._replace(c1=values.c1 + loads[0], c3=values.c3 + loads[1])
    return {"values": loaded, "elements": values, "loads": loads, "r_preset": r_preset, "measured": measured,
            "code": code, "curve": curve, "calibration": calibration, "v_lock": v_lock, "k_vco": curve.slope(v_lock),
            "i_up": gain_up * i_up, "i_dn": gain_dn * i_dn, "gain_up": gain_up, "gain_dn": gain_dn,
            "q_offset": q_offset}


def measure_bands(corner, found):
    """Both ends of the tuning window for every code that reaches into the covered span."""
    curve = found["curve"]
    below, above = curve(V_PRESET) - curve(WINDOW[0]), curve(WINDOW[1]) - curve(V_PRESET)
    codes = band_codes(found["measured"], below, above)
    bands, batch = {}, 0
    while codes:
        low = corner.bank_sweep(f"band_low_{batch}", codes, WINDOW[0])
        high = corner.bank_sweep(f"band_high_{batch}", codes, WINDOW[1])
        bands |= {code: (low[code], high[code]) for code in codes}
        codes, batch = bands_complete(bands), batch + 1
    return bands


def lock_span(curve, bands):
    """Lock voltages the search can leave: half the largest code step in the span either side of the preset."""
    steps = [0.5 * (bands[code][0] - bands[code + 1][0] + bands[code][1] - bands[code + 1][1])
             for code in bands if code + 1 in bands and bands[code + 1][1] >= COVER[0] and bands[code][0] <= COVER[1]]
    half = 0.5 * max(steps)
    f_preset = curve(V_PRESET)
    edges = curve(max(WINDOW[0], curve.low)), curve(min(WINDOW[1], curve.high))
    low = curve.voltage(min(max(f_preset - half, edges[0]), edges[1]))
    high = curve.voltage(min(max(f_preset + half, edges[0]), edges[1]))
    return low, high, half


def gain_over_span(corner, found, span, points=15):
    """Loop gain and bandwidth over the span of lock voltages, each with the pump code that the
    calibration would set for a part locking there at this code."""
    curve, values, pumps = found["curve"], found["values"], {}
    codes = []
    for v_lock in np.linspace(span[0], span[1], points):
        shift = F_TARGET - curve(v_lock)
        codes.append(calibrate(curve(V_PRESET) + shift, lambda v: curve(v) + shift).pump_code)
    corner.pump_dc_codes(found["v_lock"], codes)

    results = []
    for v_lock, code in zip(np.linspace(span[0], span[1], points), codes):
        if code not in pumps:
            pumps[code] = 0.5 * sum(corner.pump_current(found["v_lock"], code))
        k_vco = curve.slope(v_lock)
        bandwidth, _ = loop.bandwidth_and_peaking(pumps[code], k_vco, values=values)
        results.append((v_lock, code, loop_gain(k_vco, pumps[code]), bandwidth))
    return results


def curve_function(curve):
    """The tuning curve as a plain function of one float, the same polynomial and end tangents
    in Horner form. The event model calls it a few hundred thousand times a relock, where the
    polynomial class costs most of the bench's own CPU."""
    offset, scale = (float(value) for value in curve.fit.mapparms())
    coefficients = [float(value) for value in reversed(curve.fit.coef)]
    slopes = [float(value) for value in reversed(np.polynomial.polynomial.polyder(curve.fit.coef) * scale)]
    low, high = curve.low, curve.high

    def frequency(v):
        end = min(max(v, low), high)
        x = offset + scale * end
        value = slope = 0.0
        for coefficient in coefficients:
            value = value * x + coefficient
        for coefficient in slopes:
            slope = slope * x + coefficient
        return value + slope * (v - end)
    return frequency


def relock(found, vdd):
    """Worst relock time over starting filter voltages at both rails and a spread of phase errors."""
    curve, calibration = curve_function(found["curve"]), found["calibration"]
    worst = 0.0
    for v_from in (0.0, vdd):
        for share in (-0.4, 0.0, 0.4):
            time = loop.relock_time(curve, level_voltage(calibration.centre), 0.5 * (found["i_up"] + found["i_dn"]),
                                    share * T_REF, v_from=v_from, t_hold=PRESET_HOLD, r_switch=found["r_preset"],
                                    cycles=RELOCK_CYCLES, values=found["values"], i_up=found["i_up"],
                                    i_dn=found["i_dn"])
            worst = max(worst, time)
    return worst


def reference_spur(corner, found):
    """Spur at I at 264 MHz offset from the PFD and pump in lock at the calibrated code, in dBc."""
    s = corner.setting
    corner.spice("spur", spur.pump_deck(s.header, s.netlist, s.vdd, found["v_lock"], code=found["calibration"].pump_code))
    time, current = spur.pump_current(waveform.read_wrdata(s.folder / "waves.txt"))
    return spur.reference_spur_dbc(time, current, found["k_vco"], found["values"]._asdict())


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def ripple_figures(corner, found, i_cp):
    """Movement of the I edges for the supply ripple at the searched code, the lock voltage and
    the calibrated pump current, with its parts and the bench figures behind them."""
    before = cpu_seconds()
    result, push, push_fast, feedback_step, buffer_step = ripple.supply_ripple(
        corner.setting, found["code"], found["v_lock"], i_cp, found["k_vco"], found["values"])
    return {"push_mhz_per_v": push / 1e6, "push_fast_mhz_per_v": push_fast / 1e6,
            "feedback_step_ps": feedback_step * 1e12, "buffer_step_ps": buffer_step * 1e12,
            "ripple_pushing_ps": result.pushing, "ripple_feedback_ps": result.feedback,
            "ripple_buffer_ps": result.buffer, "ripple_pp_ps": result.total, "ripple_cpu_s": cpu_seconds() - before}


TUNING_FILE = "tuning.json"


def tuning_data(setting, found, bands, points=46):
    """What doc/plots.py draws of the bands: the searched code's fitted curve, both window ends
    of every measured code and the search's frequencies at the preset voltage."""
    curve = found["curve"]
    v = np.linspace(curve.low, curve.high, points)
    return {"corner": setting.corner, "run": "signoff" if "SIGNOFF_DIR" in os.environ else "by hand",
            "code": found["code"], "v_lock": found["v_lock"], "f_target": F_TARGET, "window": list(WINDOW),
            "cover": list(COVER), "fit_rms_hz": curve.residual,
            "curve": {"v": v.tolist(), "f": [curve(x) for x in v]},
            "bands": {str(code): list(ends) for code, ends in sorted(bands.items())},
            "preset": {"v": V_PRESET, "f": {str(code): f for code, f in sorted(found["measured"].items())}}}


# BENCHES

def report_common(found):
    calibration, values = found["calibration"], found["values"]
    i_cp = 0.5 * (found["i_up"] + found["i_dn"])
    report("filter_c1_pf", values.c1 * 1e12)
    report("filter_r2_kohm", values.r2 * 1e-3)
    report("filter_c2_pf", values.c2 * 1e12)
    report("filter_r3_kohm", values.r3 * 1e-3)
    report("filter_c3_pf", values.c3 * 1e12)
    report("preset_switch_ohm", found["r_preset"])
    report("lock_code", found["code"])
    report("lock_v", found["v_lock"])
    report("k_vco_mhz_per_v", found["k_vco"] / 1e6)
    report("curve_fit_rms_mhz", found["curve"].residual / 1e6)
    report("search_offset_mhz", (found["measured"][found["code"]] - found["curve"](V_PRESET)) / 1e6)
    report("cal_fail", int(calibration.failed))
    report("cal_residual", calibration.residual)
    report("cal_centre_level", calibration.centre)
    report("cal_k_mhz_per_v", calibration.k_measured / 1e6)
    report("pump_code", calibration.pump_code)
    report("i_cp_ua", i_cp * 1e6)
    report("pump_mismatch_pct", 100 * (found["i_up"] - found["i_dn"]) / i_cp)
    return i_cp


def model_bench(corner):
    # The tuning data is written only by a run that ends, so a stale file never stands for a failed run.
    (corner.setting.folder / TUNING_FILE).unlink(missing_ok=True)
    found = characterise(corner)
    curve, values = found["curve"], found["values"]
    i_cp = report_common(found)
    gains = [curve.slope(v) for v in np.linspace(GAIN_WINDOW[0], GAIN_WINDOW[1], 26)]
    report("k_vco_low_mhz_per_v", min(gains) / 1e6)
    report("k_vco_high_mhz_per_v", max(gains) / 1e6)

    # LOOP AT THE SEARCHED CODE
    bandwidth, peaking = loop.bandwidth_and_peaking(i_cp, found["k_vco"], values=values)
    report("loop_gain", loop_gain(found["k_vco"], i_cp))
    report("bandwidth_mhz", bandwidth / 1e6)
    report("peaking_db", peaking)

    # BANDS
    bands = measure_bands(corner, found)
    cover_low, cover_high, overlap, pair = band_cover(bands)
    report("band_codes", len(bands))
    report("cover_low_ghz", cover_low / 1e9)
    report("cover_high_ghz", cover_high / 1e9)
    report("band_overlap_mhz", overlap / 1e6)
    report("band_overlap_code", pair)

    # GAIN OVER THE LOCK SPAN
    low, high, half_step = lock_span(curve, bands)
    spread = gain_over_span(corner, found, (low, high))
    report("span_low_v", low)
    report("span_high_v", high)
    report("gain_low", min(row[2] for row in spread))
    report("gain_high", max(row[2] for row in spread))
    report("bandwidth_worst_low_mhz", min(row[3] for row in spread) / 1e6)
    report("bandwidth_worst_high_mhz", max(row[3] for row in spread) / 1e6)

    report("relock_us", relock(found, corner.setting.vdd) * 1e6)
    report("ref_spur_dbc", reference_spur(corner, found))

    # SUPPLY RIPPLE
    for name, value in ripple_figures(corner, found, i_cp).items():
        report(name, value)

    (corner.setting.folder / TUNING_FILE).write_text(json.dumps(tuning_data(corner.setting, found, bands), indent=1))
    report("cpu_s", cpu_seconds())


def settling_run(corner, found, q_offset, span):
    """The settling run, with a behavioural oscillator and dividers fitted at the corner."""
    s = corner.setting
    first_reference = 1e-9
    stop = first_reference + span
    c_port = corner.port_capacitance(found["code"], found["v_lock"])
    before = cpu_seconds()
    corner.spice("settling", settling_deck(s, found, c_port, stop, first_reference))
    cpu = cpu_seconds() - before
    waves = waveform.read_wrdata(s.folder / "waves.txt")
    figures = settling_figures(waves, s.vdd)
    start = settling_anchor(waves, s.vdd, found["curve"])
    v_transistor, v_model, step_error = model_agreement(waves, start, found["curve"], found["i_up"], found["i_dn"],
                                                        q_offset, found["values"], vtune="v(vtune)")
    np.savetxt(s.folder / "step.txt", np.column_stack([start.enabled, v_transistor, v_model]),
               header="reference edge s, vtune of the settling run V, vtune of the model V")
    figures |= {"port_c_ff": c_port * 1e15, "start_error_ps": start.start_error * 1e12,
                "v_start_offset_mv": (start.v_close[2] - found["v_lock"]) * 1e3,
                "vtune_peak_v": float(np.max(v_transistor)), "step_error_pct": step_error, "settling_cpu_s": cpu}
    return figures


def preset_level(v_lock):
    """Signed preset select nearest the lock voltage."""
    return clip(nearest((v_lock - V_PRESET) / LEVEL_STEP), PRESET_LEVELS)


def trapezoidal_ratio(steps):
    """Frequency of a lossless LC tank integrated by the trapezoidal rule at `steps` equal
    steps a cycle, over its true frequency."""
    if steps <= 2:
        raise ValueError(f"{steps} steps a cycle cannot resolve an oscillator")
    return steps / math.pi * math.atan(math.pi / steps)


def top_lock_voltage(curve, step=TOP_STEP, curve_step=STEP):
    """Tuning voltage at which the oscillator runs at F_TARGET with the run's step, from the
    tuning curve read at curve_step, on its end tangent beyond the fitted range."""
    ratio = trapezoidal_ratio(1 / (step * F_TARGET)) / trapezoidal_ratio(1 / (curve_step * F_TARGET))
    return curve.voltage(F_TARGET / ratio, *(level_voltage(level) for level in PRESET_LEVELS))


def preset_outputs(corner, levels):
    """Output of vpre at each signed preset select, from its operating point with the bias."""
    s = corner.setting
    ports = subckt_ports(s.netlist_text, "vpre")
    selects = sorted((name for name in ports if name.startswith("sel")), key=lambda name: int(name[3:]))
    outputs = {}
    for level in levels:
        held = dict(zip(selects, bits(level % 2 ** len(selects), len(selects))))
        wiring = {"out": "out", "vbn": "vbn", "vdd": "vdd", "vss": "0"} | {name: f"p{name}" for name in selects}
        lines = [f"preset level {level}", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "xbias vbn iref vdda vdd 0 bias",
                 "xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4"]
        lines += [f"vp{name} p{name} 0 {held[name] * s.vdd}" for name in selects]
        lines += ["xvpre " + " ".join(wiring[name] for name in ports) + " vpre", "c_w_out out 0 20f",
                  ".control", "set num_threads=1", "op", 'echo "v_preset = $&v(out)"', ".endc", ".end"]
        found = spice.values(corner.spice(f"preset_{level % 2 ** len(selects)}", "\n".join(lines) + "\n")).get("v_preset")
        if found is None:
            raise SpiceError(f"the preset deck printed no output at level {level}")
        outputs[level] = found
    return outputs


def held_level(corner, v_lock):
    """The preset select whose vpre output is nearest v_lock, among the nominal level and its
    neighbours, and that output."""
    # vpre's levels stray from their nominal values by up to 23 mV (fast).
    nominal = preset_level(v_lock)
    outputs = preset_outputs(corner, sorted({clip(nominal + shift, PRESET_LEVELS) for shift in (-1, 0, 1)}))
    level = min(outputs, key=lambda level: abs(outputs[level] - v_lock))
    return level, outputs[level]


def closing_commands(vdd):
    """Control lines of the ten closed cycles: run until the divided clock has started, place
    the reference PROBE_ERROR ahead of its edges, hold the preset for PRESET_EDGES reference
    edges, release it mid-cycle and stop PROBE_CYCLES cycles later."""
    # The divided clock starts high or low and its first period is up to 30 ps long, so
    # the period is read on two edges after DIVIDED_FROM. Without them the run stops at
    # the first stop. Breakpoints of a source altered at a stop are not honoured, so the
    # edges rely on the run's largest step (under 3 ps against 50 ps edges). The PWL edge
    # crosses mid-rail 25 ps after it starts.
    lead = PROBE_ERROR + 25e-12
    return [f"stop when time = {DIVIDED_SEEN:.6e}", "run", "let fb_one = 0", "let fb_two = 0",
            f"meas tran fb_one when v(fb)={vdd / 2} rise=1 td={DIVIDED_FROM:.6e}",
            f"meas tran fb_two when v(fb)={vdd / 2} rise=2 td={DIVIDED_FROM:.6e}",
            "if fb_two gt fb_one",
            "let period = fb_two - fb_one",
            f"let ahead = ceil(({DIVIDED_SEEN + 0.2e-9:.6e} + {lead:.6e} - fb_two) / period)",
            f"let reference_start = fb_two + ahead * period - {lead:.6e}",
            f"let release = reference_start + {25e-12 + (PRESET_EDGES - 0.5) * T_REF:.6e}",
            "let release_end = release + 50p",
            f"let finish = reference_start + {25e-12 + (PRESET_EDGES + PROBE_CYCLES) * T_REF:.6e}",
            f"alter @vref[pulse] = [ 0 {vdd} $&reference_start 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e} ]",
            f"alter @vpreset[pwl] = [ 0 {vdd} $&release {vdd} $&release_end 0 ]",
            "stop when time = $&finish", "resume",
            'echo "reference_start = $&reference_start"', 'echo "release = $&release"', 'echo "finish = $&finish"',
            "end"]


def transistor_run(corner, found):
    """Ten reference cycles on the whole transistor top, started from the preset select whose
    output is nearest the lock voltage, with the divided clock PROBE_ERROR late."""
    s = corner.setting
    code, pump_code = found["code"], found["calibration"].pump_code
    kick = "" if corner.standin_vco else KICK.format(p="xtop.tank_p", n="xtop.tank_n")
    # Trapezoidal integration lengthens the tank's period by 0.074% more at 40 steps a
    # cycle than at the 50 of the tuning curve, so the run locks about 40 mV higher.
    v_top = top_lock_voltage(found["curve"])
    before = cpu_seconds()

    level, v_preset = held_level(corner, v_top)

    # ONE RUN, REFERENCE PLACED AT A STOP
    # The pump is enabled from the start, because its up side needs about 30 ns to
    # deliver its full charge. Until the reference runs, every divided edge sets a
    # down pulse that drags the preset, so the reference is placed as soon as the
    # divided clock has shown its phase and the preset is held for three of its edges.
    bound = DIVIDED_SEEN + 0.2e-9 + 2 * T_REF + (PRESET_EDGES + PROBE_CYCLES + 1) * T_REF
    reference = f"vref ref_src 0 pulse(0 {s.vdd} {2 * bound:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"
    nodes = ("v(xtop.cp_out)", "v(xtop.xlpf.nz)", "v(xtop.vtune)")
    saves = ["v(fb)", "v(ref_clk)", *nodes, "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]
    deck = top_deck(s, "ten reference cycles closed from the preset", code, pump_code, level_voltage(level), bound,
                    cp_en_at=0.0, saves=saves, kick=kick, preset_until=2 * bound, preset_level=level,
                    reference=reference, commands=closing_commands(s.vdd))
    printed = spice.values(corner.spice("transistor", with_step(deck, TOP_STEP)))
    missing = [name for name in ("reference_start", "release", "finish") if name not in printed]
    if missing:
        raise SpiceError(f"the closed run printed no {', '.join(missing)}")
    cpu = cpu_seconds() - before
    waves = waveform.read_wrdata(s.folder / "waves.txt")
    figures = transistor_figures(waves, s, found, printed["release"], printed["finish"], v_top)
    return ({"top_lock_v": v_top, "preset_level": level, "preset_v": v_preset} | figures
            | {"transistor_cpu_s": cpu})


def transistor_figures(waves, s, found, release, stop, v_lock=None):
    """Count, correction, swing and power of the ten closed cycles, from the saved waves, with
    the start's offsets from lock: vtune at the first counted edge against v_lock (the searched
    lock voltage if None), and the divided clock's frequency against the reference's while the
    preset holds the filter with the reference running."""
    nodes = ("v(xtop.cp_out)", "v(xtop.xlpf.nz)", "v(xtop.vtune)")
    time = waves["time"]
    fb_edges = waveform.crossings(time, waves["v(fb)"], s.vdd / 2, "rise")
    ref_edges = waveform.crossings(time, waves["v(ref_clk)"], s.vdd / 2, "rise")
    counted = ref_edges[ref_edges > release]
    if counted.size < PROBE_CYCLES:
        raise waveform.WaveformError(f"{counted.size} reference edges with the pump on, {PROBE_CYCLES} needed")
    error = count_error(counted, fb_edges, end=time[-1])
    after = fb_edges[fb_edges > release]
    phase_error = float(after[0] - counted[0])
    held = ref_edges[ref_edges < release]
    held = fb_edges[(fb_edges > held[0]) & (fb_edges < release)] if held.size else held
    if held.size < 2:
        raise waveform.WaveformError("fewer than two divided edges with the reference running before the release")
    start_ppm = ((held.size - 1) / (held[-1] - held[0]) / loop.F_REF - 1) * 1e6
    v_lock = found["v_lock"] if v_lock is None else v_lock
    end = stop - 20e-12
    charge = filter_charge(waves, found["values"], counted[0] - 20e-12, end, nodes)
    power = -(s.vdda * waveform.mean_between(time, waves["i(vsup_a)"], counted[0], end)
              + s.vdd * waveform.mean_between(time, waves["i(vsup_d)"], counted[0], end))
    return {"count_error": error, "correction_sign": correction_sign(charge, phase_error, found["k_vco"]),
            "correction_fc": charge * 1e15, "probe_error_ps": phase_error * 1e12,
            "v_release_offset_mv": (float(np.interp(counted[0], time, waves["v(xtop.vtune)"])) - v_lock) * 1e3,
            "start_ppm": start_ppm, **pin_figures(waves, stop), "power_mw": power * 1e3}


def loop_bench(corner, span):
    s = corner.setting
    found = characterise(corner)
    if not WINDOW[0] <= found["v_lock"] <= WINDOW[1]:
        raise SpiceError(f"lock voltage {found['v_lock']:.3f} V at code {found['code']} is outside the window")
    q_offset = found["q_offset"]
    report_common(found)
    report("q_offset_fc", q_offset * 1e15)
    report("pump_gain_up", found["gain_up"])
    report("pump_gain_dn", found["gain_dn"])
    report("load_c1_ff", found["loads"][0] * 1e15)
    report("load_c3_ff", found["loads"][1] * 1e15)

    print("note: lock_ppm, phase_drift_ps, step_error_pct and vtune_peak_v come from the settling run with a "
          f"behavioural oscillator and dividers fitted at {s.corner}")
    for name, value in settling_run(corner, found, q_offset, span).items():
        report(name, value)
    print("note: swing_vpp, power_mw, count_error and correction_sign come from ten reference cycles on transistors "
          f"at {s.corner}")
    for name, value in transistor_run(corner, found).items():
        report(name, value)
    report("cpu_s", cpu_seconds())


def main():
    parser = argparse.ArgumentParser(description="Block characterisation, loop model and transistor loop at one corner.")
    parser.add_argument("bench", choices=["model", "loop"])
    parser.add_argument("--by-hand", metavar="CORNER", help="run outside signoff at this corner of the limits")
    parser.add_argument("--standin", default="", help="cells to take from benches/standins.spice (by hand only)")
    parser.add_argument("--span", type=float, default=440e-9, help="closed-loop run, seconds")
    parser.add_argument("--closed", default="typ,slow,fast", help="corners at which the loop bench closes the transistor loop")
    arguments = parser.parse_args()
    standins = [name for name in arguments.standin.split(",") if name]
    closed = arguments.closed.split(",")
    try:
        setting = spice.Setting(arguments.by_hand, standins)
        if setting.standins:
            print(f"note: behavioural stand-ins for {', '.join(setting.standins)}")
        if arguments.bench == "loop" and setting.corner not in closed:
            print(f"note: the closed transistor loop runs at {', '.join(closed)} only, so nothing is run at {setting.corner}")
            report("cpu_s", cpu_seconds())
            return 0
        corner = Corner(setting)
        if arguments.bench == "model":
            model_bench(corner)
        else:
            loop_bench(corner, arguments.span)
    except (SpiceError, waveform.WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        # A failed run still reports what it spent, so that CI can sum it.
        report("cpu_s", cpu_seconds())
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
