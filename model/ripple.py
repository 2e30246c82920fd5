import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, spice, waveform  # noqa: E402
from model.blocks import Corner  # noqa: E402

T_I = 1 / loop.F_I
STEP = 1 / (50 * loop.F_LOCK)                   # 50 steps an oscillator cycle
RIPPLE = 10e-3                                  # peak-to-peak square on vdda
F_RIPPLE = 1e6
PUSH_STEP = 25e-3                               # vdda either side of nominal for pushing

# DELAY RUNS
SOURCE_EDGE = 40e-12
SOURCE_SWING = 0.3                              # qdiv output, below vdda
SUPPLY_EDGE = 0.5e-9
SETTLE = 4e-9
FEEDBACK_EDGES = 4                              # c2c rising edges, 947 ps apart
WINDOW = (FEEDBACK_EDGES + 0.5) * 4 * T_I
LOW_WINDOW = (SETTLE, SETTLE + WINDOW)
STEP_AT = LOW_WINDOW[1] + T_I
HIGH_WINDOW = (STEP_AT + SUPPLY_EDGE + SETTLE, STEP_AT + SUPPLY_EDGE + SETTLE + WINDOW)
STOP = HIGH_WINDOW[1] + T_I

# PUSHING RUNS
PUSH_START = 1.5e-9
PUSH_MEASURE = 1.5e-9
PUSH_EDGE = 0.2e-9
PUSH_WINDOW = 0.5e-9                            # read windows after the swap
PUSH_FOLLOW = 20e-9                             # read after the swap, past the slow peak at slow
RELAX_RANGE = (1e-9, 300e-9)


class Ripple(NamedTuple):
    """Peak-to-peak movement of the I edges at the pins (ps) and its three parts."""
    total: float
    pushing: float
    feedback: float
    buffer: float


# EDGE ARITHMETIC

def mean_delay(reference, edges, period):
    """Mean time from each edge to the last reference edge before it, unwrapped about the
    first such delay, so that a delay near a whole period does not split in two."""
    reference, edges = np.asarray(reference, float), np.asarray(edges, float)
    if reference.size < 2 or edges.size < 1:
        raise waveform.WaveformError(f"{reference.size} reference and {edges.size} output edges, too few for a delay")
    before = np.searchsorted(reference, edges) - 1
    kept = before >= 0
    if not np.any(kept):
        raise waveform.WaveformError("no output edge after the first reference edge")
    delays = edges[kept] - reference[before[kept]]
    delays = delays[0] + np.mod(delays - delays[0] + period / 2, period) - period / 2
    return float(np.mean(delays))


def delay_change(low, high, period):
    """high - low of two delays modulo the period, within half a period."""
    return float(np.mod(high - low + period / 2, period) - period / 2)


