import math
from typing import NamedTuple

import numpy as np

F_REF = 264e6
N_DIV = 32
F_LOCK = F_REF * N_DIV
F_I = F_LOCK / 2

# LOOP FILTER
C1 = 1.56e-12
R2 = 8e3
C2 = 62.5e-12
R3 = 1e3
C3 = 1e-12


class FilterValues(NamedTuple):
    """The five filter elements in F and Ohm: pump into c1 at node in, r2 + c2 to ground, r3 to c3 at vtune."""
    c1: float = C1
    r2: float = R2
    c2: float = C2
    r3: float = R3
    c3: float = C3


NOMINAL = FilterValues()


def filter_values(values=None, **elements):
    """FilterValues from values (a tuple or mapping, default nominal) with any of c1, r2, c2, r3, c3 replaced."""
    if values is None:
        values = NOMINAL
    elif isinstance(values, dict):
        values = FilterValues(**values)
    elif len(values) == 5:
        values = FilterValues(*values)
    else:
        raise ValueError(f"filter values need five elements (c1, r2, c2, r3, c3), not {len(values)}")
    values = values._replace(**elements)
    if not all(element > 0 for element in values):
        raise ValueError(f"filter elements must be positive: {values}")
    return values


def filter_matrices(c1=C1, r2=R2, c2=C2, r3=R3, c3=C3, values=None):
    """State x = (v_in, v_nz, v_tune) in V, input the pump current into node in (A)."""
    if values is not None:
        c1, r2, c2, r3, c3 = filter_values(values)
    a = np.array([
        [-(1 / r2 + 1 / r3) / c1, 1 / (r2 * c1), 1 / (r3 * c1)],
        [1 / (r2 * c2), -1 / (r2 * c2), 0.0],
        [1 / (r3 * c3), 0.0, -1 / (r3 * c3)],
    ])
    b = np.array([1 / c1, 0.0, 0.0])
    return a, b


def expm(m):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(m), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = m / 2 ** squarings
    result, term = np.eye(len(m)), np.eye(len(m))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Filter:
    """Exact step of the filter over an interval tau (s) of constant pump current (A)."""

    def __init__(self, values=None, **elements):
        self.values = filter_values(values, **elements)
        self.a, self.b = filter_matrices(values=self.values)
        self.cache = {}

    def transition(self, tau):
        """expm of the filter with its input and the integral of v_tune appended, over tau (s)."""
        if tau in self.cache:
            return self.cache[tau]
        m = np.zeros((5, 5))
        m[:3, :3], m[:3, 3], m[4, 2] = self.a * tau, self.b * tau, tau
        e = expm(m)
        if len(self.cache) < 4096:
            self.cache[tau] = e
        return e

    def step(self, x, current, tau):
        """Filter state x (V) after tau (s) of the pump current (A)."""
        return self.advance(x, current, tau)[0]

    def advance(self, x, current, tau):
        """Filter state x (V) after tau (s) of the pump current (A), and the integral of v_tune (V s)."""
        if tau <= 0:
            return np.array(x, float), 0.0
        e = self.transition(tau)
        return e[:3, :3] @ x + e[:3, 3] * current, float(e[4, :3] @ x + e[4, 3] * current)


def impedance(s, c1=C1, r2=R2, c2=C2, r3=R3, c3=C3, values=None):
    """v_tune over the pump current (Ohm) at complex frequency s (rad/s)."""
    if values is not None:
        c1, r2, c2, r3, c3 = filter_values(values)
    y_in = s * c1 + 1 / (r2 + 1 / (s * c2)) + 1 / (r3 + 1 / (s * c3))
    return 1 / y_in / (1 + s * r3 * c3)


# CONTINUOUS LOOP

def continuous_open_loop(f, i_cp, k_vco, n_div=N_DIV, values=None):
    """Averaged loop gain L_c(f) = i_cp Z k_vco / (s n_div), i_cp in A, k_vco in Hz/V, no sampling."""
    s = 2j * np.pi * np.asarray(f, float)
    return i_cp * impedance(s, values=values) * k_vco / (s * n_div)


