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
def quadrature(duty_i, duty_q, error_deg, span=8e-9, step=0.2e-12, f=4.224e9):
    """Squares whose high halves are centred a quarter period plus error_deg apart."""
    period, time = 1 / f, np.arange(0.0, span, step)

    def square_at(centre, duty):
        phase = ((time - centre) * f + duty / 2) % 1.0
        return np.where(phase < duty, 0.2, -0.2)

    centre_i = 0.1e-9 + duty_i * period / 2
    return time, square_at(centre_i, duty_i), square_at(centre_i + period * (0.25 + error_deg / 360), duty_q)


@pytest.mark.parametrize("duty_i, duty_q, error", [(0.48, 0.52, 2.0), (0.52, 0.48, -3.0)])
def test_iq_error_reads_the_fundamental_not_an_edge(duty_i, duty_q, error):
    time, i, q = quadrature(duty_i, duty_q, error)
    read = waveform.iq_error(time, i, -i, q, -q, 1e-9, 7.5e-9)
    assert read.fundamental_deg == pytest.approx(error, abs=0.05)
    assert read.midpoint_deg == pytest.approx(error, abs=0.05)
    assert abs(read.rising_deg - error) > 3 and abs(read.falling_deg - error) > 3


def test_iq_error_rejects_a_window_outside_the_run():
    time, i, q = quadrature(0.5, 0.5, 1.0)
    with pytest.raises(WaveformError):
        waveform.iq_error(time, i, -i, q, -q, 1e-9, 9e-9)
