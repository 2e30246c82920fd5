import math
from types import SimpleNamespace

import numpy as np
import pytest

from model import characterise as ch
from model import loop, waveform
from model.spice import SpiceError
from model.waveform import WaveformError

COUNT = ch.COUNT_HZ
T_REF = ch.T_REF


# SEARCH

def linear_bank(f_zero, step):
    return lambda code: f_zero - step * code


def test_search_keeps_a_bit_while_the_frequency_is_still_high():
    # 9.1 GHz at code 0 and 20 MHz a code: 32 is 12 MHz high, 33 is 8 MHz low
    assert ch.search(linear_bank(9.1e9, 20e6)) == 33


def test_search_takes_k_when_it_is_nearer():
    # 32 is 4 MHz high, 33 is 16 MHz low
    assert ch.search(linear_bank(9.092e9, 20e6)) == 32


def test_search_follows_an_uneven_bank():
    table = {code: 9.3e9 - 25e6 * code - (40e6 if code >= 16 else 0.0) for code in range(64)}
    expected = min(range(64), key=lambda code: abs(table[code] - ch.F_TARGET))
    assert ch.search(table.__getitem__) == expected == 32


def test_search_measures_only_the_trials_and_k_plus_1():
    seen = []

    def bank(code):
        seen.append(code)
        return 9.1e9 - 20e6 * code

    ch.search(bank)
    assert seen == [32, 48, 40, 36, 34, 33, 33, 32]


# GAIN CALIBRATION

def test_count_truncates_as_a_counter_does():
    assert ch.count(COUNT * (1 - 1e-9), 16384) == 16383
    assert ch.count(COUNT * (1 + 0.9 / 16384), 16384) == 16384
    assert ch.count(ch.F_TARGET + 2.3 * COUNT / 65536, 65536) == 65538


def linear_tuning(k_vco, v_lock):
    return lambda v: ch.F_TARGET + k_vco * (v - v_lock)


def test_calibration_with_quantised_counts():
    # 10.3 counts high at the preset: e = 10, v_est = 0.575 - 10 * 0.5156 / 170 = 0.5447 V, level -1
    f_preset = ch.F_TARGET + 10.3 * COUNT / 16384
    result = ch.calibrate(f_preset, linear_tuning(150e6, 0.5447))
    assert result.error == 10
    assert result.v_estimate == pytest.approx(0.575 - 10 * 0.515625e6 / 170e6)
    assert result.centre == -1
    assert (result.v_low, result.v_high) == pytest.approx((0.5, 0.6))
    assert result.count_high - result.count_low in (116, 117)  # 15 MHz over 0.12891 MHz a count
    assert result.k_measured == pytest.approx(150e6, abs=1.3e6)
    # (170 MHz/V 500 uA / 150 MHz/V - 150 uA) / 50 uA = 8.33
    assert result.pump_code == 8
    assert not result.failed


def test_calibration_uses_the_counts_and_not_the_exact_gain():
    # 116.4 counts over the span is 150.05 MHz/V exactly, but the counters see 116 or 117
    tuning = linear_tuning(116.4 * COUNT / 65536 / 0.1, 0.575)
    result = ch.calibrate(ch.F_TARGET, tuning)
    assert result.count_high - result.count_low in (116, 117)
    assert result.k_measured == pytest.approx((result.count_high - result.count_low) * COUNT / 65536 / 0.1, rel=1e-12)
    assert result.k_measured != pytest.approx(116.4 * COUNT / 65536 / 0.1, rel=1e-3)


def test_calibration_centre_follows_the_sign_of_the_error():
    low = ch.calibrate(ch.F_TARGET + 20.5 * COUNT / 16384, linear_tuning(170e6, 0.5))
    high = ch.calibrate(ch.F_TARGET - 19.5 * COUNT / 16384, linear_tuning(170e6, 0.65))
    assert (low.error, low.centre) == (20, -2)
    assert (high.error, high.centre) == (-20, 2)


def test_calibration_clips_the_centre_level():
    far = ch.calibrate(ch.F_TARGET - 3.9 * COUNT / 2048, linear_tuning(170e6, 0.7))
    assert far.centre == 3
    assert (far.v_low, far.v_high) == pytest.approx((0.6, 0.7))


@pytest.mark.parametrize("k_vco, code", [(70e6, 15), (1000e6, 0), (400e6, 1), (170e6, 7), (100e6, 14)])
def test_calibration_clips_and_rounds_the_pump_code(k_vco, code):
    assert ch.calibrate(ch.F_TARGET, linear_tuning(k_vco, 0.575)).pump_code == code


def test_calibration_fails_on_a_large_residual_and_keeps_the_reset_code():
    result = ch.calibrate(ch.F_TARGET + 5.2 * COUNT / 2048, linear_tuning(100e6, 0.5))
    assert result.residual == 5
    assert result.failed
    assert result.pump_code == ch.ICP_RESET


def test_falling_counts_ask_for_the_most_current():
    assert ch.calibrate(ch.F_TARGET, linear_tuning(-50e6, 0.575)).pump_code == 15


# TUNING CURVE