def open_loop(f, i_cp, k_vco, n_div=N_DIV, f_ref=F_REF, values=None):
    """Loop gain L_c(f) with half a reference period of delay standing in for the sampling."""
    s = 2j * np.pi * np.asarray(f, float)
    return continuous_open_loop(f, i_cp, k_vco, n_div, values) * np.exp(-s / (2 * f_ref))


def closed_loop(f, i_cp, k_vco, values=None):
    """Closed loop of the half-period-delay loop gain, divided phase over reference phase."""
    gain = open_loop(f, i_cp, k_vco, values=values)
    return gain / (1 + gain)


def magnitude_bandwidth(f, response):
    """-3 dB frequency (Hz) and peaking (dB) of a response sampled at rising frequencies f (Hz)."""
    magnitude = 20 * np.log10(np.abs(response))
    below = np.nonzero(magnitude < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop does not fall through -3 dB inside the frequency grid")
    k = below[0]
    share = (-3.0 - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    f_3db = 10 ** (np.log10(f[k - 1]) + share * (np.log10(f[k]) - np.log10(f[k - 1])))
    return float(f_3db), float(max(0.0, magnitude.max()))


def s_domain_bandwidth_and_peaking(i_cp, k_vco, values=None):
    """-3 dB bandwidth (Hz) and peaking (dB) of the half-period-delay loop, kept for comparison."""
    f = np.logspace(4, 8.5, 4000)
    return magnitude_bandwidth(f, closed_loop(f, i_cp, k_vco, values))


def phase_margin(i_cp, k_vco, values=None):
    """Crossover (Hz) and phase margin (degrees) of the half-period-delay loop gain."""
    f = np.logspace(4, 8.5, 20000)
    gain = open_loop(f, i_cp, k_vco, values=values)
    k = np.nonzero(np.abs(gain) < 1)[0][0]
    return float(f[k]), float(180 + np.degrees(np.angle(gain[k])))


# SAMPLED LOOP
# State (v_in, v_nz, v_tune, theta) just before a reference edge, with theta the
# advance of the divided edges in seconds. The PFD's charge is taken as an impulse
# at the edge, which is exact to first order in the pulse width.

def sampled_matrices(k_vco, n_div=N_DIV, f_ref=F_REF, values=None):
    """a_d, b_d of one reference cycle: state (V, V, V, s) and input the pump charge (C), k_vco in Hz/V."""
    period = 1 / f_ref
    e = Filter(values).transition(period)
    phi, psi = e[:3, :3], e[4, :3]
    b = np.array([1 / filter_values(values).c1, 0.0, 0.0])
    a_d = np.zeros((4, 4))
    a_d[:3, :3], a_d[3, :3], a_d[3, 3] = phi, k_vco * psi / (n_div * f_ref), 1.0
    b_d = a_d[:, :3] @ b
    return a_d, b_d


def reference_cycle(state, charge, a_d, b_d):
    """State (V, V, V, s) at the next reference edge after a pump charge (C) at this one."""
    return a_d @ state + b_d * charge


def sampled_open_loop(f, i_cp, k_vco, n_div=N_DIV, f_ref=F_REF, values=None):
    """Loop gain L(z) at z = exp(j 2 pi f / f_ref), from phase error (s) through charge i_cp (A) to theta."""
    a_d, b_d = sampled_matrices(k_vco, n_div, f_ref, values)
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f, float)) / f_ref)
    gain = np.array([np.linalg.solve(zk * np.eye(4) - a_d, b_d)[3] for zk in z]) * i_cp
    return gain if np.ndim(f) else gain[0]


def sampled_closed_loop(f, i_cp, k_vco, n_div=N_DIV, f_ref=F_REF, values=None):
    """L / (1 + L): divided phase over reference phase at the reference edges."""
    gain = sampled_open_loop(f, i_cp, k_vco, n_div, f_ref, values)
    return gain / (1 + gain)


