import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, ripple, spice, spur, waveform  # noqa: E402
from model.blocks import (F_TARGET, T_CTRL, T_REF, V_PRESET, WINDOW, Corner, calibrate, cpu_seconds,  # noqa: E402
                          curve_function, level_voltage, loop_gain, measure_blocks, report, report_common)
from model.spice import SpiceError  # noqa: E402

GAIN_WINDOW = (0.45, 0.70)
COVER = (8.28e9, 8.62e9)
PRESET_HOLD = 8 * T_CTRL
RELOCK_CYCLES = 900                             # 3.4 us, past the 3 us limit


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


# LOOP FIGURES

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


# BENCH

def model_bench(corner):
    # The tuning data is written only by a run that ends, so a stale file never stands for a failed run.
    (corner.setting.folder / TUNING_FILE).unlink(missing_ok=True)
    found = measure_blocks(corner)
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


if __name__ == "__main__":
    sys.exit(main())