def test_tuning_curve_gives_the_slope_and_the_inverse():
    v = np.linspace(0.4, 0.75, 40)
    f = 8.3e9 + 200e6 * (v - 0.4) - 120e6 * (v - 0.4) ** 2
    curve = ch.TuningCurve(v, f)
    assert curve.slope(0.6) == pytest.approx(200e6 - 240e6 * 0.2, rel=1e-6)
    assert curve.voltage(curve(0.61)) == pytest.approx(0.61, abs=1e-9)
    with pytest.raises(ValueError):
        curve.voltage(9e9)


def test_tuning_curve_goes_on_along_its_end_tangents():
    v = np.linspace(0.4, 0.75, 40)
    curve = ch.TuningCurve(v, 8.3e9 + 200e6 * (v - 0.4) - 120e6 * (v - 0.4) ** 2)
    assert curve(1.0) == pytest.approx(curve(0.75) + curve.slope(0.75) * 0.25, rel=1e-12)
    assert curve(0.0) == pytest.approx(curve(0.4) - 200e6 * 0.4, rel=1e-9)
    assert curve.slope(1.2) == pytest.approx(curve.slope(0.75))


def test_tuning_curve_needs_points():
    with pytest.raises(ValueError):
        ch.TuningCurve([0.4, 0.5, 0.6], [1, 2, 3])


def test_curve_points_follow_a_ramp():
    step = 1e-12
    time = np.arange(0, 12e-9, step)
    bias = 0.4 + 0.35 * time / 12e-9
    frequency = 8.3e9 + 170e6 * (bias - 0.4)
    tank = np.sin(2 * np.pi * np.cumsum(frequency) * step)
    v, f = ch.curve_points(time, tank, bias, after=1e-9)
    assert f == pytest.approx(8.3e9 + 170e6 * (v - 0.4), abs=0.3e6)
    assert v[0] < 0.45 and v[-1] > 0.7


VCO_TEXT = """.subckt vco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda vss
xm1 channel gate_low_p channel vss sg13_lv_nmos w=8.28u l=0.5u ng=3 rfmode=1
xm2 channel gate_low_n channel vss sg13_lv_nmos w=8.28u l=0.5u ng=3 rfmode=1
xm3 channel gate_high_p channel vss sg13_lv_nmos w=7u l=0.5u ng=3 rfmode=1
xm4 channel gate_high_n channel vss sg13_lv_nmos w=7u l=0.5u ng=3 rfmode=1
xr7 vtune channel vss rppd w=0.5u l=19u
xr8 replica_low gate_low_p vss rppd w=0.5u l=9.5u
xr9 replica_low gate_low_n vss rppd w=0.5u l=9.5u
xr10 replica_high gate_high_p vss rppd w=0.5u l=9.5u
xr11 gate_high_n replica_high vss rppd w=0.5u l=9.5u
xmb0 bank0_p bank0 bank0_n vss sg13_lv_nmos w=4u l=0.13u ng=1
.ends
"""


def test_varactor_nodes_come_from_the_vco_by_replica():
    assert ch.varactor_nodes(VCO_TEXT) == ("channel", [["gate_high_n", "gate_high_p"], ["gate_low_n", "gate_low_p"]])
    one = VCO_TEXT.replace("replica_high", "replica_low")
    assert ch.varactor_nodes(one) == ("channel", [["gate_high_n", "gate_high_p", "gate_low_n", "gate_low_p"]])
    with pytest.raises(SpiceError):
        ch.varactor_nodes(VCO_TEXT.replace("rfmode=1", ""))
    with pytest.raises(SpiceError):
        ch.varactor_nodes(VCO_TEXT.replace("xm3 channel", "xm3 other"))


def test_best_curve_finds_the_share_of_two_gate_groups():
    # the frequency follows the channel less 0.3 of one group's shift and 0.7 of the other's
    step = 1e-12
    time = np.arange(0, 15e-9, step)
    channel = 0.35 + 0.45 * np.clip((time - 3e-9) / 12e-9, 0, 1)
    first, second = 0.1 * channel - 0.035, 0.05 * np.sin(time / 3e-9)
    bias = channel - 0.3 * first - 0.7 * second
    tank = np.sin(2 * np.pi * np.cumsum(8.3e9 + 170e6 * (bias - 0.4) - 80e6 * (bias - 0.4) ** 2) * step)
    curve = ch.best_curve(time, tank, channel, [first, second])
    assert curve(0.6) == pytest.approx(8.3e9 + 170e6 * 0.2 - 80e6 * 0.04, abs=0.3e6)
    assert curve.residual < 0.2e6


# BANDS

def bands_from(starts, width=60e6):
    """Bands of codes 20 upward, each `width` wide, with the given lower ends."""
    return {20 + n: (low, low + width) for n, low in enumerate(starts)}


def falling(f_top, steps):
    lows = [f_top]
    for step in steps:
        lows.append(lows[-1] - step)
    return lows


def test_band_cover_of_even_bands():
    bands = bands_from(falling(8.7e9, [20e6] * 20))
    low, high, overlap, pair = ch.band_cover(bands)
    assert low == pytest.approx(8.7e9 - 20 * 20e6)
    assert high == pytest.approx(8.76e9)
    assert overlap == pytest.approx(40e6)


@pytest.mark.parametrize("steps, pair, overlap", [
    ([20e6] * 5 + [45e6] + [20e6] * 3 + [52e6] + [20e6] * 10, 29, 8e6),
    ([20e6] * 5 + [52e6] + [20e6] * 3 + [45e6] + [20e6] * 10, 25, 8e6),
])
def test_band_cover_finds_the_smallest_overlap_in_either_order(steps, pair, overlap):
    low, high, smallest, code = ch.band_cover(bands_from(falling(8.7e9, steps)))
    assert code == pair
    assert smallest == pytest.approx(overlap)