def bandwidth_and_peaking(i_cp, k_vco, values=None):
    """-3 dB bandwidth (Hz) and peaking (dB) of the sampled closed loop, i_cp in A and k_vco in Hz/V."""
    f = np.logspace(4, math.log10(F_REF / 2), 3000)
    return magnitude_bandwidth(f, sampled_closed_loop(f, i_cp, k_vco, values=values))


def sampled_response(x_start, theta_start, cycles, i_cp, k_vco, values=None, theta_ref=0.0):
    """Filter deviation x (V, 3 columns) and theta (s) at each reference edge of the linear sampled loop."""
    a_d, b_d = sampled_matrices(k_vco, values=values)
    state = np.concatenate([np.asarray(x_start, float) * np.ones(3), [theta_start]])
    states = np.empty((cycles, 4))
    for n in range(cycles):
        states[n] = state
        state = reference_cycle(state, i_cp * (theta_ref - state[3]), a_d, b_d)
    return states[:, :3], states[:, 3]


# NOISE TRANSFER
# L is the sampled loop gain and L_c the averaged one. A disturbance that reaches
# the output phase continuously (oscillator, pump current) is corrected only
# through its samples, so its transfer is (1 + L - L_c) / (1 + L). Aliases from
# other multiples of f_ref are left out, because the loop's low-pass makes them small.

def rejection(f, i_cp, k_vco, values=None):
    """(1 + L - L_c) / (1 + L): output phase over a disturbance added to the oscillator phase."""
    gain = sampled_open_loop(f, i_cp, k_vco, values=values)
    return (1 + gain - continuous_open_loop(f, i_cp, k_vco, values=values)) / (1 + gain)


def reference_transfer(f, i_cp, k_vco, values=None):
    """Phase at I (rad) per reference phase (rad): (F_I / F_REF) L_c / (1 + L)."""
    gain = sampled_open_loop(f, i_cp, k_vco, values=values)
    return F_I / F_REF * continuous_open_loop(f, i_cp, k_vco, values=values) / (1 + gain)


def oscillator_transfer(f, i_cp, k_vco, values=None):
    """Phase at I (rad) per oscillator phase (rad): half the rejection, for the divide-by-2."""
    return 0.5 * rejection(f, i_cp, k_vco, values)


def tuning_transfer(f, i_cp, k_vco, values=None):
    """Phase at I (rad) per noise voltage on v_tune (V): 2 pi F_I k_vco / (s F_LOCK) times the rejection."""
    s = 2j * np.pi * np.asarray(f, float)
    return 2 * np.pi * F_I * k_vco / (s * F_LOCK) * rejection(f, i_cp, k_vco, values)


def pump_transfer(f, i_cp, k_vco, values=None):
    """Phase at I (rad) per pump noise current into node in (A): Z times the tuning transfer."""
    s = 2j * np.pi * np.asarray(f, float)
    return impedance(s, values=values) * tuning_transfer(f, i_cp, k_vco, values)


def node_impedances(s, values=None):
    """v_tune (Ohm) per current into node in, nz and vtune, at complex frequencies s (rad/s)."""
    c1, r2, c2, r3, c3 = filter_values(values)
    s = np.atleast_1d(np.asarray(s, complex))
    y = np.zeros(s.shape + (3, 3), complex)
    y[:, 0, 0] = s * c1 + 1 / r2 + 1 / r3
    y[:, 1, 1] = s * c2 + 1 / r2
    y[:, 2, 2] = s * c3 + 1 / r3
    y[:, 0, 1] = y[:, 1, 0] = -1 / r2
    y[:, 0, 2] = y[:, 2, 0] = -1 / r3
    return np.linalg.inv(y)[:, 2, :]