def edge_frequency(edges):
    """Frequency from a straight-line fit of edge time against edge count."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise waveform.WaveformError(f"{edges.size} edges, too few for a frequency")
    if np.any(np.diff(edges) <= 0):
        raise waveform.WaveformError("edge times do not rise")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return float(1 / period)


def waves_edges(path, name, level=0.0, negative=None, after=0.0):
    """Rising crossings of a saved signal, or of name - negative, after a time."""
    waves = waveform.read_wrdata(path)
    missing = [key for key in (name, negative) if key is not None and key not in waves]
    if missing:
        raise waveform.WaveformError(f"{path}: no column {missing[0]}")
    value = waves[name] - (waves[negative] if negative else 0.0)
    edges = waveform.crossings(waves["time"], value, level, "rise")
    return edges[edges > after]


# DIVIDERS, CONVERTER AND BUFFER

def delay_deck(setting, name, step=RIPPLE):
    """div4 and c2c into tspc, and obuf into the mixer switches, both driven from one CML source of I,
    with vdda stepped from vdda - step/2 to vdda + step/2 at STEP_AT."""
    half, rise = T_I / 2, SOURCE_EDGE / 2
    high, low, middle = 0.0, -SOURCE_SWING, -SOURCE_SWING / 2

    def source(first, second):
        points = [(0, middle), (rise, first), (half - rise, first), (half + rise, second), (T_I - rise, second),
                  (T_I + rise, first)]
        return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + f") r={rise:.6e}"

    vdda = setting.vdda
    supply = [(0, vdda), (SUPPLY_EDGE, vdda - step / 2), (STEP_AT, vdda - step / 2),
              (STEP_AT + SUPPLY_EDGE, vdda + step / 2)]
    saves = ["v(vdda)", "v(i_p)", "v(i_n)", "v(f1056)", "v(lo_ip)", "v(lo_in)"]
    lines = [f"ripple delays for a {step * 1e3:g} mV step of vdda", f'.include "{setting.header}"',
             f'.include "{setting.netlist}"', ".option warn=1", "",
             "* SUPPLIES AND BIAS",
             "* The run starts at nominal vdda, where the bias block finds its operating point.",
             "vsup_a vdda 0 pwl(" + " ".join(f"{time:.6e} {level:.6f}" for time, level in supply) + ")",
             f"vsup_d vdd 0 {setting.vdd}", "vmix mixer 0 0.6",
             "xbias vbn iref vdda vdd 0 bias", "xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4", "",
             "* I FROM THE QUADRATURE DIVIDER",
             "* Both sides hang from vdda like the divider's loads, and start at the common mode so",
             "* that the buffer's coupling capacitors start balanced.",
             f"vin_p src_p vdda {source(high, low)}", f"vin_n src_n vdda {source(low, high)}",
             "rin_p src_p i_p 50", "rin_n src_n i_n 50", "",
             "* FEEDBACK PATH",
             "xdiv4 i_p i_n d4_p d4_n vbn vdda 0 div4", "xc2c d4_p d4_n f1056 vbn vdda vdd 0 c2c",
             "xtspc f1056 f528 vdd 0 tspc", "",
             "* OUTPUT BUFFER",
             "xobuf i_p i_n bi_p bi_n lo_ip lo_in vbn vdda vdd 0 obuf",
             "c_detector_p bi_p 0 30f $ detector input, estimate", "c_detector_n bi_n 0 30f",
             *spice.mixer_load(pins=("lo_ip", "lo_in")), "",
             f".tran {STEP:.4e} {STOP:.6e} 0 {STEP:.4e}", ".save " + " ".join(saves),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {name}.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_delays(path, start, stop, vdd):
    """Feedback delay (I to the c2c rising edge) and buffer delay (I to the pins) in seconds, from the
    edges between start and stop."""
    source = waves_edges(path, "v(i_p)", negative="v(i_n)", after=start - 2 * T_I)
    feedback = waves_edges(path, "v(f1056)", level=vdd / 2, after=start)
    pins = waves_edges(path, "v(lo_ip)", negative="v(lo_in)", after=start)
    feedback, pins = feedback[feedback < stop], pins[pins < stop]
    # An even count of c2c edges is kept, because tspc loads its clock differently in its
    # two states and the edges alternate by about a picosecond.
    if feedback.size < FEEDBACK_EDGES:
        raise waveform.WaveformError(f"{path}: {feedback.size} c2c edges in the window, so the feedback path does not divide")
    return mean_delay(source, feedback[:FEEDBACK_EDGES], T_I), mean_delay(source, pins, T_I)


def delay_steps(setting, name="ripple_delay", step=RIPPLE):
    """Change of the feedback and buffer delays (s) from vdda - step/2 to vdda + step/2."""
    _, cpu = spice.run(setting, name, delay_deck(setting, name, step))
    print(f"note: cpu {name} {cpu:.1f} s")
    path = setting.folder / f"{name}.txt"
    low = window_delays(path, *LOW_WINDOW, setting.vdd)
    high = window_delays(path, *HIGH_WINDOW, setting.vdd)
    return delay_change(low[0], high[0], T_I), delay_change(low[1], high[1], T_I)


# OSCILLATOR PUSHING

class _Shifted:
    """A setting whose header moves vdda, so that the oscillator deck of the model bench runs unchanged."""

    def __init__(self, setting, vdda, name):
        self.__dict__.update(setting.__dict__)
        self.vdda = vdda
        self.header = setting.folder / f"{name}_header.spice"
        self.header.write_text(f'.include "{setting.header}"\n.param vdda={vdda:.6f}\n')


SUPPLY_LINE = "vsup_a vdda 0 {vdda}"


def excess_pushing(low, high, settled, start, stop, window=PUSH_WINDOW, step=PUSH_STEP):
    """Window centres (s after start) and the pushing above the settled figure (Hz/V) in each
    window from start to stop, from the rising edges of the run swapped up (low) and the run
    swapped down (high). Their common start-up drift cancels in the difference."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    count = int(math.floor((stop - start) / window * (1 + 1e-9)))
    if count < 1:
        raise waveform.WaveformError("no read window after the swap")
    centres, excess = [], []
    for n in range(count):
        begin, end = start + n * window, start + (n + 1) * window
        difference = (edge_frequency(low[(low > begin) & (low < end)])
                      - edge_frequency(high[(high > begin) & (high < end)]))
        centres.append((n + 0.5) * window)
        excess.append((difference - 2 * step * settled) / (4 * step))
    return np.array(centres), np.array(excess)