def test_band_cover_stops_at_a_gap_and_reports_it():
    steps = [20e6] * 4 + [75e6] + [20e6] * 15
    lows = falling(8.7e9, steps)
    bands = bands_from(lows)
    low, high, overlap, pair = ch.band_cover(bands)
    assert overlap == pytest.approx(-15e6)
    assert pair == 24
    # 8.448 GHz lies below the gap, so the covered range ends at the gap
    assert high == pytest.approx(lows[5] + 60e6)
    assert low == pytest.approx(lows[-1])


def test_band_cover_ignores_pairs_outside_the_span():
    steps = [70e6] + [20e6] * 30 + [70e6]
    bands = bands_from(falling(8.9e9, steps))
    _, _, overlap, _ = ch.band_cover(bands)
    assert overlap == pytest.approx(40e6)


def test_band_cover_needs_a_band_at_the_target():
    with pytest.raises(ValueError):
        ch.band_cover({1: (8.0e9, 8.1e9), 2: (7.95e9, 8.05e9)})


def test_band_codes_reach_one_beyond_the_span():
    measured = {code: (9.1e9 - 20e6 * code) for code in (16, 24, 28, 30, 31, 32, 33)}
    # code 23 at 8.64 GHz is the first to reach 8.62 and code 42 at 8.26 the last to reach 8.28
    assert ch.band_codes(measured, 30e6, 30e6) == list(range(22, 44))
    assert ch.band_codes(measured, 30e6, 30e6, margin=2) == list(range(21, 45))


def test_band_codes_interpolate_in_capacitance():
    # frequencies of a tank whose capacitance grows linearly with the code
    def f(code):
        return 1 / math.sqrt(1.2e-20 * (1 + 0.01 * code))

    measured = {code: f(code) for code in (0, 16, 32, 48)}
    estimated = ch.estimated_frequencies(measured)
    assert estimated[40] == pytest.approx(f(40), rel=1e-9)
    assert estimated[60] == pytest.approx(f(60), rel=1e-9)


def test_bands_complete_asks_for_the_next_code_at_an_open_end():
    bands = {30: (8.55e9, 8.61e9), 31: (8.53e9, 8.59e9), 32: (8.25e9, 8.31e9)}
    assert ch.bands_complete(bands) == [29, 33]
    bands = {30: (8.63e9, 8.69e9), 31: (8.4e9, 8.5e9), 32: (8.2e9, 8.27e9)}
    assert ch.bands_complete(bands) == []


# CLOSED LOOP FIGURES

def clock(edges, time, vdd=1.2, high=0.5 * T_REF, edge=20e-12):
    """A clock wave on `time` rising at each edge time, crossing vdd / 2 at the edge."""
    value = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - high) / edge + 0.5, 0, 1)
        value += vdd * (rise - fall)
    return value


def closed_run(fb_error_ppm=0.0, drift=0.0, cycles=100, last_error_ppm=0.0, step=5e-12):
    """ref exact; fb with a frequency error in the fifth of the last eight windows (or the last) and a phase drift."""
    time = np.arange(0, (cycles + 1) * T_REF, step)
    ref = np.arange(1, cycles) * T_REF
    periods = np.full(cycles - 2, T_REF)
    periods[66:74] /= 1 + fb_error_ppm * 1e-6
    periods[-8:] /= 1 + last_error_ppm * 1e-6
    fb = T_REF + 10e-12 + np.concatenate([[0.0], np.cumsum(periods)])
    fb = fb + drift * np.clip((fb - fb[-65]) / (fb[-1] - fb[-65]), 0, 1)
    omega = 2 * np.pi * ch.F_TARGET / 2
    waves = {"time": time, "v(ref_clk)": clock(ref, time), "v(fb)": clock(fb, time),
             "v(lo_ip)": 0.6 + 0.35 * np.sin(omega * time), "v(lo_in)": 0.6 - 0.35 * np.sin(omega * time),
             "v(lo_qp)": 0.6 - 0.35 * np.cos(omega * time), "v(lo_qn)": 0.6 + 0.35 * np.cos(omega * time)}
    return waves, time[-1]


def test_lock_is_read_on_the_divided_clock():
    waves, span = closed_run(fb_error_ppm=80.0)
    figures = ch.lock_figures(waves, 1.2, span)
    assert figures["lock_ppm"] == pytest.approx(80.0, rel=0.05)


def test_lock_sees_the_last_window():
    waves, span = closed_run(last_error_ppm=-60.0)
    assert ch.lock_figures(waves, 1.2, span)["lock_ppm"] == pytest.approx(60.0, rel=0.05)


def test_phase_drift_has_its_size_and_sign():
    waves, span = closed_run(drift=3e-12)
    assert ch.lock_figures(waves, 1.2, span)["phase_drift_ps"] == pytest.approx(3.0, rel=0.05)
    reference = np.arange(80) * T_REF
    assert ch.phase_drift(reference, reference + 5e-12 + np.linspace(0, -2e-12, 80)) == pytest.approx(
        -2e-12 * 64 / 79, rel=1e-6)
    assert ch.phase_drift(reference, reference + 76e-12) == pytest.approx(0.0, abs=1e-18)


