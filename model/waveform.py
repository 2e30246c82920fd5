"""Waveforms written by ngspice's wrdata, and the edge times measured on them."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not a number")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise WaveformError(f"{path}: time goes back")
    # ngspice writes a breakpoint twice; the second sample stands.
    data = data[np.concatenate([steps > 0, [True]])]
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level=0.0, edge="rise"):
    """Times at which value crosses level, by linear interpolation. edge is rise or fall."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"edge must be rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value need the same length of two or more")
    before, after = value[:-1], value[1:]
    found = (before < 0) & (after >= 0) if edge == "rise" else (before > 0) & (after <= 0)
    index = np.nonzero(found)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def duty_pct(time, value, level=0.0):
    """Share of each whole period that value spends above level, averaged, in percent."""
    rises, falls = crossings(time, value, level, "rise"), crossings(time, value, level, "fall")
    return 100.0 * float(np.mean(high_shares(rises, falls)))


def high_shares(rises, falls):
    """Share of each period from one rise to the next that lies before its falling edge."""
    if rises.size < 2:
        raise WaveformError("fewer than two rising edges, so no whole period")
    high = [falls[(falls > start) & (falls < end)] for start, end in zip(rises[:-1], rises[1:])]
    if any(len(fall) != 1 for fall in high):
        raise WaveformError("a period without exactly one falling edge")
    return [(fall[0] - start) / (end - start) for fall, start, end in zip(high, rises[:-1], rises[1:])]


def frequency(time, value, level=0.0, after=0.0):
    """Mean frequency from the rising edges after a time."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises > after]
    if rises.size < 2:
        raise WaveformError("fewer than two rising edges")
    return (rises.size - 1) / (rises[-1] - rises[0])


def worst_window_ppm(edges, f_ref, cycles=8, last=64):
    """Worst frequency error, in ppm of f_ref, of the edge rate averaged over each run of
    `cycles` periods within the last `last` periods."""
    edges = np.asarray(edges, float)
    if edges.size < last + 1:
        raise WaveformError(f"{edges.size} edges, but the last {last} periods need {last + 1}")
    if f_ref <= 0 or cycles < 1 or last % cycles:
        raise WaveformError("f_ref must be positive and last a whole number of windows")
    tail = edges[-(last + 1):]
    starts, ends = tail[:-cycles:cycles], tail[cycles::cycles]
    errors = (cycles / (ends - starts)) / f_ref - 1.0
    return float(np.max(np.abs(errors)) * 1e6)


def skew_deg(time, i_diff, q_diff, after=0.0):
    """Skew of Q against I from 90 degrees, from the rising zero crossings:
    (t_Q - t_I) / T * 360 - 90, with each Q edge taken as the first after an I edge.
    Positive when Q lags I by more than a quarter period."""
    rises_i = crossings(time, i_diff, 0.0, "rise")
    rises_q = crossings(time, q_diff, 0.0, "rise")
    rises_i = rises_i[rises_i > after]
    if rises_i.size < 2 or rises_q.size < 1:
        raise WaveformError("too few edges of I or Q for a skew")
    values = []
    for start, end in zip(rises_i[:-1], rises_i[1:]):
        inside = rises_q[(rises_q >= start) & (rises_q < end)]
        if inside.size != 1:
            raise WaveformError("a period of I without exactly one rising edge of Q")
        values.append((inside[0] - start) / (end - start) * 360.0 - 90.0)
    return float(np.mean(values))


def peak_to_peak(time, value, after=0.0):
    time, value = np.asarray(time, float), np.asarray(value, float)
    window = value[time > after]
    if window.size < 2:
        raise WaveformError("no samples after the start of the window")
    return float(window.max() - window.min())


def mean_over(time, value, after=0.0):
    """Time average of value after a time, by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    keep = time >= after
    if np.count_nonzero(keep) < 2:
        raise WaveformError("no samples after the start of the window")
    span = time[keep][-1] - time[keep][0]
    area = float(np.sum(0.5 * (value[keep][1:] + value[keep][:-1]) * np.diff(time[keep])))
    return area / span if span > 0 else math.nan


