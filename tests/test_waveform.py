import types
from pathlib import Path

import numpy as np
import pytest

from model import waveform
from model.waveform import WaveformError


def square(frequency, duty, span, step=1e-12, delay=0.0):
    time = np.arange(0.0, span, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.0, -1.0)


def sine(frequency, span, step=1e-12, delay=0.0):
    time = np.arange(0.0, span, step)
    return time, np.sin(2 * np.pi * frequency * (time - delay))


def test_crossings_interpolate_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([-1.0, 1.0, 3.0])
    assert waveform.crossings(time, value, 0.0, "rise") == pytest.approx([0.5])
    assert waveform.crossings(time, value, 2.0, "rise") == pytest.approx([1.5])
    assert waveform.crossings(time, value, 0.0, "fall").size == 0


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(WaveformError):
        waveform.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_a_sine():
    time, value = sine(1e9, 20e-9)
    assert waveform.frequency(time, value) == pytest.approx(1e9, rel=1e-4)


def test_duty_of_a_square():
    time, value = square(1e9, 0.3, 20e-9, delay=0.1e-9)
    assert waveform.duty_pct(time, value) == pytest.approx(30.0, abs=0.2)
    assert waveform.duty_pct(time, -value) == pytest.approx(70.0, abs=0.2)


def test_skew_has_the_sign_of_a_late_q():
    period = 1 / 4.224e9
    time, i_diff = sine(4.224e9, 5e-9, step=0.1e-12)
    late = period * (0.25 + 5.0 / 360)
    _, q_late = sine(4.224e9, 5e-9, step=0.1e-12, delay=late)
    early = period * (0.25 - 3.0 / 360)
    _, q_early = sine(4.224e9, 5e-9, step=0.1e-12, delay=early)
    assert waveform.skew_deg(time, i_diff, q_late, after=0.5e-9) == pytest.approx(5.0, abs=0.05)
    assert waveform.skew_deg(time, i_diff, q_early, after=0.5e-9) == pytest.approx(-3.0, abs=0.05)


def window_edges(f_ref, errors):
    """80 periods; the windows of the last 64 start at periods 16, 24 .. 72."""
    periods = np.full(80, 1 / f_ref)
    for start, ppm in errors.items():
        periods[start:start + 8] /= 1 + ppm * 1e-6
    return np.concatenate([[0.0], np.cumsum(periods)])


def test_worst_window_finds_the_worst_in_either_order():
    f_ref = 264e6
    assert waveform.worst_window_ppm(window_edges(f_ref, {24: 50.0, 64: -20.0}), f_ref) == pytest.approx(50.0, rel=1e-3)
    assert waveform.worst_window_ppm(window_edges(f_ref, {24: -20.0, 64: 50.0}), f_ref) == pytest.approx(50.0, rel=1e-3)
    assert waveform.worst_window_ppm(window_edges(f_ref, {24: 20.0, 64: -50.0}), f_ref) == pytest.approx(50.0, rel=1e-3)


def test_worst_window_ignores_what_came_before_the_last_64():
    f_ref = 264e6
    assert waveform.worst_window_ppm(window_edges(f_ref, {0: 500.0, 40: 10.0}), f_ref) == pytest.approx(10.0, rel=1e-3)


def test_worst_window_sees_a_factor_of_two():
    f_ref = 264e6
    edges = np.arange(100) / (2 * f_ref)
    assert waveform.worst_window_ppm(edges, f_ref) == pytest.approx(1e6, rel=1e-6)


def test_worst_window_needs_enough_edges():
    with pytest.raises(WaveformError):
        waveform.worst_window_ppm(np.arange(30) / 264e6, 264e6)


def test_peak_to_peak_and_mean():
    time, value = sine(1e9, 10e-9)
    assert waveform.peak_to_peak(time, 0.6 * value, after=1e-9) == pytest.approx(1.2, rel=1e-3)
    assert waveform.mean_over(time, value + 0.7, after=1e-9) == pytest.approx(0.7, abs=1e-3)


def test_read_wrdata_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n")
    columns = waveform.read_wrdata(path)
    assert list(columns["v(b)"]) == [2, 4, 6]


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1e-12 x\n",
                                  " time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n", " time v(a)\n 0 1 2\n 1e-12 3 4\n"])
