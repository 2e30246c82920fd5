import argparse
import json
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, ripple, spice, spur, waveform  # noqa: E402
from model.blocks import (CENTRE_LEVELS, COUNT_HZ, F_TARGET, GAIN_CYCLES, GAIN_LEVELS, I_NOMINAL,  # noqa: E402
                          K_NOMINAL, LEVEL_STEP, PUMP_BASE, PUMP_CODES, PUMP_STEP, RECOUNT_CYCLES, T_CTRL, T_REF,
                          V_PRESET, WINDOW, Corner, calibrate_levels, characterise_at, clip, count, cpu_seconds,
                          curve_function, loop_gain, nearest, nominal_levels, report, report_common)
from model.spice import SpiceError  # noqa: E402

GAIN_WINDOW = (0.45, 0.70)
COVER = (8.28e9, 8.62e9)
PRESET_HOLD = 8 * T_CTRL
RELOCK_CYCLES = 900                             # 3.4 us, past the 3 us limit
RELOCK_SHARES = (-0.99, -0.9, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 0.9, 0.99)
RELOCK_LIMIT = 3e-6
GAIN_LIMITS = (0.85, 1.13)                      # loop gain after calibration


class CalibrationFailed(ValueError):
    def __init__(self, calibration):
        difference = calibration.count_high - calibration.count_low
        super().__init__(f"cal_fail: the gain calibration fails on its {calibration.cause} count "
                         f"(residual {calibration.residual}, gain count {difference})")
        self.calibration = calibration


def calibrated(tuning, levels):
    """The calibration at these preset levels, which stops the bench where the logic would stop."""
    calibration = calibrate_levels(tuning, levels)
    if calibration.failed:
        raise CalibrationFailed(calibration)
    return calibration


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


def lock_span(curve, bands, v_preset=V_PRESET):
    """Lock voltages the search can leave: half the largest code step in the span either side of the preset."""
    steps = [0.5 * (bands[code][0] - bands[code + 1][0] + bands[code][1] - bands[code + 1][1])
             for code in bands if code + 1 in bands and bands[code + 1][1] >= COVER[0] and bands[code][0] <= COVER[1]]
    half = 0.5 * max(steps)
    f_preset = curve(v_preset)
    edges = curve(max(WINDOW[0], curve.low)), curve(min(WINDOW[1], curve.high))
    low = curve.voltage(min(max(f_preset - half, edges[0]), edges[1]))
    high = curve.voltage(min(max(f_preset + half, edges[0]), edges[1]))
    return low, high, half


# LOOP FIGURES

class SpanPoint(NamedTuple):
    v_lock: float
    pump_code: int
    gain: float                                 # with the pump's own currents
    calibrated_gain: float                      # with 150 + 50 k uA, the calibration's own error
    bandwidth: float
    peaking: float


def shifted(curve, v_lock):
    """The tuning curve moved in frequency so that it reaches F_TARGET at v_lock."""
    shift = F_TARGET - curve(v_lock)
    return lambda v: curve(v) + shift


def gain_over_span(corner, found, span, points=15):
    """Loop gain, bandwidth and peaking over the span of lock voltages, at every pump code that the
    calibration can set for a part locking there at this code (possible_codes)."""
    curve, values, levels = found["curve"], found["values"], found["levels"]
    codes = {v_lock: possible_codes(shifted(curve, v_lock), levels) for v_lock in np.linspace(span[0], span[1], points)}
    corner.pump_dc_codes(found["v_lock"], sorted(set().union(*codes.values())))

    results, pumps = [], {}
    for v_lock, possible in codes.items():
        k_vco = curve.slope(v_lock)
        for code in possible:
            if code not in pumps:
                pumps[code] = 0.5 * sum(corner.pump_current(found["v_lock"], code))
            bandwidth, peaking = loop.bandwidth_and_peaking(pumps[code], k_vco, values=values)
            results.append(SpanPoint(v_lock, code, loop_gain(k_vco, pumps[code]),
                                     loop_gain(k_vco, PUMP_BASE + PUMP_STEP * code), bandwidth, peaking))
    return results