def mean_between(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule with both ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def pin_skew_deg(time, i_p, i_n, q_p, q_n, after=0.0):
    """skew_deg of the differential pin pairs, so that each edge is a crossing of p against n."""
    i_p, i_n, q_p, q_n = (np.asarray(pin, float) for pin in (i_p, i_n, q_p, q_n))
    return skew_deg(time, i_p - i_n, q_p - q_n, after=after)


def pin_duty_pct(time, pin_p, pin_n, after=0.0):
    """duty_pct of a differential pin pair after a time."""
    time, difference = np.asarray(time, float), np.asarray(pin_p, float) - np.asarray(pin_n, float)
    keep = time > after
    return duty_pct(time[keep], difference[keep])


def step_error_pct(measured, model):
    """Largest difference of two responses sampled at the same instants, as a share of
    the model's peak excursion from its first sample."""
    measured, model = np.asarray(measured, float), np.asarray(model, float)
    if measured.shape != model.shape or measured.size < 2:
        raise WaveformError("the two responses need the same length of two or more")
    excursion = np.max(np.abs(model - model[0]))
    if excursion == 0:
        raise WaveformError("the model does not move, so there is no excursion to compare against")
    return float(100 * np.max(np.abs(measured - model)) / excursion)


def mean_phase(reference, divided):
    """Mean time from each reference edge to the nearest divided edge (positive: divided late)."""
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size < 1 or divided.size < 2:
        raise WaveformError("too few edges for a phase")
    nearest = divided[np.abs(divided[None, :] - reference[:, None]).argmin(axis=1)]
    return float(np.mean(nearest - reference))


# I/Q ERROR AT THE PINS
class IqError(NamedTuple):
    fundamental_deg: float
    rising_deg: float
    falling_deg: float
    midpoint_deg: float
    periods: int


def whole_periods(time, i_diff, start, stop):
    """First and last rising edge of I inside start to stop, and the periods between them.
    Every period must hold exactly one falling edge and lie within 20 % of the median period."""
    rises, falls = crossings(time, i_diff, 0.0, "rise"), crossings(time, i_diff, 0.0, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise WaveformError(f"{max(rises.size - 1, 0)} whole periods of I between {start:.4g} and {stop:.4g} s")
    for first, last in zip(rises[:-1], rises[1:]):
        if np.count_nonzero((falls > first) & (falls < last)) != 1:
            raise WaveformError(f"the period of I from {first:.4g} s holds other than one falling edge")
    # A glitch adds a rise and a fall, so each piece of the split period still holds one
    # fall. Only its length shows it.
    periods = np.diff(rises)
    odd = np.nonzero(np.abs(periods / np.median(periods) - 1) > 0.2)[0]
    if odd.size:
        raise WaveformError(f"the period of I from {rises[odd[0]]:.4g} s is {periods[odd[0]]:.4g} s long, against a "
                            f"median of {np.median(periods):.4g} s, so an edge is extra or missing")
    return rises[0], rises[-1], rises.size - 1


def fundamental(time, value, start, stop, f):
    """Complex amplitude of value at f over start to stop, by the trapezoid rule with both ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    product = v * np.exp(-2j * np.pi * f * t)
    return np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(t)) / (stop - start)


def edge_skew_deg(time, i_diff, q_diff, start, stop, edge):
    """Mean delay of each Q edge after the I edge of the same sense, in degrees of that period, less 90."""
    edges_i, edges_q = crossings(time, i_diff, 0.0, edge), crossings(time, q_diff, 0.0, edge)
    edges_i = edges_i[(edges_i >= start) & (edges_i <= stop)]
    if edges_i.size < 2:
        raise WaveformError(f"fewer than two {edge} edges of I in the window")
    values = []
    for first, last in zip(edges_i[:-1], edges_i[1:]):
        inside = edges_q[(edges_q >= first) & (edges_q < last)]
        if inside.size != 1:
            raise WaveformError(f"a period of I without exactly one {edge} edge of Q")
        values.append((inside[0] - first) / (last - first) * 360.0 - 90.0)
    return float(np.mean(values))


def detrended(time, value, first, last, periods):
    """value less its mean over each of the periods from first to last, drawn as a line through
    the periods' middles. A drifting mean, such as a pin offset that decays, would otherwise
    leak into the fundamental over a window of a few periods."""
    edges = np.linspace(first, last, periods + 1)
    means = np.diff(integral_to(time, value, edges)) / np.diff(edges)
    return value - np.interp(time, 0.5 * (edges[:-1] + edges[1:]), means)


def integral_to(time, value, points):
    """Trapezoid integral of value from the first sample to each point, with the point's own
    value interpolated."""
    area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    at = np.interp(points, time, value)
    return area[index] + 0.5 * (value[index] + at) * (points - time[index])


def iq_error(time, i_p, i_n, q_p, q_n, start, stop):
    """I/Q error of differential pins over the whole periods of I between start and stop:
    the phase by which the fundamental of Q lags that of I, less 90 degrees, beside the
    same from rising edges, falling edges and the midpoints of both. Positive when Q
    lags I by more than a quarter period."""
    pins = [np.asarray(pin, float) for pin in (time, i_p, i_n, q_p, q_n)]
    if len({pin.shape for pin in pins}) != 1 or pins[0].ndim != 1 or pins[0].size < 2:
        raise WaveformError("time and the four pins need the same length of two or more")
    if not all(np.all(np.isfinite(pin)) for pin in pins):
        raise WaveformError("a pin sample is not a number")
    time, i_p, i_n, q_p, q_n = pins
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not rise at every sample")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    i_diff, q_diff = i_p - i_n, q_p - q_n
    first, last, periods = whole_periods(time, i_diff, start, stop)
    f = periods / (last - first)
    amplitude_i = fundamental(time, detrended(time, i_diff, first, last, periods), first, last, f)
    amplitude_q = fundamental(time, detrended(time, q_diff, first, last, periods), first, last, f)
    if min(abs(amplitude_i), abs(amplitude_q)) < 1e-6 * max(np.ptp(i_diff), np.ptp(q_diff)):
        raise WaveformError("I or Q has no fundamental in the window")
    lag = np.angle(amplitude_i / amplitude_q, deg=True)
    error = (lag - 90.0 + 180.0) % 360.0 - 180.0
    rising = edge_skew_deg(time, i_diff, q_diff, first, last, "rise")
    falling = edge_skew_deg(time, i_diff, q_diff, first, last, "fall")
    return IqError(float(error), rising, falling, 0.5 * (rising + falling), periods)


def held_duty_pct(time, pin_p, pin_n, start, stop):
    """Duty cycle of a differential pin pair over the whole periods between start and stop."""
    time, pin_p, pin_n = (np.asarray(wave, float) for wave in (time, pin_p, pin_n))
    if not time.shape == pin_p.shape == pin_n.shape or not np.all(np.isfinite(pin_p - pin_n)):
        raise WaveformError("time and both pins need the same length, and every sample a number")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not rise at every sample")
    difference = pin_p - pin_n
    first, last, _ = whole_periods(time, difference, start, stop)
    # The edges are taken from the whole trace, because a trace cut at an edge loses it.
    rises, falls = crossings(time, difference, 0.0, "rise"), crossings(time, difference, 0.0, "fall")
    return 100.0 * float(np.mean(high_shares(rises[(rises >= first) & (rises <= last)], falls)))