def test_read_wrdata_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        waveform.read_wrdata(path)


def test_read_wrdata_keeps_the_last_of_a_repeated_time(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-12 2\n 1e-12 3\n 2e-12 4\n")
    columns = waveform.read_wrdata(path)
    assert list(columns["time"]) == [0, 1e-12, 2e-12]
    assert list(columns["v(a)"]) == [1, 3, 4]


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        waveform.read_wrdata(tmp_path / "absent.txt")


def test_step_error_is_a_share_of_the_model_excursion():
    model = np.array([0.6, 0.65, 0.62, 0.6])
    assert waveform.step_error_pct(model + np.array([0, 0.01, 0, 0]), model) == pytest.approx(20.0)
    assert waveform.step_error_pct(model, model) == 0.0


def test_step_error_sees_a_response_of_the_wrong_sign_or_size():
    model = np.array([0.6, 0.65, 0.62, 0.6])
    mirrored = 2 * 0.6 - model
    doubled = 0.6 + 2 * (model - 0.6)
    assert waveform.step_error_pct(mirrored, model) == pytest.approx(200.0)
    assert waveform.step_error_pct(doubled, model) == pytest.approx(100.0)


def test_step_error_refuses_unequal_or_flat_inputs():
    with pytest.raises(WaveformError):
        waveform.step_error_pct([0.6, 0.7], [0.6, 0.7, 0.8])
    with pytest.raises(WaveformError):
        waveform.step_error_pct([0.6, 0.7], [0.6, 0.6])


def test_mean_phase_keeps_the_sign_of_a_late_divider():
    reference = np.arange(10) / 264e6
    assert waveform.mean_phase(reference, reference + 76e-12) == pytest.approx(76e-12)
    assert waveform.mean_phase(reference, reference - 40e-12) == pytest.approx(-40e-12)


def test_mean_phase_needs_edges():
    with pytest.raises(WaveformError):
        waveform.mean_phase([], [0.0, 1e-9])


def test_step_error_measures_the_excursion_from_the_first_sample():
    # from the first sample the excursion is 0.1 V; from the last it would be 0.05 V
    model = np.array([0.60, 0.70, 0.65])
    assert waveform.step_error_pct(model + np.array([0, 0.01, 0]), model) == pytest.approx(10.0)
    assert waveform.step_error_pct(model[::-1] + np.array([0, 0.01, 0]), model[::-1]) == pytest.approx(20.0)


def test_worst_window_sees_the_last_window_alone():
    f_ref = 264e6
    assert waveform.worst_window_ppm(window_edges(f_ref, {72: 40.0}), f_ref) == pytest.approx(40.0, rel=1e-3)
    assert waveform.worst_window_ppm(window_edges(f_ref, {16: -35.0}), f_ref) == pytest.approx(35.0, rel=1e-3)


def pins(frequency, span, step=0.1e-12, delay=0.0, even=0.1):
    """A differential pair around 0.7 V with a common second harmonic, which moves the crossing
    of either pin with its own mean but leaves the difference a clean sine."""
    time = np.arange(0.0, span, step)
    phase = 2 * np.pi * frequency * (time - delay)
    common = 0.7 + even * np.cos(2 * phase)
    return time, common + 0.3 * np.sin(phase), common - 0.3 * np.sin(phase)


def test_pin_duty_crosses_p_against_n():
    time, pin_p, pin_n = pins(4.224e9, 5e-9)
    assert waveform.pin_duty_pct(time, pin_p, pin_n, after=0.2e-9) == pytest.approx(50.0, abs=0.05)
    # either pin alone is high for 59 % of the period about its mean
    assert waveform.duty_pct(time, pin_p, 0.7) == pytest.approx(59.1, abs=0.3)


def test_pin_skew_crosses_p_against_n():
    period = 1 / 4.224e9
    time, i_p, i_n = pins(4.224e9, 5e-9)
    _, q_p, q_n = pins(4.224e9, 5e-9, delay=period * (0.25 + 4.0 / 360), even=-0.1)
    assert waveform.pin_skew_deg(time, i_p, i_n, q_p, q_n, after=0.5e-9) == pytest.approx(4.0, abs=0.05)
    assert waveform.pin_skew_deg(time, q_n, q_p, i_p, i_n, after=0.5e-9) == pytest.approx(-4.0, abs=0.05)


def test_mean_between_interpolates_both_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 2.0, 3.0])
    assert waveform.mean_between(time, value, 0.5, 2.5) == pytest.approx(1.5)
    assert waveform.mean_between(time, value ** 2, 1.0, 2.0) == pytest.approx(2.5)
    with pytest.raises(WaveformError):
        waveform.mean_between(time, value, -1.0, 2.0)