def relaxation(times, excess, span=RELAX_RANGE, points=400):
    """Amplitude (Hz/V at the swap) and time constant (s) of the exponential that stands for the
    excess pushing. The time constant is fitted to the windows from the excess's peak on, where
    the fast part has stopped rising, and the amplitude gives the exponential the area of the
    windows plus the fitted tail beyond them."""
    times, excess = np.asarray(times, float), np.asarray(excess, float)
    if times.size < 2 or times.shape != excess.shape or not np.all(np.isfinite(excess)):
        raise waveform.WaveformError("the excess pushing needs two or more finite windows")

    # The peak is taken on the side of the area, after the last window of the other sign,
    # because the supply's edge leaves a short spike that can ring through zero before the
    # slow part (the varactor's decoupled gate bias) takes over.
    sign = np.sign(np.sum(excess))
    if sign == 0:
        raise waveform.WaveformError("the excess pushing has no area to fit")
    other = np.nonzero(sign * excess <= 0)[0]
    first = other[-1] + 1 if other.size else 0
    if first >= times.size:
        raise waveform.WaveformError("the excess pushing ends on the other sign of its area")
    kept = times >= times[first + np.argmax(sign * excess[first:])]
    if np.count_nonzero(kept) < 4:
        raise waveform.WaveformError(f"{np.count_nonzero(kept)} windows after the peak of the excess pushing, "
                                     "too few to fit its relaxation")
    constants = np.geomspace(span[0], span[1], points)
    residuals, amplitudes = [], []
    for tau in constants:
        shape = np.exp(-times[kept] / tau)
        amplitude = excess[kept] @ shape / (shape @ shape)
        amplitudes.append(amplitude)
        residuals.append(np.sum((excess[kept] - amplitude * shape) ** 2))
    best = int(np.argmin(residuals))
    if best in (0, points - 1):
        raise waveform.WaveformError(f"the excess pushing does not relax within {span[0] * 1e9:g} to "
                                     f"{span[1] * 1e9:g} ns of the swap")
    tau, window = constants[best], times[1] - times[0]
    area = np.sum(excess) * window + amplitudes[best] * tau * math.exp(-(times[-1] + window / 2) / tau)
    return float(area / tau), float(tau)


def pushing(setting, code, v_tune, step=PUSH_STEP):
    """Settled pushing, fast pushing at the swap (both Hz/V) and the fast part's time constant (s)
    of the loaded oscillator at a bank code and held tuning voltage.

    Two runs start from their own operating points at vdda - step and vdda + step, and the settled
    figure compares them. Each run then swaps to the other supply, and the frequency difference of
    the two runs over the windows after the swap gives the fast part and its relaxation.
    """
    swap_at = PUSH_START + PUSH_MEASURE
    start, stop = swap_at + PUSH_EDGE, swap_at + PUSH_EDGE + PUSH_FOLLOW

    class Swapped(Corner):
        def __init__(self, setting, change):
            super().__init__(setting)
            self.line = (f"vsup_a vdda 0 pwl(0 {{vdda}} {swap_at:.6e} {{vdda}} {swap_at + PUSH_EDGE:.6e} "
                         f"{{vdda{change:+.6f}}})")

        def spice(self, name, deck):
            if SUPPLY_LINE not in deck:
                raise spice.SpiceError(f"the oscillator deck has no line '{SUPPLY_LINE}' to step")
            return super().spice(name, deck.replace(SUPPLY_LINE, self.line))

    edges = {}
    for sign in (-1, 1):
        name = f"push_{'low' if sign < 0 else 'high'}"
        corner = Swapped(_Shifted(setting, setting.vdda + sign * step, name), -2 * sign * step)
        waves = corner.oscillator(name, [(0.0, code)], [(0.0, v_tune)], stop + 0.1e-9)
        edges[sign] = waveform.crossings(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, "rise")
    low, high = (edge_frequency(edges[sign][(edges[sign] > PUSH_START) & (edges[sign] < swap_at)]) for sign in (-1, 1))
    settled = (high - low) / (2 * step)
    amplitude, relax = relaxation(*excess_pushing(edges[-1], edges[1], settled, start, stop, step=step))
    return settled, settled + amplitude, relax


# THROUGH THE LOOP