# CALIBRATION BUDGET

def secant(tuning, centre, half=GAIN_LEVELS * LEVEL_STEP):
    return (tuning(centre + half) - tuning(centre - half)) / (2 * half)


def centre_levels(tuning, levels):
    """Centre levels the logic can choose for a part with this tuning. The counter's gate falls at
    any phase of the divided clock, so the recount reads the emulated (truncated) count or one more."""
    error = calibrate_levels(tuning, levels).error
    return sorted({clip(nearest(-shift * (COUNT_HZ / RECOUNT_CYCLES) / K_NOMINAL / LEVEL_STEP), CENTRE_LEVELS)
                   for shift in (error, error + 1)})


def centre_voltages(tuning, levels):
    """Midpoints of the two gain levels about each centre the logic can choose."""
    return [0.5 * (levels[centre - GAIN_LEVELS] + levels[centre + GAIN_LEVELS])
            for centre in centre_levels(tuning, levels)]


class Budget(NamedTuple):
    quantisation: float                         # each term a share of the gain
    pump_step: float
    secant_low: float
    secant_high: float
    centre_distance: float                      # V, farthest secant centre from the lock voltage
    linear_left: float                          # window left on the tighter side by a sum of the bounds


def calibration_budget(curve, span, levels, points=61):
    """Bounds of the calibration's own errors over the lock span, and the gain window that a
    plain sum of the bounds leaves on its tighter side."""
    quantisation = pump_step = distance = 0.0
    secant_low, secant_high = math.inf, -math.inf
    for v_lock in np.linspace(span[0], span[1], points):
        tuning = shifted(curve, v_lock)
        calibration = calibrated(tuning, levels)
        counts = calibration.count_high - calibration.count_low
        # Either count can be one off for the gate's phase, so the difference two.
        quantisation = max(quantisation, 2 / counts)
        ideal = K_NOMINAL * I_NOMINAL / calibration.k_measured
        rounded = abs(PUMP_BASE + PUMP_STEP * calibration.pump_code - ideal)
        pump_step = max(pump_step, max(0.5 * PUMP_STEP, rounded) / ideal)
        for centre in centre_voltages(tuning, levels):
            ratio = curve.slope(v_lock) / secant(tuning, centre) - 1
            secant_low, secant_high = min(secant_low, ratio), max(secant_high, ratio)
            distance = max(distance, abs(centre - v_lock))
    left = min(1 - GAIN_LIMITS[0] - quantisation - pump_step - max(0.0, -secant_low),
               GAIN_LIMITS[1] - 1 - quantisation - pump_step - max(0.0, secant_high))
    return Budget(quantisation, pump_step, secant_low, secant_high, distance, left)


def possible_codes(tuning, levels):
    """Pump codes the calibration can set for a part with this tuning: every centre the recount
    can give, and every gain-count difference that the two counts can read (the truncated one, one
    less or one more), each rounded as the logic rounds it."""
    calibration = calibrated(tuning, levels)
    codes = set()
    for centre in centre_levels(tuning, levels):
        below, above = levels[centre - GAIN_LEVELS], levels[centre + GAIN_LEVELS]
        counts = count(tuning(above), GAIN_CYCLES) - count(tuning(below), GAIN_CYCLES)
        for difference in (counts - 1, counts, counts + 1):
            if difference <= 0:
                raise CalibrationFailed(calibration._replace(failed=True, cause="gain"))
            k_measured = difference * (COUNT_HZ / GAIN_CYCLES) / (2 * GAIN_LEVELS * LEVEL_STEP)
            codes.add(clip(nearest((K_NOMINAL * I_NOMINAL / k_measured - PUMP_BASE) / PUMP_STEP), PUMP_CODES))
    return sorted(codes)