# I/Q ERROR ON THE FUNDAMENTAL
PERIOD = 1 / 4.224e9


def edge_wave(time, rises, falls, edge=20e-12):
    """-0.5 to 0.5 with linear edges of the given length centred on each rise and fall."""
    points = sorted([(t - edge / 2, -0.5) for t in rises] + [(t + edge / 2, 0.5) for t in rises]
                    + [(t - edge / 2, 0.5) for t in falls] + [(t + edge / 2, -0.5) for t in falls])
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def quadrature_pins(error_deg, duty_i=0.5, duty_q=0.5, swing_i=0.4, swing_q=0.4, span=10e-9, step=0.5e-12):
    """Pins of I and Q whose high halves are centred a quarter period plus error_deg apart. The
    error and each duty may be a value or one value a period; a period's duty is its own high time
    about a fixed centre, so it leaves the fundamental's phase alone."""
    time = np.arange(0.0, span, step)
    count = periods_in(span)
    centres = (np.arange(count) - 1 + 0.3) * PERIOD
    error, duty_i, duty_q = (np.broadcast_to(np.asarray(value, float), (count,)) for value in (error_deg, duty_i, duty_q))
    columns = [time]
    for swing, centre, duty in ((swing_i, centres, duty_i), (swing_q, centres + PERIOD * (0.25 + error / 360), duty_q)):
        difference = swing * edge_wave(time, centre - duty * PERIOD / 2, centre + duty * PERIOD / 2)
        columns += [0.7 + difference / 2, 0.7 - difference / 2]
    return columns


def periods_in(span):
    """Periods that quadrature_pins draws over a span, the first centred at 0.3 of a period before 0."""
    return int(span / PERIOD) + 3


KNOWN_ANSWERS = []


def known_answer(check):
    KNOWN_ANSWERS.append(check)
    return check


@known_answer
def squares_of_48_and_52_percent_read_their_angle_in_both_orders(w):
    # Q is high 4 % longer than I, so its rise comes 7.2 deg early and its fall 7.2 deg late.
    for duty_i, duty_q, error in ((0.48, 0.52, 2.0), (0.52, 0.48, 2.0), (0.48, 0.52, -3.0), (0.52, 0.48, -3.0)):
        read = w.iq_error(*quadrature_pins(error, duty_i, duty_q), 1e-9, 9e-9)
        wide = (duty_q - duty_i) * 180
        assert read.fundamental_deg == pytest.approx(error, abs=0.02)
        assert read.rising_deg == pytest.approx(error - wide, abs=0.02)
        assert read.falling_deg == pytest.approx(error + wide, abs=0.02)
        assert read.midpoint_deg == pytest.approx(error, abs=0.02)
        assert read.periods in (32, 33)


@known_answer
def unequal_swings_leave_the_angle_in_both_orders(w):
    for swing_i, swing_q in ((0.2, 0.6), (0.6, 0.2)):
        read = w.iq_error(*quadrature_pins(1.5, 0.48, 0.52, swing_i, swing_q), 1e-9, 9e-9)
        assert read.fundamental_deg == pytest.approx(1.5, abs=0.02)


@known_answer
def a_late_q_reads_positive_and_swapped_pins_read_the_supplement(w):
    time, i_p, i_n, q_p, q_n = quadrature_pins(2.5)
    assert w.iq_error(time, i_p, i_n, q_p, q_n, 1e-9, 9e-9).fundamental_deg == pytest.approx(2.5, abs=0.02)
    assert w.iq_error(time, q_p, q_n, i_p, i_n, 1e-9, 9e-9).fundamental_deg == pytest.approx(177.5, abs=0.02)
    assert w.iq_error(time, i_p, i_n, q_n, q_p, 1e-9, 9e-9).fundamental_deg == pytest.approx(-177.5, abs=0.02)


