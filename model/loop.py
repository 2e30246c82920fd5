import math

import numpy as np

F_REF = 264e6
N_DIV = 32
F_LOCK = F_REF * N_DIV

# LOOP FILTER
C1 = 1.56e-12
R2 = 8e3
C2 = 62.5e-12
R3 = 1e3
C3 = 1e-12


def filter_matrices(c1=C1, r2=R2, c2=C2, r3=R3, c3=C3):
    """State x = (v_in, v_nz, v_tune), input the pump current into node in."""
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
    """Exact step of the filter over an interval of constant pump current."""

    def __init__(self, **values):
        self.a, self.b = filter_matrices(**values)
        self.cache = {}

    def step(self, x, current, tau):
        if tau <= 0:
            return x
        key = round(tau * 1e15)
        if key not in self.cache:
            m = np.zeros((4, 4))
            m[:3, :3], m[:3, 3] = self.a * tau, self.b * tau
            self.cache[key] = expm(m)
        e = self.cache[key]
        return e[:3, :3] @ x + e[:3, 3] * current


def impedance(s, c1=C1, r2=R2, c2=C2, r3=R3, c3=C3):
    """v_tune over the pump current."""
    y_in = s * c1 + 1 / (r2 + 1 / (s * c2)) + 1 / (r3 + 1 / (s * c3))
    return 1 / y_in / (1 + s * r3 * c3)


def open_loop(f, i_cp, k_vco, n_div=N_DIV, f_ref=F_REF):
    """Loop gain with half a reference period of sampling delay."""
    s = 2j * np.pi * np.asarray(f, float)
    return i_cp * impedance(s) * k_vco / (s * n_div) * np.exp(-s / (2 * f_ref))


def closed_loop(f, i_cp, k_vco):
    gain = open_loop(f, i_cp, k_vco)
    return gain / (1 + gain)


def bandwidth_and_peaking(i_cp, k_vco):
    """-3 dB bandwidth in Hz and peaking in dB of the closed loop, normalised to N."""
    f = np.logspace(4, 8.5, 4000)
    magnitude = 20 * np.log10(np.abs(closed_loop(f, i_cp, k_vco)))
    below = np.nonzero(magnitude < -3.0)[0]
    if below.size == 0:
        raise ValueError("the closed loop never falls 3 dB below its low-frequency gain")
    k = below[0]
    share = (-3.0 - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    f_3db = 10 ** (np.log10(f[k - 1]) + share * (np.log10(f[k]) - np.log10(f[k - 1])))
    return float(f_3db), float(max(0.0, magnitude.max()))


def phase_margin(i_cp, k_vco):
    f = np.logspace(4, 8.5, 20000)
    gain = open_loop(f, i_cp, k_vco)
    k = np.nonzero(np.abs(gain) < 1)[0][0]
    return float(f[k]), float(180 + np.degrees(np.angle(gain[k])))


def settle(v_start, t_start_error, i_cp, k_vco, v_lock, cycles, f_lock=F_LOCK, f_ref=F_REF, n_div=N_DIV, vco=None,
           pieces=32, q_offset=0.0):
    """Event-driven model of the loop with a tristate PFD, from a preset tuning voltage and a phase error.

    v_start is one voltage for every filter capacitor, or the three of (C1, C2, C3).
    The first divided edge comes t_start_error after the first reference edge
    (positive: divider late, so up). The oscillator follows vco(v) in Hz, or
    f_lock + k_vco (v - v_lock). q_offset is the pump's net charge into the filter
    at each reference edge with no phase error, from its mismatch and switching.
    Returns the reference edge times, the divided edge times and v_tune at each
    reference edge.
    """
    vco = vco or (lambda v: f_lock + k_vco * (v - v_lock))
    loop_filter, period, tau_max = Filter(), 1 / f_ref, 1 / f_ref / pieces
    x = np.broadcast_to(np.asarray(v_start, float), (3,)).copy()
    # The divided phase is set so that the first divided edge falls at t_start_error.
    phase = n_div - vco(x[2]) * t_start_error if t_start_error > 0 else None
    up = dn = False
    t, t_fb, v_tune, n = 0.0, [], [], 0
    if phase is None:
        t_fb.append(t_start_error)
        phase, dn = vco(x[2]) * -t_start_error, True
    while n < cycles:
        t_ref = n * period
        if t >= t_ref:
            v_tune.append(x[2])
            x[0] += q_offset / C1
            if dn:
                dn = False
            else:
                up = True
            n += 1
            continue
        tau = min(tau_max, t_ref - t)
        current = i_cp * (up - dn)
        x_next = loop_filter.step(x, current, tau)
        f0, f1 = vco(x[2]), vco(x_next[2])
        gained = 0.5 * (f0 + f1) * tau
        if phase + gained < n_div:
            x, phase, t = x_next, phase + gained, t + tau
            continue
        # DIVIDED EDGE INSIDE THIS STEP
        slope = (f1 - f0) / tau
        need = n_div - phase
        share = need / f0 if abs(slope) < 1e-6 * f0 / tau else (-f0 + math.sqrt(f0 * f0 + 2 * slope * need)) / slope
        share = min(max(share, 0.0), tau)
        x, t, phase = loop_filter.step(x, current, share), t + share, 0.0
        t_fb.append(t)
        if up:
            up = False
        else:
            dn = True
    t_ref = np.arange(cycles) * period
    return t_ref, np.array(t_fb), np.array(v_tune)