def test_phase_drift_looks_at_the_last_64_cycles_only():
    reference = np.arange(100) * T_REF
    divided = reference + np.where(np.arange(100) < 30, np.arange(100) * 1e-12, 29e-12)
    assert ch.phase_drift(reference, divided) == pytest.approx(0.0, abs=1e-18)


def test_swing_skew_and_duty_of_the_pins():
    waves, span = closed_run()
    figures = ch.lock_figures(waves, 1.2, span)
    assert figures["swing_vpp"] == pytest.approx(1.4, rel=1e-3)
    assert figures["lo_skew_deg"] == pytest.approx(0.0, abs=0.1)
    assert figures["lo_duty_pct"] == pytest.approx(50.0, abs=0.1)


def test_lock_figures_fail_on_a_divider_that_stopped():
    waves, span = closed_run()
    waves["v(fb)"] = np.where(waves["time"] < 40 * T_REF, waves["v(fb)"], 0.0)
    with pytest.raises(WaveformError):
        ch.lock_figures(waves, 1.2, span)


# MODEL AGREEMENT

def transistor_like(start, curve, i_cp, q_offset, values):
    """A 'transistor' run made by the event model from the anchor, sampled 20 ps before each edge."""
    v_tune = start.v_close[2]
    _, _, v = loop.settle(start.v_close, start.start_error, i_cp, curve.slope(v_tune), v_tune, start.enabled.size,
                          vco=lambda x: start.f_close + curve(x) - curve(v_tune), q_offset=q_offset, values=values)
    time = np.column_stack([start.enabled - 30e-12, start.enabled - 10e-12]).ravel()
    return {"time": time, "v(xtop.vtune)": np.repeat(v, 2)}


def agreement_case(q_offset):
    v = np.linspace(0.4, 0.75, 30)
    curve = ch.TuningCurve(v, 8.34e9 + 190e6 * (v - 0.4) - 60e6 * (v - 0.4) ** 2)
    start = ch.Anchor(8.447e9, np.array([0.6, 0.601, 0.6]), 95e-12, np.arange(120) * T_REF)
    return start, curve, transistor_like(start, curve, 500e-6, q_offset, loop.NOMINAL)


def test_model_starts_from_the_anchor_with_the_offset_charge():
    start, curve, waves = agreement_case(25e-15)
    _, _, error = ch.model_agreement(waves, start, curve, 500e-6, 500e-6, 25e-15, loop.NOMINAL)
    assert error < 0.5


@pytest.mark.parametrize("wrong", [-25e-15, 50e-15])
def test_a_wrong_offset_charge_shows_in_the_agreement(wrong):
    start, curve, waves = agreement_case(25e-15)
    _, _, error = ch.model_agreement(waves, start, curve, 500e-6, 500e-6, wrong, loop.NOMINAL)
    assert error > 20


def test_offset_charge_lands_on_the_filter_with_its_sign():
    # No gain and no phase error: the only charge is the offset, 30 fC a cycle. After 399
    # cycles the filter holds 399 q, and the steady current q / T through R2 lifts vtune
    # above the mean by R2 C2^2 / C^2 of it.
    c1, r2, c2, _, c3 = loop.NOMINAL
    total = c1 + c2 + c3
    _, _, v = loop.settle(0.6, 0.0, 500e-6, 0.0, 0.6, 400, vco=lambda x: ch.F_TARGET, q_offset=30e-15)
    expected = 0.6 + 399 * 30e-15 / total + 30e-15 / T_REF * r2 * (c2 / total) ** 2
    assert v[-1] == pytest.approx(expected, abs=0.01)


def anchor_waves(cp_en_at=40e-9, drift_mv=0.0):
    step = 5e-12
    time = np.arange(0, 80e-9, step)
    fb = 2e-9 + np.arange(20) * 32 / 8.44e9
    ref = cp_en_at + 1e-9 + np.arange(10) * T_REF
    waves = {"time": time, "v(fb)": clock(fb, time, high=1.8e-9), "v(ref_clk)": clock(ref, time)}
    for name, level in (("v(xtop.cp_out)", 0.61), ("v(xtop.xlpf.nz)", 0.612), ("v(xtop.vtune)", 0.61)):
        waves[name] = level + drift_mv * 1e-3 * time / time[-1] + 0.01 * np.sin(2 * np.pi * 8.44e9 * time)
    return waves, fb, ref


def test_anchor_reads_eight_periods_before_the_close():
    waves, fb, ref = anchor_waves()
    held = fb[fb < 40e-9][-9:]
    start = ch.anchor(waves, 1.2, held, 40e-9)
    assert start.f_close == pytest.approx(8.44e9, rel=1e-6)
    assert start.v_close == pytest.approx([0.61, 0.612, 0.61], abs=2e-4)
    assert start.start_error == pytest.approx(fb[fb > 40e-9][0] - ref[0], abs=1e-13)


def test_anchor_refuses_a_divider_off_the_probe():
    waves, fb, _ = anchor_waves()
    held = fb[fb < 40e-9][-9:] + 5e-12
    with pytest.raises(WaveformError):
        ch.anchor(waves, 1.2, held, 40e-9)


# COUNT AND CORRECTION OF THE TRANSISTOR RUN

def ten_cycles(late=30e-12):
    reference = 40e-9 + np.arange(12) * T_REF
    return reference, reference + late