@known_answer
def a_large_error_is_wrapped_into_a_half_turn(w):
    read = w.iq_error(*quadrature_pins(120.0), 1e-9, 9e-9)
    assert read.fundamental_deg == pytest.approx(120.0, abs=0.02)


@known_answer
def a_decaying_pin_offset_leaves_the_fundamental(w):
    # The coupling capacitors recharge from the operating point, which moves every crossing.
    time = np.arange(0.0, 12e-9, 0.5e-12)
    phase = 2 * np.pi * 4.224e9 * time
    decay = np.exp(-time / 8e-9)
    i_diff = 0.4 * np.sin(phase) + 0.03 * decay
    q_diff = 0.4 * np.sin(phase - np.radians(90 + 1.0)) - 0.04 * decay
    read = w.iq_error(time, 0.7 + i_diff / 2, 0.7 - i_diff / 2, 0.7 + q_diff / 2, 0.7 - q_diff / 2, 1e-9, 11e-9)
    assert read.fundamental_deg == pytest.approx(1.0, abs=0.005)
    assert abs(read.rising_deg - 1.0) > 2 and abs(read.falling_deg - 1.0) > 2


@known_answer
def the_window_alone_is_read(w):
    time, i_p, i_n, q_p, q_n = quadrature_pins(np.where(np.arange(periods_in(12e-9)) < 20, 4.0, -1.0), span=12e-9)
    change = (20 - 1 + 0.3) * PERIOD
    assert w.iq_error(time, i_p, i_n, q_p, q_n, 0.5e-9, change - 0.5e-9).fundamental_deg == pytest.approx(4.0, abs=0.02)
    assert w.iq_error(time, i_p, i_n, q_p, q_n, change + 0.5e-9, 11.5e-9).fundamental_deg == pytest.approx(-1.0, abs=0.02)


@known_answer
def a_drifting_duty_reads_its_mean_over_the_whole_periods(w):
    # The duty of I runs 48 % to 52 % along a parabola, so the mean lies away from the median and
    # from either end.
    count = periods_in(12e-9)
    duty = 0.48 + 0.04 * (np.arange(count) / (count - 1)) ** 2
    time, i_p, i_n, q_p, q_n = quadrature_pins(2.0, duty_i=duty, span=12e-9)
    rises = (np.arange(count) - 1 + 0.3) * PERIOD - duty * PERIOD / 2
    start, stop = 1e-9, 11e-9
    inside = np.nonzero((rises >= start) & (rises <= stop))[0][:-1]
    expected = 100 * np.mean(duty[inside] * PERIOD / (rises[inside + 1] - rises[inside]))
    assert w.held_duty_pct(time, i_p, i_n, start, stop) == pytest.approx(expected, abs=0.005)
    read = w.iq_error(time, i_p, i_n, q_p, q_n, start, stop)
    assert read.fundamental_deg == pytest.approx(2.0, abs=0.05)
    assert w.held_duty_pct(time, q_p, q_n, start, stop) == pytest.approx(50.0, abs=0.005)

    # Q rises and falls a quarter period after I's centre, each edge against I's edge of the same sense.
    centres = (np.arange(count) - 1 + 0.3) * PERIOD
    falls = centres + duty * PERIOD / 2
    lengths = rises[inside + 1] - rises[inside]
    rising = np.mean((centres[inside] + 2.0 / 360 * PERIOD - rises[inside]) / lengths * 360 - 90)
    falling = np.mean((centres[inside[:-1]] + (0.5 + 2.0 / 360) * PERIOD - falls[inside[:-1]])
                      / (falls[inside[1:]] - falls[inside[:-1]]) * 360 - 90)
    assert read.rising_deg == pytest.approx(rising, abs=0.005)
    assert read.falling_deg == pytest.approx(falling, abs=0.005)