def resistor_noise(f, temperature, values=None):
    """One-sided density of v_tune (V^2/Hz) from the thermal noise of r2 and r3 at temperature (K)."""
    values = filter_values(values)
    z = node_impedances(2j * np.pi * np.asarray(f, float), values)
    k_t = 1.380649e-23 * temperature
    # Each resistor's noise current flows from node in to its other node.
    density = (np.abs(z[:, 0] - z[:, 1]) ** 2 * 4 * k_t / values.r2
               + np.abs(z[:, 0] - z[:, 2]) ** 2 * 4 * k_t / values.r3)
    return density if np.ndim(f) else density[0]


def output_phase_noise(f, i_cp, k_vco, l_vco=None, l_ref=None, s_pump=None, temperature=None, values=None):
    """L(f) at I (dBc/Hz) from l_vco and l_ref (dBc/Hz), s_pump (A^2/Hz) and r2, r3 at temperature (K)."""
    f = np.asarray(f, float)
    total = np.zeros(f.shape)
    if l_vco is not None:
        total += np.abs(oscillator_transfer(f, i_cp, k_vco, values)) ** 2 * 10 ** (np.asarray(l_vco) / 10)
    if l_ref is not None:
        total += np.abs(reference_transfer(f, i_cp, k_vco, values)) ** 2 * 10 ** (np.asarray(l_ref) / 10)
    if s_pump is not None:
        total += np.abs(pump_transfer(f, i_cp, k_vco, values)) ** 2 * np.asarray(s_pump) / 2
    if temperature is not None:
        total += np.abs(tuning_transfer(f, i_cp, k_vco, values)) ** 2 * resistor_noise(f, temperature, values) / 2
    if not np.all(total > 0):
        raise ValueError("no noise source given, or a source that is zero")
    return 10 * np.log10(total)


def jitter_rms(f, l_dbc, f_low=10e3, f_high=100e6, f_carrier=F_I):
    """rms jitter (s) of a carrier at f_carrier (Hz) from L(f) in dBc/Hz, integrated from f_low to f_high (Hz)."""
    f, l_dbc = np.asarray(f, float), np.asarray(l_dbc, float)
    if f.shape != l_dbc.shape or f.size < 2 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(l_dbc)):
        raise ValueError("the phase noise needs two or more finite points at rising frequencies")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"the phase noise covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g} Hz")

    # Interpolate in log-log and integrate on a dense grid, because the spectrum
    # falls by orders of magnitude over the range.
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 20001)
    density = 10 ** (np.interp(np.log10(grid), np.log10(f), l_dbc) / 10)
    area = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid))
    return float(math.sqrt(2 * area) / (2 * math.pi * f_carrier))


# EVENT-DRIVEN LOOP

def as_function(characteristic, name):
    """A callable of one variable from a callable, a number, or a table (x values, y values) with linear ends."""
    if characteristic is None or callable(characteristic):
        return characteristic
    if np.ndim(characteristic) == 0:
        return lambda _: float(characteristic)
    x, y = (np.asarray(column, float) for column in characteristic)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2 or np.any(np.diff(x) <= 0):
        raise ValueError(f"the {name} table needs two rising columns of equal length")

    def lookup(v):
        if v < x[0]:
            return float(y[0] + (v - x[0]) * (y[1] - y[0]) / (x[1] - x[0]))
        if v > x[-1]:
            return float(y[-1] + (v - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2]))
        return float(np.interp(v, x, y))
    return lookup