def gain_extremes(curve, span, levels, points=61):
    """Lowest and highest loop gain that the calibration leaves over the lock span, with the pump
    at its nominal 150 + 50 k uA, over every code it can set at each lock voltage, so that the
    terms add as they do in the part."""
    gains = [loop_gain(curve.slope(v_lock), PUMP_BASE + PUMP_STEP * code)
             for v_lock in np.linspace(span[0], span[1], points)
             for code in possible_codes(shifted(curve, v_lock), levels)]
    return min(gains), max(gains)


def window_margin(extremes):
    """Share by which the gain extremes stay inside the window on the tighter side (negative outside)."""
    return min(extremes[0] / GAIN_LIMITS[0] - 1, 1 - extremes[1] / GAIN_LIMITS[1])


def ladder(levels, error):
    """The levels with every distance from level 0 longer by the share error."""
    return {level: levels[0] + (value - levels[0]) * (1 + error) for level, value in levels.items()}


def step_allowance(curve, span, levels, step=0.0005, top=0.05):
    """Largest step error of the preset ladder, of either sign, that keeps the gain extremes over
    the span inside the window (0 when the window is already spent)."""
    allowed = 0.0
    for error in np.arange(step, top + step / 2, step):
        if min(window_margin(gain_extremes(curve, span, ladder(levels, sign * error))) for sign in (-1, 1)) < 0:
            break
        allowed = error
    return allowed if window_margin(gain_extremes(curve, span, levels)) >= 0 else 0.0


def level_allowance(curve, span, levels, step=0.5e-3, top=0.05):
    """Largest offset of every preset level, of either sign, that keeps the gain extremes inside
    the window, the search's span moving with level 0 (0 when the window is already spent)."""
    allowed = 0.0
    for offset in np.arange(step, top + step / 2, step):
        margins = []
        for sign in (-1, 1):
            moved = {level: value + sign * offset for level, value in levels.items()}
            moved_span = (span[0] + sign * offset, span[1] + sign * offset)
            margins.append(window_margin(gain_extremes(curve, moved_span, moved)))
        if min(margins) < 0:
            break
        allowed = offset
    return allowed if window_margin(gain_extremes(curve, span, levels)) >= 0 else 0.0


# RELOCK

def relock_worst(found, vdd, shares=RELOCK_SHARES, offset=0.0):
    """Worst relock time over starting phase errors (shares of a reference period), with the
    filter starting at the rail farther from the preset and the preset at the centre level's
    voltage plus offset. Returns the time, and the share and starting voltage that gave it."""
    curve, calibration = curve_function(found["curve"]), found["calibration"]
    v_preset = (found.get("levels") or nominal_levels())[calibration.centre] + offset
    i_up, i_dn = found.get("pump_iv", (found["i_up"], found["i_dn"]))
    # The hold leaves C1 and C2 within a microvolt of the level from either rail at the
    # measured switch, so one start serves for both.
    v_from = 0.0 if v_preset > 0.5 * vdd else vdd
    worst = (0.0, None, v_from)
    for share in shares:
        time = loop.relock_time(curve, v_preset, 0.5 * (found["i_up"] + found["i_dn"]), share * T_REF, v_from=v_from,
                                t_hold=PRESET_HOLD, r_switch=found["r_preset"], cycles=RELOCK_CYCLES,
                                values=found["values"], i_up=i_up, i_dn=i_dn, q_offset=found.get("q_offset", 0.0))
        if time > worst[0]:
            worst = (time, share, v_from)
    return worst


def relock(found, vdd):
    """Worst relock time over a spread of starting phase errors."""
    return relock_worst(found, vdd)[0]


def offset_allowance(found, vdd, sign, shares=(-0.99, 0.99), top=0.4, steps=4):
    """Largest preset offset of one sign (V) at which the worst relock over the shares stays
    within RELOCK_LIMIT, by bisection up to top."""
    if relock_worst(found, vdd, shares, sign * top)[0] <= RELOCK_LIMIT:
        return top
    low, high = 0.0, top
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if relock_worst(found, vdd, shares, sign * middle)[0] <= RELOCK_LIMIT:
            low = middle
        else:
            high = middle
    return low