@known_answer
def a_drifting_duty_moves_the_mean_of_the_edges(w):
    count = periods_in(12e-9)
    duty = 0.48 + 0.04 * (np.arange(count) / (count - 1)) ** 2
    time, i_p, i_n, q_p, q_n = quadrature_pins(0.0, duty_i=duty, span=12e-9)
    starts = (np.arange(count) - 1 + 0.3) * PERIOD - duty * PERIOD / 2
    # Q rises at the centre of I's high half, half of I's high time after I rises.
    inside = np.nonzero((starts > 1e-9) & (starts < time[-1] - 20e-12))[0][:-1]
    lengths = starts[inside + 1] - starts[inside]
    expected = float(np.mean(duty[inside] * PERIOD / 2 / lengths * 360 - 90))
    assert w.skew_deg(time, i_p - i_n, q_p - q_n, after=1e-9) == pytest.approx(expected, abs=0.02)
    whole = np.nonzero((starts > 0) & (starts < time[-1] - 20e-12))[0][:-1]
    shares = duty[whole] * PERIOD / (starts[whole + 1] - starts[whole])
    assert w.duty_pct(time, i_p - i_n) == pytest.approx(100 * np.mean(shares), abs=0.005)


@known_answer
def the_skew_window_starts_where_it_is_told(w):
    time, i_p, i_n, q_p, q_n = quadrature_pins(np.where(np.arange(periods_in(12e-9)) < 20, 4.0, -1.0), span=12e-9)
    assert w.skew_deg(time, i_p - i_n, q_p - q_n, after=(20 + 0.3) * PERIOD) == pytest.approx(-1.0, abs=0.02)


@known_answer
def the_pins_are_read_differentially(w):
    # lo_in falls 6 ps after lo_ip rises and rises 6 ps after it falls, so I's difference crosses 3 ps
    # late and Q leads by 4.56 deg. lo_ip alone would read 0.
    time, i_p, _, q_p, q_n = quadrature_pins(0.0)
    i_n = np.interp(time - 6e-12, time, 1.4 - i_p)
    read = w.iq_error(time, i_p, i_n, q_p, q_n, 1e-9, 9e-9)
    assert read.fundamental_deg == pytest.approx(-3e-12 / PERIOD * 360, abs=0.02)
    # lo_ip is high for 52 % of a period and lo_in low for 48 %, so the difference is high for 50 %.
    centres = (np.arange(periods_in(10e-9)) - 1 + 0.3) * PERIOD
    i_p = 0.7 + 0.2 * edge_wave(time, centres - 0.25 * PERIOD, centres + 0.27 * PERIOD)
    i_n = 0.7 - 0.2 * edge_wave(time, centres - 0.25 * PERIOD, centres + 0.23 * PERIOD)
    assert w.held_duty_pct(time, i_p, i_n, 1e-9, 9e-9) == pytest.approx(50.0, abs=0.005)


def glitch(pin, partner, time, at, below=0.1, width=15e-12):
    """The pin pulled below its partner by `below` for a moment. At 0 the difference only touches
    zero, which adds a fall alone, and below it a fall and a rise."""
    return np.where(np.abs(time - at) < width / 2, partner - below, pin)


@known_answer
def a_period_with_two_falls_raises(w):
    time, i_p, i_n, q_p, q_n = quadrature_pins(1.0)
    high = (10 + 0.3) * PERIOD          # the middle of I's high half in period 10
    for below in (0.0, 0.1):
        for args in ((time, glitch(i_p, i_n, time, high, below), i_n, q_p, q_n),
                     (time, i_p, i_n, glitch(q_p, q_n, time, high + PERIOD / 4, below), q_n)):
            with pytest.raises(WaveformError):
                w.iq_error(*args, 1e-9, 9e-9)
        with pytest.raises(WaveformError):
            w.held_duty_pct(time, glitch(i_p, i_n, time, high, below), i_n, 1e-9, 9e-9)