def settle(v_start, t_start_error, i_cp, k_vco, v_lock, cycles, f_lock=F_LOCK, f_ref=F_REF, n_div=N_DIV, vco=None,
           pieces=32, q_offset=0.0, values=None, i_up=None, i_dn=None, ripple=None, pushing=0.0):
    """Event-driven loop with a tristate PFD: reference edge times, divided edge times, v_tune at reference edges.

    v_start (V) is one voltage for every filter capacitor, or the three of (C1, C2, C3).
    The first reference edge is at t = 0 and the first divided edge at t_start_error (s,
    positive: divider late, so up first). The oscillator follows vco(v) in Hz, a callable
    or a table (v, f), else f_lock + k_vco (v - v_lock), plus pushing (Hz/V) times
    ripple(t), the vdda deviation in V (a callable or a constant). i_up and i_dn (A) are
    callables or tables of the pump output voltage, else i_cp. q_offset (C) is the pump's
    net charge into the filter at each reference edge with no phase error.
    """
    vco = as_function(vco, "vco") or (lambda v: f_lock + k_vco * (v - v_lock))
    i_up = as_function(i_up, "i_up") or (lambda _: i_cp)
    i_dn = as_function(i_dn, "i_dn") or (lambda _: i_cp)
    ripple = as_function(ripple, "ripple")
    values = filter_values(values)
    loop_filter, period = Filter(values), 1 / f_ref
    tau_max = period / pieces
    x = np.broadcast_to(np.asarray(v_start, float), (3,)).copy()

    def frequency(v, t):
        return vco(v) + (pushing * ripple(t) if ripple else 0.0)

    def gained(x_from, current, t, tau):
        x_to, area = loop_filter.advance(x_from, current, tau)
        cycles_gained = vco(area / tau) * tau
        if ripple:
            cycles_gained += pushing * tau / 6 * (ripple(t) + 4 * ripple(t + tau / 2) + ripple(t + tau))
        return x_to, cycles_gained

    # FIRST EDGES
    # The run starts at the earlier of the two first edges, so that a divided clock
    # that starts early pumps down until the first reference edge.
    up = dn = False
    t_fb, v_tune = [], []
    first_fb = float(t_start_error)
    t, phase, n = min(0.0, first_fb), None, 0

    while n < cycles:
        t_ref = n * period
        if t >= t_ref:
            v_tune.append(x[2])
            x[0] += q_offset / values.c1
            if dn:
                dn = False
            else:
                up = True
            n += 1
            continue
        if phase is None and t >= first_fb:
            t_fb.append(t)
            phase = 0.0
            if up:
                up = False
            else:
                dn = True
            continue

        end = t_ref if phase is not None or first_fb >= t_ref else first_fb
        tau = min(tau_max, end - t)
        current = i_up(x[0]) if up else -i_dn(x[0]) if dn else 0.0
        x_next, step_cycles = gained(x, current, t, tau)
        if phase is None or phase + step_cycles < n_div:
            x, t = x_next, (end if tau == end - t else t + tau)
            if phase is not None:
                phase += step_cycles
            continue

        # DIVIDED EDGE INSIDE THIS STEP
        # Start from the edge of a linear frequency ramp, then correct by Newton
        # steps on the exact phase.
        need = n_div - phase
        f0, f1 = frequency(x[2], t), frequency(x_next[2], t + tau)
        slope = (f1 - f0) / tau
        share = need / f0 if abs(slope) * tau < 1e-9 * f0 else (-f0 + math.sqrt(f0 * f0 + 2 * slope * need)) / slope
        share = min(max(share, 0.0), tau)
        for _ in range(3):
            x_edge, so_far = gained(x, current, t, share) if share > 0 else (x, 0.0)
            share = min(max(share + (need - so_far) / frequency(x_edge[2], t + share), 0.0), tau)
        x, _ = gained(x, current, t, share) if share > 0 else (x, 0.0)
        t, phase = t + share, 0.0
        t_fb.append(t)
        if up:
            up = False
        else:
            dn = True
    t_ref = np.arange(cycles) * period
    return t_ref, np.array(t_fb), np.array(v_tune)


# RELOCK

def preset(x_start, v_preset, t_hold, r_switch, values=None):
    """Filter state (V) after the C1 and C2 nodes are held at v_preset (V) for t_hold (s) through r_switch (Ohm)."""
    values = filter_values(values)
    x = np.broadcast_to(np.asarray(x_start, float), (3,)).copy()
    if t_hold <= 0:
        return x
    a, _ = filter_matrices(values=values)
    held = np.array([1 / (r_switch * values.c1), 1 / (r_switch * values.c2), 0.0])
    m = np.zeros((4, 4))
    m[:3, :3], m[:3, 3] = (a - np.diag(held)) * t_hold, held * v_preset * t_hold
    e = expm(m)
    return e[:3, :3] @ x + e[:3, 3]