@pytest.mark.parametrize("late", [30e-12, -30e-12])
def test_count_is_right_with_one_divided_edge_a_cycle(late):
    reference, divided = ten_cycles(late)
    assert ch.count_error(reference, divided) == 0


def test_count_sees_a_missed_edge():
    reference, divided = ten_cycles()
    assert ch.count_error(reference, np.delete(divided, 4)) == -1


def test_count_sees_an_extra_edge():
    reference, divided = ten_cycles()
    assert ch.count_error(reference, np.sort(np.append(divided, reference[6] + 0.3 * T_REF))) == 1


def test_count_looks_at_the_first_ten_cycles_only():
    reference, divided = ten_cycles()
    assert ch.count_error(reference, np.delete(divided, 11)) == 0
    assert ch.count_error(reference, np.delete(divided, 9)) == -1


def test_count_fails_on_a_short_run():
    reference, divided = ten_cycles()
    with pytest.raises(WaveformError):
        ch.count_error(reference[:9], divided)
    with pytest.raises(WaveformError):
        ch.count_error(reference, divided, end=reference[9])


@pytest.mark.parametrize("charge, late, gain, sign", [
    (12e-15, 30e-12, 170e6, 1), (-12e-15, -30e-12, 170e6, 1),
    (-12e-15, 30e-12, 170e6, -1), (12e-15, -30e-12, 170e6, -1),
    (-12e-15, 30e-12, -170e6, 1), (0.0, 30e-12, 170e6, -1)])
def test_correction_sign_in_both_orders(charge, late, gain, sign):
    assert ch.correction_sign(charge, late, gain) == sign


def test_correction_needs_a_phase_error():
    with pytest.raises(ValueError):
        ch.correction_sign(12e-15, 0.0, 170e6)


def test_filter_charge_sums_each_capacitor():
    time = np.linspace(0, 10e-9, 101)
    ramp = time / time[-1]
    waves = {"time": time, "c1": 0.6 + 0.010 * ramp, "c2": 0.6 + 0.002 * ramp, "c3": 0.6 - 0.001 * ramp}
    values = loop.FilterValues(1.5e-12, 8e3, 60e-12, 1e3, 1e-12)
    expected = 1.5e-12 * 0.010 + 60e-12 * 0.002 - 1e-12 * 0.001
    assert ch.filter_charge(waves, values, 0.0, 10e-9, ("c1", "c2", "c3")) == pytest.approx(expected, rel=1e-9)
    assert ch.filter_charge(waves, values, 0.0, 5e-9, ("c1", "c2", "c3")) == pytest.approx(expected / 2, rel=1e-9)
    with pytest.raises(WaveformError):
        ch.filter_charge(waves, values, 0.0, 11e-9, ("c1", "c2", "c3"))


# PUMP CHARGE GAIN

def test_pump_gains_of_an_ideal_pump_are_one():
    # 500 uA up and 520 uA down, 2 fC in phase, 47.5 ps either way
    up, dn = ch.pump_gains(2e-15 + 500e-6 * 47.5e-12, 2e-15, 2e-15 - 520e-6 * 47.5e-12, 500e-6, 520e-6, 47.5e-12)
    assert up == pytest.approx(1.0, rel=1e-9)
    assert dn == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("late, early, up, dn", [
    (21.0e-15, -19.0e-15, 0.84, 0.76), (19.0e-15, -21.0e-15, 0.76, 0.84), (26.0e-15, -24.0e-15, 1.04, 0.96)])
def test_pump_gains_keep_each_side_apart(late, early, up, dn):
    # 500 uA both ways at 50 ps is 25 fC, with 1 fC in phase
    gains = ch.pump_gains(late + 1e-15, 1e-15, early + 1e-15, 500e-6, 500e-6, 50e-12)
    assert gains == pytest.approx((up, dn), rel=1e-9)


@pytest.mark.parametrize("late, early", [(-25e-15, 25e-15), (50e-15, -50e-15), (5e-15, -5e-15)])
def test_pump_gains_refuse_a_swapped_sign_or_a_factor_of_two(late, early):
    with pytest.raises(ValueError):
        ch.pump_gains(late, 0.0, early, 250e-6, 250e-6, 50e-12)


def test_pump_gains_need_an_error_and_currents():
    with pytest.raises(ValueError):
        ch.pump_gains(25e-15, 0.0, -25e-15, 500e-6, 500e-6, 0.0)
    with pytest.raises(ValueError):
        ch.pump_gains(25e-15, 0.0, -25e-15, 0.0, 500e-6, 50e-12)


# FILTER NODE LOADS

@pytest.mark.parametrize("load_in, load_vtune", [(210e-15, 400e-15), (400e-15, 210e-15), (0.0, 0.0)])
def test_filter_node_loads_come_back_from_the_admittances(load_in, load_vtune):
    omega = 2 * math.pi * 10e6
    y_in, y_vtune = ch.filter_admittances(loop.NOMINAL, omega, load_in, load_vtune)
    loads = ch.filter_node_loads(y_in, y_vtune, omega, loop.NOMINAL)
    assert loads == pytest.approx((load_in, load_vtune), abs=0.5e-15)