@known_answer
def a_garbled_input_raises(w):
    time, i_p, i_n, q_p, q_n = quadrature_pins(1.0)
    broken = i_p.copy()
    broken[5000] = np.nan
    backwards = time.copy()
    backwards[[4000, 4001]] = backwards[[4001, 4000]]
    for args in ((time, broken, i_n, q_p, q_n), (time, i_p[:-1], i_n, q_p, q_n), (backwards, i_p, i_n, q_p, q_n),
                 (time, i_p, i_p, q_p, q_n), (time, i_p, i_n, q_p, q_p), (time, None, i_n, q_p, q_n)):
        with pytest.raises(WaveformError):
            w.iq_error(*args, 1e-9, 9e-9)
    for args in ((time, broken, i_n), (time, i_p[:-1], i_n), (backwards, i_p, i_n), (time, i_p, i_p)):
        with pytest.raises(WaveformError):
            w.held_duty_pct(*args, 1e-9, 9e-9)
    with pytest.raises(WaveformError):
        w.iq_error(time, i_p, i_n, q_p, q_n, 1e-9, 11e-9)


@known_answer
def a_window_too_short_for_two_periods_raises(w):
    # I rises at 3.05 and 4.05 periods, so the window holds one whole period.
    time, i_p, i_n, q_p, q_n = quadrature_pins(1.0)
    with pytest.raises(WaveformError):
        w.iq_error(time, i_p, i_n, q_p, q_n, 3.0 * PERIOD, 4.2 * PERIOD)
    with pytest.raises(WaveformError):
        w.held_duty_pct(time, i_p, i_n, 3.0 * PERIOD, 4.2 * PERIOD)
    assert w.held_duty_pct(time, i_p, i_n, 3.0 * PERIOD, 5.2 * PERIOD) == pytest.approx(50.0, abs=0.005)


@pytest.mark.parametrize("check", KNOWN_ANSWERS, ids=lambda check: check.__name__)
def test_known_answer(check):
    check(waveform)