def window_errors_ppm(t_fb, f_ref=F_REF, cycles=8):
    """End time (s) and frequency error (ppm) of the divided edges averaged over each run of `cycles` edges."""
    t_fb = np.asarray(t_fb, float)
    starts, ends = t_fb[:-cycles:cycles], t_fb[cycles::cycles]
    return ends, ((cycles / (ends - starts)) / f_ref - 1) * 1e6


def relock_time(vco, v_preset, i_cp, t_start_error, v_from=None, t_hold=0.0, r_switch=50.0, cycles=1200,
                values=None, i_up=None, i_dn=None, q_offset=0.0, limit_ppm=100.0, hold_windows=8):
    """Time (s) from the preset's start until 8-cycle windows stay within limit_ppm of F_LOCK, vco(v) in Hz."""
    # The filter starts at v_from, and the C1 and C2 nodes are held at v_preset for
    # t_hold through r_switch, or set to v_preset when t_hold is 0. A run whose last
    # hold_windows windows are not all in range has not relocked, and gives inf.
    if v_from is None:
        v_from = v_preset
    x = np.broadcast_to(np.asarray(v_from, float), (3,)).copy()
    if t_hold > 0:
        x = preset(x, v_preset, t_hold, r_switch, values)
    else:
        x[:2] = v_preset
    _, t_fb, _ = settle(x, t_start_error, i_cp, 0.0, v_preset, cycles, vco=vco, values=values, i_up=i_up, i_dn=i_dn,
                        q_offset=q_offset)
    ends, errors = window_errors_ppm(t_fb)
    if ends.size < hold_windows + 1:
        raise ValueError(f"{ends.size} windows in the run, too few to show the output staying in range")
    outside = np.nonzero(np.abs(errors) > limit_ppm)[0]
    if outside.size and outside[-1] >= ends.size - hold_windows:
        return math.inf
    settled = ends[outside[-1]] if outside.size else 0.0
    return float(t_hold + settled)


# SUPPLY RIPPLE

def ripple_phase(t, i_cp, k_vco, pushing, values=None, ripple_vpp=10e-3, f_ripple=1e6):
    """Advance (s) of the I edges at t (s) for a square vdda ripple_vpp (V) at f_ripple (Hz) and pushing (Hz/V)."""
    # The ripple is high for the first half period from t = 0. The open oscillator's
    # triangle of phase is exact, and the loop's correction is summed over the odd
    # harmonics below f_ref / 2.
    t = np.asarray(t, float)
    amplitude, period = ripple_vpp / 2, 1 / f_ripple
    where = np.mod(t, period)
    rising = np.minimum(where, period / 2) - np.maximum(where - period / 2, 0.0)
    theta = pushing * amplitude * (rising - period / 4) / F_LOCK

    harmonics = np.arange(1, int(F_REF / 2 / f_ripple) + 1, 2)
    f = harmonics * f_ripple
    coefficient = 4 * amplitude / (np.pi * harmonics) * pushing / (2j * np.pi * f * F_LOCK)
    correction = rejection(f, i_cp, k_vco, values) - 1
    for c, frequency in zip(coefficient * correction, f):
        theta = theta + np.imag(c * np.exp(2j * np.pi * frequency * t))
    return theta


def ripple_pp(i_cp, k_vco, pushing, values=None, ripple_vpp=10e-3, f_ripple=1e6, points=4000):
    """Peak-to-peak movement (s) of the I edges for a square vdda ripple through pushing (Hz/V) in the closed loop."""
    t = np.arange(points) / (points * f_ripple)
    theta = ripple_phase(t, i_cp, k_vco, pushing, values, ripple_vpp, f_ripple)
    return float(np.max(theta) - np.min(theta))