def test_filter_node_load_at_in_is_what_a_capacitor_there_adds():
    # 0.3 pF more at in alone is the same network as C1 + 0.3 pF
    omega = 2 * math.pi * 10e6
    values = loop.NOMINAL._replace(c1=loop.C1 + 0.3e-12)
    y_in, y_vtune = ch.filter_admittances(values, omega)
    assert ch.filter_node_loads(y_in, y_vtune, omega, loop.NOMINAL) == pytest.approx((0.3e-12, 0.0), abs=0.5e-15)


def test_filter_node_loads_refuse_admittances_of_a_smaller_filter():
    omega = 2 * math.pi * 10e6
    y_in, y_vtune = ch.filter_admittances(loop.NOMINAL._replace(c1=0.5 * loop.C1), omega)
    with pytest.raises(ValueError):
        ch.filter_node_loads(y_in, y_vtune, omega, loop.NOMINAL)


def test_filter_loads_read_both_decks(tmp_path, monkeypatch):
    y_in, y_vtune = ch.filter_admittances(loop.NOMINAL, 2 * math.pi * 10e6, 200e-15, 380e-15)
    decks = {}

    def run(setting, name, deck):
        decks[name] = deck
        y = y_in if name == "load_cp_out" else y_vtune
        return f"y_real = {y.real!r}\ny_imag = {y.imag!r}\n", 0.0

    monkeypatch.setattr(ch.spice, "run", run)
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    loads = ch.Corner(setting).filter_loads(33, 8, 0.58, loop.NOMINAL)
    assert loads == pytest.approx((200e-15, 380e-15), abs=0.5e-15)
    assert "vdrive cp_out 0 dc 0.58 ac 1" in decks["load_cp_out"]
    assert "vdrive vtune 0 dc 0.58 ac 1" in decks["load_vtune"]


def test_filter_loads_fail_without_an_admittance(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.spice, "run", lambda setting, name, deck: ("y_real = 1e-4\n", 0.0))
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    with pytest.raises(SpiceError):
        ch.Corner(setting).filter_loads(33, 8, 0.58, loop.NOMINAL)


def pump_runs(charges, currents=(500e-6, -520e-6)):
    """A fake ngspice that answers the pump's current and charge decks."""
    def run(setting, name, deck):
        if deck.startswith("pump held currents at codes"):
            codes = deck.split("\n")[0].split()[5:]
            return "".join(f"i_up_{code} = {currents[0]}\ni_dn_{code} = {currents[1]}\n" for code in codes), 0.0
        divided = next(line for line in deck.split("\n") if line.startswith("vfb"))
        late = float(divided.split()[5]) - 1e-9
        return "" if charges is None else f"q_cycle = {charges(late)}\n", 0.0
    return run


def test_pump_current_carries_the_measured_gains(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.spice, "run", pump_runs(lambda late: 1e-15 + (0.9 * 500e-6 if late > 0 else 1.1 * 520e-6) * late))
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    corner = ch.Corner(setting)
    assert corner.pump_current(0.575, 8) == pytest.approx((500e-6, 520e-6))
    i_up, i_dn = corner.pump_dc(0.575, 8)
    gains, in_phase = corner.pump_gain(0.575, 8, i_up, i_dn)
    assert gains == pytest.approx((0.9, 1.1), rel=1e-4)
    assert in_phase == pytest.approx(1e-15)
    assert corner.pump_current(0.575, 8) == pytest.approx((450e-6, 572e-6), rel=1e-4)


def test_pump_gain_fails_without_a_charge(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.spice, "run", pump_runs(None))
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    corner = ch.Corner(setting)
    with pytest.raises(SpiceError):
        corner.pump_gain(0.575, 8, 500e-6, 520e-6)
    assert corner.pump_gains == (1.0, 1.0)


# SETTLING RUN

def test_with_step_sets_both_steps_of_the_transient():
    deck = "title\nr1 a 0 1k\n.tran 2.3674e-12 6.5e-08 0 2.3674e-12\n.end\n"
    stepped = ch.with_step(deck, 2.9593e-12)
    assert ".tran 2.9593e-12 6.5e-08 0 2.9593e-12" in stepped
    assert stepped.replace(".tran 2.9593e-12 6.5e-08 0 2.9593e-12", "") == deck.replace(
        ".tran 2.3674e-12 6.5e-08 0 2.3674e-12", "")


@pytest.mark.parametrize("deck", ["title\n.end\n", "title\n.tran 1p 1n\n.end\n",
                                  "title\n.tran 1p 1n 0 1p\n.tran 1p 1n 0 1p\n.end\n"])
def test_with_step_refuses_a_deck_without_one_full_transient(deck):
    with pytest.raises(SpiceError):
        ch.with_step(deck, 3e-12)


def settling_found():
    v = np.linspace(0.35, 0.8, 40)
    curve = ch.TuningCurve(v, 8.37e9 + 220e6 * (v - 0.35) - 60e6 * (v - 0.35) ** 2)
    calibration = ch.calibrate(curve(ch.V_PRESET), curve)
    return {"values": loop.NOMINAL, "code": 33, "curve": curve, "calibration": calibration,
            "v_lock": curve.voltage(ch.F_TARGET), "k_vco": 170e6, "i_up": 500e-6, "i_dn": 500e-6}