def feedback_pp(i_cp, k_vco, delay_step, values=None, f_ripple=F_RIPPLE, points=4000):
    """Peak-to-peak movement (s) of the I edges for a square step of the feedback delay, through the closed loop."""
    # The I edges follow the feedback edges backward, filtered by L_c / (1 + L). The square's
    # odd harmonics are summed below f_ref / 2, where the loop has long since rolled off.
    t = np.arange(points) / (points * f_ripple)
    harmonics = np.arange(1, int(loop.F_REF / 2 / f_ripple) + 1, 2)
    f = harmonics * f_ripple
    transfer = loop.reference_transfer(f, i_cp, k_vco, values) * loop.F_REF / loop.F_I
    coefficient = 4 * (delay_step / 2) / (np.pi * harmonics) * transfer
    shift = -np.imag(np.sum(coefficient[:, None] * np.exp(2j * np.pi * f[:, None] * t[None, :]), axis=0))
    return float(np.max(shift) - np.min(shift))


def pushing_pp(i_cp, k_vco, push, push_fast=None, relax=0.0, values=None, ripple_vpp=RIPPLE,
               f_ripple=F_RIPPLE, points=4000, harmonics=2001):
    """Peak-to-peak movement (s) of the I edges for a square ripple through pushing in the closed loop.

    push is the settled pushing (Hz/V). The oscillator first moves by push_fast and relaxes to push
    with the time constant relax, a high-pass term added to loop.ripple_phase.
    """
    t = np.arange(points) / (points * f_ripple)
    theta = loop.ripple_phase(t, i_cp, k_vco, push, values, ripple_vpp, f_ripple)
    if push_fast is not None and push_fast != push:
        if not relax > 0:
            raise ValueError(f"a fast pushing needs a positive relaxation, not {relax}")
        # Odd harmonics of the square, with the loop's rejection below f_ref / 2 and none above.
        order = np.arange(1, harmonics + 1, 2)
        f = order * f_ripple
        high_pass = 2j * np.pi * f * relax / (1 + 2j * np.pi * f * relax)
        shift = 4 * (ripple_vpp / 2) / (np.pi * order) * (push_fast - push) * high_pass / (2j * np.pi * f * loop.F_LOCK)
        below = f < loop.F_REF / 2
        shift[below] *= loop.rejection(f[below], i_cp, k_vco, values)
        theta = theta + np.imag(np.sum(shift[:, None] * np.exp(2j * np.pi * f[:, None] * t[None, :]), axis=0))
    return float(np.max(theta) - np.min(theta))


def ripple_pp_ps(i_cp, k_vco, push, feedback_step, buffer_step, values=None, ripple_vpp=RIPPLE, push_fast=None,
                 relax=0.0):
    """Movement of the I edges at the pins (ps peak-to-peak) for a square ripple_vpp on vdda.

    push and push_fast are the settled and fast oscillator pushing (Hz/V), relax the fast part's
    time constant (s), feedback_step and buffer_step the delay changes (s) for a 10 mV step of
    vdda. The parts are added, which bounds the movement from above.
    """
    figures = ((push, "pushing"), (feedback_step, "feedback delay step"), (buffer_step, "buffer delay step"),
               (0.0 if push_fast is None else push_fast, "fast pushing"), (relax, "relaxation"))
    for value, what in figures:
        if not math.isfinite(value):
            raise ValueError(f"the {what} is not a number")
    parts = (pushing_pp(i_cp, k_vco, push, push_fast, relax, values=values, ripple_vpp=ripple_vpp) * 1e12,
             feedback_pp(i_cp, k_vco, feedback_step * ripple_vpp / RIPPLE, values) * 1e12,
             abs(buffer_step) * ripple_vpp / RIPPLE * 1e12)
    return Ripple(sum(parts), *parts)


class Supply(NamedTuple):
    """The ripple at the pins and the bench figures behind it."""
    ripple: Ripple
    push: float                                 # Hz/V, settled
    push_fast: float                            # Hz/V at the swap
    relax: float                                # s
    feedback_step: float                        # s for a 10 mV step of vdda
    buffer_step: float


def supply_ripple(setting, code, v_tune, i_cp, k_vco, values=None):
    """Runs the pushing and delay benches at the setting's corner, and the ripple through the loop."""
    push, push_fast, relax = pushing(setting, code, v_tune)
    feedback_step, buffer_step = delay_steps(setting)
    result = ripple_pp_ps(i_cp, k_vco, push, feedback_step, buffer_step, values, push_fast=push_fast, relax=relax)
    return Supply(result, push, push_fast, relax, feedback_step, buffer_step)