def switch_allowance(found, vdd, offset, top=10e3):
    """Largest preset switch resistance (Ohm) that brings C1 and C2 within offset (V) of the
    centre level in the preset hold from either rail, by bisection in log."""
    values = found["values"]
    level = (found.get("levels") or nominal_levels())[found["calibration"].centre]

    def left(r_switch):
        return max(np.max(np.abs(loop.preset(v_from, level, PRESET_HOLD, r_switch, values)[:2] - level))
                   for v_from in (0.0, vdd))

    if left(top) <= offset:
        return top
    low, high = 1.0, top
    for _ in range(40):
        middle = math.sqrt(low * high)
        if left(middle) <= offset:
            low = middle
        else:
            high = middle
    return low


def reference_spur(corner, found):
    """Spur at I at 264 MHz offset from the PFD and pump in lock at the calibrated code, in dBc."""
    s = corner.setting
    corner.spice("spur", spur.pump_deck(s.header, s.netlist, s.vdd, found["v_lock"], code=found["calibration"].pump_code))
    time, current = spur.pump_current(waveform.read_wrdata(s.folder / "waves.txt"))
    return spur.reference_spur_dbc(time, current, found["k_vco"], found["values"]._asdict())


def ripple_figures(corner, found, i_cp):
    """Movement of the I edges for the supply ripple at the searched code, the lock voltage and
    the calibrated pump current, with its parts and the bench figures behind them."""
    before = cpu_seconds()
    supply = ripple.supply_ripple(corner.setting, found["code"], found["v_lock"], i_cp, found["k_vco"],
                                  found["values"])
    return {"push_mhz_per_v": supply.push / 1e6, "push_fast_mhz_per_v": supply.push_fast / 1e6,
            "push_relax_ns": supply.relax * 1e9, "feedback_step_ps": supply.feedback_step * 1e12,
            "buffer_step_ps": supply.buffer_step * 1e12, "ripple_pushing_ps": supply.ripple.pushing,
            "ripple_feedback_ps": supply.ripple.feedback, "ripple_buffer_ps": supply.ripple.buffer,
            "ripple_pp_ps": supply.ripple.total, "ripple_cpu_s": cpu_seconds() - before}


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


# BENCH

def preset_figures(levels):
    """Largest error of a level the calibration and relock use, and of a 0.1 V gain step."""
    used = range(CENTRE_LEVELS[0] - GAIN_LEVELS, CENTRE_LEVELS[1] + GAIN_LEVELS + 1)
    level_error = max(abs(levels[level] - nominal) for level, nominal in nominal_levels().items() if level in used)
    span = 2 * GAIN_LEVELS * LEVEL_STEP
    step_error = max(abs(levels[centre + GAIN_LEVELS] - levels[centre - GAIN_LEVELS] - span) / span
                     for centre in range(CENTRE_LEVELS[0], CENTRE_LEVELS[1] + 1))
    return level_error, step_error


def model_blocks(corner):
    """The blocks at this corner with vpre's own levels, stopping on a failed calibration."""
    levels = corner.preset_levels()
    level_error, step_error = preset_figures(levels)
    report("preset_level_error_mv", level_error * 1e3)
    report("preset_step_error_pct", step_error * 100)
    try:
        found = characterise_at(corner, levels, lambda curve: calibrated(curve, levels))
    except CalibrationFailed as failure:
        report("cal_fail", 1)
        report("cal_residual", failure.calibration.residual)
        raise

    # PUMP OUTPUT CHARACTERISTIC
    # The held currents carry the charge gains measured at the lock voltage.
    v, i_up, i_dn = corner.pump_iv(found["calibration"].pump_code)
    found["pump_iv"] = (v, found["gain_up"] * i_up), (v, found["gain_dn"] * i_dn)
    return found