def test_settling_deck_carries_the_fitted_curve(tmp_path):
    found = settling_found()
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VCO_TEXT + VPRE_TEXT
    deck = ch.settling_deck(setting, found, 120e-15, 100e-9, 1e-9)
    source = next(line for line in deck.split("\n") if line.startswith("bphase"))
    expression = source.split("i = ", 1)[1]
    for v in (0.3, 0.45, 0.6, 0.75, 0.85):
        value = eval(expression.replace("v(varactor)", repr(v)), {"min": min, "max": max})
        assert value == pytest.approx(1e-12 * (found["curve"](v) / 32 - loop.F_REF), abs=1e-12 * 1e3)
    assert "xr7_port vtune varactor 0 rppd w=0.5u l=19u" in deck
    assert "c_port varactor 0 1.200000e-13" in deck
    assert f"v(xlpf.nz)={found['v_lock']:.6f}" in deck
    code = found["calibration"].pump_code
    for n, level in enumerate(ch.bits(code, 4)):
        assert f"vicp{n} icp{n}_src 0 {level * 1.2}" in deck
    assert "xpfd ref_clk fb up dn vdd 0 pfd" in deck
    assert "xvpre psel0 psel1 psel2 psel3 vbn vpre vdd 0 vpre" in deck


def test_settling_deck_needs_the_tuning_port_resistor(tmp_path):
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT + VCO_TEXT.replace("xr7 vtune channel", "xr7 vtune other")
    with pytest.raises(SpiceError):
        ch.settling_deck(setting, settling_found(), 120e-15, 100e-9, 1e-9)


@pytest.mark.parametrize("text", [None, " time v(fb)\n 0 0\n 1e-12 x\n"])
def test_settling_run_fails_without_its_waves(tmp_path, monkeypatch, text):
    def run(setting, name, deck):
        if name == "tuning_port":
            return "c_port = 1.2e-13\n", 0.0
        if text is not None:
            (setting.folder / "waves.txt").write_text(text)
        return "", 0.0

    monkeypatch.setattr(ch.spice, "run", run)
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VCO_TEXT + VPRE_TEXT
    with pytest.raises(WaveformError):
        ch.settling_run(ch.Corner(setting), settling_found(), 0.0, 100e-9)


# GLUE AROUND NGSPICE

def fake_setting(tmp_path):
    return SimpleNamespace(folder=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                           vdd=1.2, vdda=2.5, corner="typ", standins=[], netlist_text=LPF_TEXT)


def writes_tank(frequencies, step=2e-12):
    """A fake ngspice run that writes a tank wave stepping through the frequencies at the deck's switch times."""
    def run(setting, name, deck):
        span = float(next(line for line in deck.split("\n") if line.startswith(".tran")).split()[2])
        switches = sorted({float(word) for line in deck.split("\n") if line.startswith("vbank")
                           for word in line.replace("pwl(", " ").replace(")", " ").split()[3::2]} - {0.0})
        time = np.arange(0, span, step)
        index = np.searchsorted(np.array(switches[::2]), time, side="right")
        f = np.array(frequencies)[np.minimum(index, len(frequencies) - 1)]
        tank = np.sin(2 * np.pi * np.cumsum(f) * step)
        rows = "\n".join(f"{t:.6e} {x:.6e} 0" for t, x in zip(time, tank))
        (setting.folder / "waves.txt").write_text(" time v(tank_p) v(tank_n)\n" + rows + "\n")
        return "", 0.0
    return run


def test_bank_sweep_reads_each_code_in_its_window(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.spice, "run", writes_tank([8.50e9, 8.47e9, 8.44e9]))
    corner = ch.Corner(fake_setting(tmp_path))
    found = corner.bank_sweep("sweep", [30, 31, 32], 0.4)
    assert found[30] == pytest.approx(8.50e9, rel=2e-4)
    assert found[31] == pytest.approx(8.47e9, rel=2e-4)
    assert found[32] == pytest.approx(8.44e9, rel=2e-4)


@pytest.mark.parametrize("text", [None, "", " time v(tank_p) v(tank_n)\n 0 0.1 0\n 1e-12 x 0\n"])
def test_a_missing_or_garbled_waves_file_fails(tmp_path, monkeypatch, text):
    def run(setting, name, deck):
        if text is not None:
            (setting.folder / "waves.txt").write_text(text)
        return "", 0.0

    monkeypatch.setattr(ch.spice, "run", run)
    corner = ch.Corner(fake_setting(tmp_path))
    with pytest.raises(WaveformError):
        corner.bank_sweep("sweep", [30], 0.4)


VPRE_TEXT = """.subckt vpre sel0 sel1 sel2 sel3 vbn out vdd vss
.ends
"""


LPF_TEXT = """.subckt lpf in vtune preset vpre vdd vdda vss
xc1 in vss cap_cmim w=32u l=32.4u                      $ 1.56 pF
xr2 in nz vss rppd w=1u l=30.87u                        $ 8 kOhm
xc2 nz vss cap_cmim w=204u l=204.1u
xr3 in vtune vss rppd w=1u l=3.62u
xc3 vtune vss cap_cmim w=25.8u l=25.75u
xswitch1 in gate vpre vss sg13_hv_nmos w=10u l=0.45u
xswitch2 nz gate vpre vss sg13_hv_nmos w=120u l=0.45u ng=12         $ 44 Ohm
.ends
"""