# MUTANTS
# Deliberate test bugs. Each mutant below is applied to a copy of model/waveform.py and must fail
# at least one of the known answers above.
MUTANTS = {
    "duty, last period for the mean": ("100.0 * float(np.mean(high_shares(rises, falls)))",
                                       "100.0 * float(high_shares(rises, falls)[-1])"),
    "duty, median for the mean": ("100.0 * float(np.mean(high_shares(rises, falls)))",
                                  "100.0 * float(np.median(high_shares(rises, falls)))"),
    "duty, share of the low half": ("[(fall[0] - start) / (end - start)", "[(end - fall[0]) / (end - start)"),
    "held duty, last period for the mean": ("float(np.mean(high_shares(rises[(rises >= first) & (rises <= last)], falls)))",
                                            "float(high_shares(rises[(rises >= first) & (rises <= last)], falls)[-1])"),
    "held duty, median for the mean": ("float(np.mean(high_shares(rises[(rises >= first) & (rises <= last)], falls)))",
                                       "float(np.median(high_shares(rises[(rises >= first) & (rises <= last)], falls)))"),
    "held duty, window dropped": ("first, last, _ = whole_periods(time, difference, start, stop)",
                                  "first, last, _ = whole_periods(time, difference, time[0], time[-1])"),
    "held duty, single-ended": ("difference = pin_p - pin_n", "difference = pin_p - np.mean(pin_p)"),
    "held duty, pins not checked": ("np.all(np.isfinite(pin_p - pin_n))", "True"),
    "skew, last period for the mean": ("    return float(np.mean(values))\n\n\ndef peak_to_peak",
                                       "    return float(values[-1])\n\n\ndef peak_to_peak"),
    "skew, median for the mean": ("    return float(np.mean(values))\n\n\ndef peak_to_peak",
                                  "    return float(np.median(values))\n\n\ndef peak_to_peak"),
    "skew, window dropped": ("    rises_i = rises_i[rises_i > after]\n", ""),
    "skew, falling edges of Q": ('rises_q = crossings(time, q_diff, 0.0, "rise")', 'rises_q = crossings(time, q_diff, 0.0, "fall")'),
    "error, midpoint for the fundamental": ("return IqError(float(error),", "return IqError(0.5 * (rising + falling),"),
    "error, rising edges for the fundamental": ("return IqError(float(error),", "return IqError(rising,"),
    "error, I against Q": ("lag = np.angle(amplitude_i / amplitude_q, deg=True)", "lag = np.angle(amplitude_q / amplitude_i, deg=True)"),
    "error, single-ended": ("i_diff, q_diff = i_p - i_n, q_p - q_n", "i_diff, q_diff = i_p - np.mean(i_p), q_p - np.mean(q_p)"),
    "error, I only": ("i_diff, q_diff = i_p - i_n, q_p - q_n", "i_diff, q_diff = i_p - i_n, np.roll(i_p - i_n, 148)"),
    "error, window dropped": ("first, last, periods = whole_periods(time, i_diff, start, stop)",
                              "first, last, periods = whole_periods(time, i_diff, time[0], time[-1])"),
    "error, window not cut to whole periods": ("i_diff, first, last, periods), first, last, f)\n    amplitude_q = fundamental(time, detrended(time, q_diff, first, last, periods), first, last, f)",
                                               "i_diff, first, last, periods), start, stop, f)\n    amplitude_q = fundamental(time, detrended(time, q_diff, first, last, periods), start, stop, f)"),
    "error, frequency from the window": ("f = periods / (last - first)", "f = periods / (stop - start)"),
    "error, no drift taken out": ("    return value - np.interp(time, 0.5 * (edges[:-1] + edges[1:]), means)",
                                  "    return value"),
    "error, no wrap": ("error = (lag - 90.0 + 180.0) % 360.0 - 180.0", "error = lag - 90.0"),
    "error, time not checked": ("    if np.any(np.diff(time) <= 0):\n        raise WaveformError(\"time does not rise at every sample\")\n    if not time[0] <= start < stop",
                                "    if not time[0] <= start < stop"),
    "edges, last period for the mean": ("        values.append((inside[0] - first) / (last - first) * 360.0 - 90.0)\n    return float(np.mean(values))",
                                        "        values.append((inside[0] - first) / (last - first) * 360.0 - 90.0)\n    return float(values[-1])"),
    "edges, rising for falling": ('falling = edge_skew_deg(time, i_diff, q_diff, first, last, "fall")',
                                  'falling = edge_skew_deg(time, i_diff, q_diff, first, last, "rise")'),
    "periods, two falls let through": ("if np.count_nonzero((falls > first) & (falls < last)) != 1:",
                                       "if np.count_nonzero((falls > first) & (falls < last)) < 1:"),
    "periods, glitch let through": ("odd = np.nonzero(np.abs(periods / np.median(periods) - 1) > 0.2)[0]",
                                    "odd = np.nonzero(periods < 0)[0]"),
    "periods, min for max": ("if rises.size < 3:", "if rises.size < 2:"),
}

# Mutants that give the same answer as the code on every input, with the reason.
EQUIVALENT = {
    "periods, two falls let through": "every caller checks the falls again, held_duty_pct in high_shares and iq_error "
                                      "in edge_skew_deg, so a period with two falls still raises",
}


def mutant(original, replacement):
    source = Path(waveform.__file__).read_text()
    assert source.count(original) == 1, f"the mutant's original text occurs {source.count(original)} times"
    module = types.ModuleType("waveform_mutant")
    exec(compile(source.replace(original, replacement), "waveform_mutant", "exec"), module.__dict__)
    module.WaveformError = WaveformError  # so that pytest.raises knows the copy's errors
    return module


def test_the_known_answers_pass_on_an_unchanged_copy():
    copy = mutant("class WaveformError(ValueError):", "class WaveformError(ValueError):")
    for check in KNOWN_ANSWERS:
        check(copy)


@pytest.mark.parametrize("name", EQUIVALENT)
def test_an_equivalent_mutant_passes_every_known_answer(name):
    module = mutant(*MUTANTS[name])
    for check in KNOWN_ANSWERS:
        check(module)


@pytest.mark.parametrize("name", [name for name in MUTANTS if name not in EQUIVALENT])
def test_each_mutant_fails_a_known_answer(name):
    module = mutant(*MUTANTS[name])
    failed = []
    for check in KNOWN_ANSWERS:
        try:
            check(module)
        except (AssertionError, pytest.fail.Exception, ValueError, ArithmeticError, IndexError):
            failed.append(check.__name__)
    assert failed, f"mutant '{name}' passes every known answer"