def model_bench(corner):
    # The tuning data is written only by a run that ends, so a stale file never stands for a failed run.
    (corner.setting.folder / TUNING_FILE).unlink(missing_ok=True)
    found = model_blocks(corner)
    curve, values, vdd = found["curve"], found["values"], corner.setting.vdd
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
    low, high, half_step = lock_span(curve, bands, found["levels"][0])
    spread = gain_over_span(corner, found, (low, high))
    report("span_low_v", low)
    report("span_high_v", high)
    report("span_pump_codes", len({point.pump_code for point in spread}))
    report("gain_low", min(point.gain for point in spread))
    report("gain_high", max(point.gain for point in spread))
    report("cal_gain_low", min(point.calibrated_gain for point in spread))
    report("cal_gain_high", max(point.calibrated_gain for point in spread))
    report("bandwidth_worst_low_mhz", min(point.bandwidth for point in spread) / 1e6)
    report("bandwidth_worst_high_mhz", max(point.bandwidth for point in spread) / 1e6)
    report("peaking_worst_db", max(point.peaking for point in spread))

    # CALIBRATION BUDGET
    # The bounds and the margin are taken with vpre's own levels, the allowances for vpre's
    # errors from ideal levels and the span about the nominal 0.575 V.
    budget = calibration_budget(curve, (low, high), found["levels"])
    report("budget_quantisation_pct", budget.quantisation * 100)
    report("budget_pump_step_pct", budget.pump_step * 100)
    report("budget_secant_low_pct", budget.secant_low * 100)
    report("budget_secant_high_pct", budget.secant_high * 100)
    report("budget_centre_distance_mv", budget.centre_distance * 1e3)
    report("budget_linear_left_pct", budget.linear_left * 100)
    extremes = gain_extremes(curve, (low, high), found["levels"])
    report("cal_gain_bound_low", extremes[0])
    report("cal_gain_bound_high", extremes[1])
    report("cal_window_margin_pct", window_margin(extremes) * 100)
    ideal, nominal_span = nominal_levels(), lock_span(curve, bands)[:2]
    report("cal_window_margin_ideal_pct", window_margin(gain_extremes(curve, nominal_span, ideal)) * 100)
    report("vpre_step_allowance_pct", step_allowance(curve, nominal_span, ideal) * 100)
    report("vpre_level_allowance_mv", level_allowance(curve, nominal_span, ideal) * 1e3)

    # RELOCK
    time, share, v_from = relock_worst(found, vdd)
    report("relock_us", time * 1e6)
    report("relock_worst_share", share)
    report("relock_worst_from_v", v_from)
    offsets = [offset_allowance(found, vdd, sign) for sign in (-1, 1)]
    report("relock_offset_allowance_mv", min(offsets) * 1e3)
    report("preset_switch_allowance_ohm", switch_allowance(found, vdd, min(offsets)))

    report("ref_spur_dbc", reference_spur(corner, found))

    # SUPPLY RIPPLE
    for name, value in ripple_figures(corner, found, i_cp).items():
        report(name, value)

    (corner.setting.folder / TUNING_FILE).write_text(json.dumps(tuning_data(corner.setting, found, bands), indent=1))
    report("cpu_s", cpu_seconds())


def main():
    parser = argparse.ArgumentParser(description="Block characterisation and loop model at one corner.")
    parser.add_argument("--by-hand", metavar="CORNER", help="run outside signoff at this corner of the limits")
    parser.add_argument("--standin", default="", help="cells to take from benches/standins.spice (by hand only)")
    arguments = parser.parse_args()
    standins = [name for name in arguments.standin.split(",") if name]
    try:
        setting = spice.Setting(arguments.by_hand, standins)
        if setting.standins:
            print(f"note: behavioural stand-ins for {', '.join(setting.standins)}")
        model_bench(Corner(setting))
    except (SpiceError, waveform.WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        # A failed run still reports what it spent, so that CI can sum it.
        report("cpu_s", cpu_seconds())
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