def test_filter_values_come_from_the_netlist_and_reach_the_model(tmp_path, monkeypatch):
    decks = []

    def run(setting, name, deck):
        decks.append(deck)
        return "r2 = 8.8e3\nr3 = 1.05e3\nr_preset = 40\nc1 = 1.5e-12\nc2 = 6e-11\nc3 = 0.95e-12\n", 0.0

    monkeypatch.setattr(ch.spice, "run", run)
    values, r_preset = ch.Corner(fake_setting(tmp_path)).filter_values()
    assert values == loop.FilterValues(1.5e-12, 8.8e3, 6e-11, 1.05e3, 0.95e-12)
    assert r_preset == 40
    assert "xr2 xr2_a 0 0 rppd w=1u l=30.87u" in decks[0]
    assert "xc2 xc2_a 0 cap_cmim w=204u l=204.1u" in decks[0]
    assert "xswitch2 probe vdda level 0 sg13_hv_nmos w=120u l=0.45u ng=12" in decks[0]

    # 10 % on R2 moves the bandwidth
    nominal, _ = loop.bandwidth_and_peaking(500e-6, 170e6, values=loop.NOMINAL)
    higher, _ = loop.bandwidth_and_peaking(500e-6, 170e6, values=loop.filter_values(r2=1.1 * loop.R2))
    assert higher / nominal > 1.05


def test_filter_values_fail_on_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.spice, "run", lambda setting, name, deck: ("r2 = 8e3\nc1 = 1.5e-12\n", 0.0))
    with pytest.raises(SpiceError):
        ch.Corner(fake_setting(tmp_path)).filter_values()


def test_filter_elements_must_all_be_there():
    with pytest.raises(SpiceError):
        ch.lpf_elements(LPF_TEXT.replace("xr3 in vtune", "* xr3 in vtune"))


TOP_TWO = """.subckt mahiq_top vdda vdd vss ref_clk ctrl_clk bank0 bank1 bank2 bank3 bank4 bank5
+ icp0 icp1 icp2 icp3 iq0 iq1 iq2 iq3 iq4 iq5 iq6 cp_en preset psel0 psel1
+ fb iq_d above below lo_ip lo_in lo_qp lo_qn
xbias vbn iref vdda vdd vss bias
.ends
"""


@pytest.mark.parametrize("bits", [2, 4])
def test_top_deck_holds_every_preset_select_bit_low(tmp_path, bits):
    text = TOP_TWO.replace("psel0 psel1", " ".join(f"psel{n}" for n in range(bits)))
    ports = ch.top_ports(text)
    assert ports[:3] == ["vdda", "vdd", "vss"] and ports[-1] == "lo_qn"
    deck = ch.top_deck(fake_setting(tmp_path), "top", 32, 7, 0.6, 1e-9, ports=ports)
    xtop = next(line for line in deck.split("\n") if line.startswith("xtop"))
    assert xtop.split()[1:4] == ["vdda", "vdd", "0"]
    assert len(xtop.split()) == len(ports) + 2
    for n in range(bits):
        assert f"vpsel{n} psel{n}_src 0 0" in deck
    assert "vicp0 icp0_src 0 1.2" in deck and "vicp3 icp3_src 0 0" in deck


def test_lock_span_is_half_the_largest_step_either_side_of_the_preset():
    v = np.linspace(0.35, 0.8, 30)
    curve = ch.TuningCurve(v, 8.44e9 + 170e6 * (v - 0.575))
    bands = bands_from(falling(8.7e9, [20e6] * 10 + [24e6] + [20e6] * 10))
    low, high, half = ch.lock_span(curve, bands)
    assert half == pytest.approx(12e6)
    assert (low, high) == pytest.approx((0.575 - 12 / 170, 0.575 + 12 / 170), abs=1e-6)


def test_loop_bench_runs_nothing_at_a_corner_it_does_not_close(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                   "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.14", "SIGNOFF_VDDA": "2.375"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(ch.spice, "run", lambda *arguments: pytest.fail("a simulation was started"))
    monkeypatch.setattr("sys.argv", ["characterise.py", "loop", "--closed", "typ"])
    assert ch.main() == 0
    figures = [line for line in capsys.readouterr().out.split("\n") if " = " in line]
    assert len(figures) == 1 and figures[0].startswith("cpu_s = ")


def test_reference_spur_takes_the_corner_filter_and_the_tangent(tmp_path, monkeypatch):
    def run(setting, name, deck):
        time = np.arange(0, 2 * T_REF, 1e-12)
        rows = "\n".join(f"{x:.6e} {1e-6 * np.cos(2 * np.pi * loop.F_REF * x):.6e}" for x in time)
        (setting.folder / "waves.txt").write_text(" time i(vhold)\n" + rows + "\n")
        assert "vhold hold 0 0.612000" in deck and "vicp0 icp0 0 0" in deck and "vicp3 icp3 0 1.2" in deck
        return "", 0.0

    monkeypatch.setattr(ch.spice, "run", run)
    values = loop.filter_values(r3=1.2e3, c3=0.9e-12)
    calibration = ch.calibrate(ch.F_TARGET, linear_tuning(100e6, 0.612))
    found = {"v_lock": 0.612, "k_vco": 180e6, "values": values, "calibration": calibration}
    assert calibration.pump_code == 14
    z = abs(loop.impedance(2j * np.pi * loop.F_REF, values=values))
    expected = 20 * math.log10(180e6 * 1e-6 * z / (2 * loop.F_REF)) - 20 * math.log10(2)
    assert ch.reference_spur(ch.Corner(fake_setting(tmp_path)), found) == pytest.approx(expected, abs=0.05)
