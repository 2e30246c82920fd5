import math

import numpy as np
import pytest

from model import loop

I_CP = 500e-6
K_VCO = 150e6
V_LOCK = 0.575
T_REF = 1 / loop.F_REF


def linear_vco(v):
    return loop.F_LOCK + K_VCO * (v - V_LOCK)


def impulse_sum_open_loop(f, i_cp, k_vco, terms=3000):
    """Impulse-invariant loop gain: the sum over k of L_c(f + k f_ref)."""
    total = 0
    for k in range(-terms, terms + 1):
        s = 2j * np.pi * (f + k * loop.F_REF)
        total = total + i_cp * loop.impedance(s) * k_vco / (s * loop.N_DIV)
    return total


def first_crossing(f, response, level_db=-3.0):
    magnitude = 20 * np.log10(np.abs(response))
    k = np.nonzero(magnitude < level_db)[0][0]
    return f[k - 1] + (level_db - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1]) * (f[k] - f[k - 1])


def model_windows_after_last_miss(t_fb, limit_ppm=100.0):
    ends, errors = loop.window_errors_ppm(t_fb)
    outside = np.nonzero(np.abs(errors) > limit_ppm)[0]
    return ends[outside[-1]] if outside.size else 0.0


# S-DOMAIN FORM

def test_s_domain_form_keeps_the_planned_dynamics():
    bandwidth, peaking = loop.s_domain_bandwidth_and_peaking(I_CP, K_VCO)
    crossover, margin = loop.phase_margin(I_CP, K_VCO)
    assert bandwidth == pytest.approx(4.45e6, rel=0.02)
    assert peaking == pytest.approx(0.86, abs=0.05)
    assert crossover == pytest.approx(2.73e6, rel=0.02)
    assert margin == pytest.approx(62, abs=1)


# SAMPLED FORM

def test_sampled_loop_gain_matches_the_impulse_invariant_sum():
    f = np.array([1e5, 1e6, 4e6, 2e7, 1.2e8])
    direct = loop.sampled_open_loop(f, I_CP, K_VCO)
    summed = impulse_sum_open_loop(f, I_CP, K_VCO)
    assert np.all(np.abs(direct - summed) / np.abs(summed) < 1e-4)


def test_sampled_bandwidth_matches_the_summed_loop_within_a_percent():
    bandwidth, peaking = loop.bandwidth_and_peaking(I_CP, K_VCO)
    f = np.linspace(3.5e6, 5.5e6, 801)
    gain = impulse_sum_open_loop(f, I_CP, K_VCO)
    assert bandwidth == pytest.approx(first_crossing(f, gain / (1 + gain)), rel=0.01)
    assert bandwidth == pytest.approx(4.29e6, rel=0.01)
    assert peaking == pytest.approx(0.83, abs=0.05)


def test_half_period_delay_overstates_the_bandwidth_by_3_to_4_percent():
    sampled, _ = loop.bandwidth_and_peaking(I_CP, K_VCO)
    delayed, _ = loop.s_domain_bandwidth_and_peaking(I_CP, K_VCO)
    assert 1.03 < delayed / sampled < 1.04


def test_bandwidth_grows_with_loop_gain():
    low, _ = loop.bandwidth_and_peaking(250e-6, K_VCO)
    high, _ = loop.bandwidth_and_peaking(1000e-6, K_VCO)
    assert low < 3e6 < 6e6 < high


def test_ten_percent_on_r2_moves_the_bandwidth_about_in_proportion():
    # Well above the zero the proportional path sets the crossover, so the
    # bandwidth goes about as i_cp r2 k_vco.
    nominal, _ = loop.bandwidth_and_peaking(I_CP, K_VCO)
    lower, _ = loop.bandwidth_and_peaking(I_CP, K_VCO, values=loop.filter_values(r2=0.9 * loop.R2))
    higher, _ = loop.bandwidth_and_peaking(I_CP, K_VCO, values=loop.filter_values(r2=1.1 * loop.R2))
    assert 0.88 < lower / nominal < 0.92
    assert 1.08 < higher / nominal < 1.12


def test_fast_filter_values_give_the_lower_fast_bandwidth():
    fast = loop.FilterValues(c1=0.9 * loop.C1, r2=7.14e3, c2=56.2e-12, r3=7.14e3 / 8, c3=0.9 * loop.C3)
    i_cp = 1.42 * I_CP
    typical, _ = loop.s_domain_bandwidth_and_peaking(i_cp, K_VCO)
    at_corner, _ = loop.s_domain_bandwidth_and_peaking(i_cp, K_VCO, values=fast)
    sampled, _ = loop.bandwidth_and_peaking(i_cp, K_VCO, values=fast)
    assert typical == pytest.approx(6.27e6, rel=0.01)
    assert at_corner == pytest.approx(5.69e6, rel=0.01)
    assert 0.95 < sampled / at_corner < 0.97


def test_filter_step_keeps_charge():
    loop_filter = loop.Filter()
    x = loop_filter.step(np.zeros(3), 500e-6, 1e-9)
    charge = x[0] * loop.C1 + x[1] * loop.C2 + x[2] * loop.C3
    assert charge == pytest.approx(500e-6 * 1e-9, rel=1e-9)
    settled = loop_filter.step(x, 0.0, 1e-3)
    assert settled == pytest.approx(np.full(3, charge / (loop.C1 + loop.C2 + loop.C3)), rel=1e-6)


def test_filter_integral_of_v_tune_after_a_long_time():
    x, area = loop.Filter().advance(np.full(3, 0.5), 0.0, 2e-6)
    assert area == pytest.approx(1e-6, rel=1e-9)
    assert x == pytest.approx(np.full(3, 0.5), rel=1e-9)


# NOISE TRANSFER

def test_reference_and_oscillator_shares_add_to_one():
    f = np.logspace(4, 8, 9)
    reference = loop.reference_transfer(f, I_CP, K_VCO) * loop.F_REF / loop.F_I
    oscillator = 2 * loop.oscillator_transfer(f, I_CP, K_VCO)
    assert np.max(np.abs(reference + oscillator - 1)) < 1e-9


def test_flat_reference_noise_in_band_and_far_out():
    f = np.array([1e4, 1e8])
    noise = loop.output_phase_noise(f, I_CP, K_VCO, l_ref=np.full(2, -150.0))
    assert noise[0] == pytest.approx(-150 + 20 * math.log10(16), abs=0.05)
    assert noise[1] < -170


def test_flat_oscillator_noise_passes_far_out_and_is_rejected_in_band():
    f = np.array([1e4, 1e8])
    noise = loop.output_phase_noise(f, I_CP, K_VCO, l_vco=np.full(2, -140.0))
    assert noise[1] == pytest.approx(-140 - 20 * math.log10(2), abs=0.2)
    assert noise[0] < -220


def test_flat_pump_noise_in_band_follows_the_static_phase_offset():
    # A current i into the filter is cancelled by a phase error of i / (i_cp f_ref).
    f = np.array([1e4])
    noise = loop.output_phase_noise(f, I_CP, K_VCO, s_pump=np.array([1e-22]))
    rad_per_ampere = 2 * math.pi * loop.F_I / (I_CP * loop.F_REF)
    assert noise[0] == pytest.approx(10 * math.log10(rad_per_ampere ** 2 * 1e-22 / 2), abs=0.05)


def test_node_impedance_from_the_pump_node_is_the_filter_impedance():
    s = 2j * np.pi * np.logspace(3, 9, 7)
    assert np.max(np.abs(loop.node_impedances(s)[:, 0] / loop.impedance(s) - 1)) < 1e-6


def test_resistor_noise_on_v_tune_meets_equipartition():
    # No resistor goes to ground, so the total charge is fixed and v_tune's
    # variance is kT (1/C3 - 1/(C1 + C2 + C3)), not kT/C3.
    f = np.logspace(0, 13, 200001)
    density = loop.resistor_noise(f, 300.0)
    variance = np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f))
    k_t = 1.380649e-23 * 300.0
    expected = k_t * (1 / loop.C3 - 1 / (loop.C1 + loop.C2 + loop.C3))
    assert variance == pytest.approx(expected, rel=1e-3)


def test_resistor_noise_at_i_doubles_with_temperature():
    f = np.array([1e5, 3e6, 3e7])
    cold = loop.output_phase_noise(f, I_CP, K_VCO, temperature=200.0)
    hot = loop.output_phase_noise(f, I_CP, K_VCO, temperature=400.0)
    assert hot - cold == pytest.approx(np.full(3, 10 * math.log10(2)), abs=1e-9)


def test_no_noise_source_fails():
    with pytest.raises(ValueError):
        loop.output_phase_noise([1e6], I_CP, K_VCO)


def test_jitter_of_a_flat_spectrum():
    f = np.array([10e3, 100e6])
    jitter = loop.jitter_rms(f, np.array([-120.0, -120.0]))
    expected = math.sqrt(2 * 1e-12 * (100e6 - 10e3)) / (2 * math.pi * 4.224e9)
    assert jitter == pytest.approx(expected, rel=1e-4)
    assert jitter == pytest.approx(532.8e-15, rel=1e-3)


def test_jitter_of_a_falling_spectrum_weights_the_low_end():
    f = np.array([10e3, 100e6])
    jitter = loop.jitter_rms(f, np.array([-80.0, -160.0]))
    # -20 dB a decade: L(f) = 1e-8 (1e4 / f)^2, integral 1e-8 * 1e4 (1 - 1e-4).
    expected = math.sqrt(2 * 1e-4 * (1 - 1e-4)) / (2 * math.pi * 4.224e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("f, l_dbc", [
    ([1e5, 1e8], [-120.0, -120.0]),
    ([1e4, 1e7], [-120.0, -120.0]),
    ([1e8, 1e4], [-120.0, -120.0]),
    ([1e4, 1e8], [-120.0, np.nan]),
    ([1e4, 1e6, 1e8], [-120.0, -120.0]),
])
def test_jitter_refuses_a_short_or_garbled_spectrum(f, l_dbc):
    with pytest.raises(ValueError):
        loop.jitter_rms(np.array(f), np.array(l_dbc))


# EVENT-DRIVEN FORM

@pytest.mark.parametrize("error", [5e-12, -5e-12])
def test_small_step_matches_the_sampled_loop(error):
    _, _, v_tune = loop.settle(V_LOCK, error, I_CP, K_VCO, V_LOCK, 200)
    x, _ = loop.sampled_response(0.0, -error, 200, I_CP, K_VCO)
    deviation = v_tune - V_LOCK
    assert np.max(np.abs(deviation - x[:, 2])) < 0.01 * np.max(np.abs(x[:, 2]))


def test_early_and_late_starts_mirror():
    _, _, late = loop.settle(V_LOCK, 5e-12, I_CP, K_VCO, V_LOCK, 200)
    _, _, early = loop.settle(V_LOCK, -5e-12, I_CP, K_VCO, V_LOCK, 200)
    late, early = late - V_LOCK, early - V_LOCK
    assert late.max() > 3e-3 and early.min() < -3e-3
    assert np.max(np.abs(late + early)) < 0.01 * late.max()


def test_early_start_pumps_down_before_the_first_reference_edge():
    _, t_fb, v_tune = loop.settle(V_LOCK, -95e-12, I_CP, K_VCO, V_LOCK, 3)
    assert t_fb[0] == pytest.approx(-95e-12, abs=1e-18)
    assert v_tune[0] < V_LOCK - 1e-3


@pytest.mark.parametrize("error, direction", [(95e-12, 1), (-95e-12, -1)])
def test_a_late_divider_pumps_the_tuning_voltage_up(error, direction):
    _, t_fb, v_tune = loop.settle(V_LOCK, error, I_CP, K_VCO, V_LOCK, 120)
    assert direction * (v_tune.max() if direction > 0 else v_tune.min()) > direction * V_LOCK + 0.02
    assert abs(v_tune[-1] - V_LOCK) < 2e-3
    nearest_ref = round(t_fb[-1] * loop.F_REF) / loop.F_REF
    assert abs(t_fb[-1] - nearest_ref) < 10e-12


def test_no_error_no_movement():
    _, _, v_tune = loop.settle(V_LOCK, 1e-15, I_CP, K_VCO, V_LOCK, 50)
    assert np.max(np.abs(v_tune - V_LOCK)) < 1e-6


def test_twice_the_pump_current_twice_the_first_step():
    _, _, single = loop.settle(V_LOCK, 95e-12, I_CP, K_VCO, V_LOCK, 3)
    _, _, double = loop.settle(V_LOCK, 95e-12, 2 * I_CP, K_VCO, V_LOCK, 3)
    assert double[1] - V_LOCK == pytest.approx(2 * (single[1] - V_LOCK), rel=0.05)


@pytest.mark.parametrize("error, used", [(95e-12, 600e-6), (-95e-12, 400e-6)])
def test_measured_pump_currents_act_on_their_own_edge(error, used):
    # Up and down differ, so a swapped pair would give the other step.
    table_up = ([0.3, 0.9], [600e-6, 600e-6])
    table_dn = ([0.3, 0.9], [400e-6, 400e-6])
    _, _, measured = loop.settle(V_LOCK, error, I_CP, K_VCO, V_LOCK, 3, i_up=table_up, i_dn=table_dn)
    _, _, plain = loop.settle(V_LOCK, error, used, K_VCO, V_LOCK, 3)
    assert measured[1] == pytest.approx(plain[1], abs=1e-6)


def test_oscillator_table_matches_the_callable():
    table = ([0.3, 0.9], [linear_vco(0.3), linear_vco(0.9)])
    _, fb_table, v_table = loop.settle(V_LOCK, 95e-12, I_CP, 0.0, V_LOCK, 40, vco=table)
    _, fb_plain, v_plain = loop.settle(V_LOCK, 95e-12, I_CP, K_VCO, V_LOCK, 40)
    assert np.max(np.abs(fb_table - fb_plain)) < 1e-16
    assert np.max(np.abs(v_table - v_plain)) < 1e-9


@pytest.mark.parametrize("table", [([0.5], [1e9]), ([0.5, 0.4], [1e9, 2e9]), ([0.4, 0.5, 0.6], [1e9, 2e9])])
def test_garbled_tables_fail(table):
    with pytest.raises(ValueError):
        loop.settle(V_LOCK, 95e-12, I_CP, K_VCO, V_LOCK, 3, vco=table)


def test_filter_values_reach_the_event_model():
    _, _, nominal = loop.settle(V_LOCK, 95e-12, I_CP, K_VCO, V_LOCK, 3)
    _, _, smaller = loop.settle(V_LOCK, 95e-12, I_CP, K_VCO, V_LOCK, 3, values=loop.filter_values(c1=0.5 * loop.C1))
    assert smaller[1] - V_LOCK > 1.2 * (nominal[1] - V_LOCK)


# RELOCK

def test_relock_at_the_lock_point_takes_only_the_preset():
    assert loop.relock_time(linear_vco, V_LOCK, I_CP, 0.0, t_hold=20e-9) == pytest.approx(20e-9, abs=1e-15)


@pytest.mark.parametrize("offset", [0.02, -0.05, 0.1])
def test_relock_after_a_small_frequency_step_matches_the_sampled_loop(offset):
    t_relock = loop.relock_time(linear_vco, V_LOCK + offset, I_CP, 0.0)
    x, theta = loop.sampled_response(offset, 0.0, 1200, I_CP, K_VCO)
    expected = model_windows_after_last_miss(np.arange(1200) * T_REF - theta)
    assert expected > 25e-9
    assert t_relock == pytest.approx(expected, abs=1e-12)


def test_relock_from_a_far_voltage_through_the_preset_switches():
    direct = loop.relock_time(linear_vco, 0.55, I_CP, 1e-9, t_hold=100e-9)
    far = loop.relock_time(linear_vco, 0.55, I_CP, 1e-9, v_from=0.40, t_hold=100e-9)
    assert far == pytest.approx(direct, abs=31e-9)
    assert 100e-9 < direct < 1.5e-6


def test_preset_holds_c1_and_c2_and_c3_follows():
    x = loop.preset(np.array([0.40, 0.40, 0.40]), V_LOCK, 1e-6, 50.0)
    assert x == pytest.approx(np.full(3, V_LOCK), abs=1e-6)
    short = loop.preset(np.array([0.40, 0.40, 0.40]), V_LOCK, 3e-9, 50.0)
    assert short[0] > short[2] > 0.40


def test_relock_out_of_reach_never_settles():
    assert loop.relock_time(lambda v: 1.01 * loop.F_LOCK, V_LOCK, I_CP, 0.0, cycles=200) == math.inf


def test_relock_refuses_a_run_too_short_to_judge():
    with pytest.raises(ValueError):
        loop.relock_time(linear_vco, V_LOCK, I_CP, 0.0, cycles=40)


def test_window_errors_of_a_known_offset():
    edges = np.arange(81) / (loop.F_REF * (1 + 200e-6))
    ends, errors = loop.window_errors_ppm(edges)
    assert ends.size == 10
    assert errors == pytest.approx(np.full(10, 200.0), rel=1e-6)


# SUPPLY RIPPLE

def test_ripple_scales_with_pushing():
    single = loop.ripple_pp(I_CP, K_VCO, 10e6)
    assert loop.ripple_pp(I_CP, K_VCO, 20e6) == pytest.approx(2 * single, rel=1e-9)
    assert loop.ripple_pp(I_CP, K_VCO, 0.0) == 0.0
    assert 0.5e-12 < single < 1.5e-12


def test_ripple_without_a_loop_is_the_open_triangle():
    # 10 MHz/V times 5 mV for half of 1 us, over 8.448 GHz.
    open_triangle = 10e6 * 5e-3 * 0.5e-6 / loop.F_LOCK
    assert loop.ripple_pp(1e-12, K_VCO, 10e6) == pytest.approx(open_triangle, rel=1e-3)


def test_ripple_phase_matches_the_sampled_loop_in_time():
    # 264 reference cycles make one ripple period, so the square's edges fall on
    # reference edges and the sampled loop takes it exactly.
    a_d, b_d = loop.sampled_matrices(K_VCO)
    state, theta = np.zeros(4), []
    for n in range(264 * 12):
        theta.append(state[3])
        state = loop.reference_cycle(state, -I_CP * state[3], a_d, b_d)
        state[3] += 10e6 * (5e-3 if n % 264 < 132 else -5e-3) * T_REF / loop.F_LOCK
    theta = np.array(theta[-264:])
    model = loop.ripple_phase(np.arange(264) * T_REF, I_CP, K_VCO, 10e6)
    assert np.max(np.abs((theta - theta.mean()) - (model - model.mean()))) < 0.01 * np.ptp(theta)


def test_ripple_through_the_event_model():
    def square(t):
        return 5e-3 if (t * 1e6) % 1.0 < 0.5 else -5e-3
    _, t_fb, _ = loop.settle(V_LOCK, 0.0, I_CP, K_VCO, V_LOCK, 264 * 4, ripple=square, pushing=10e6)
    advance = (np.arange(t_fb.size) * T_REF - t_fb)[-264:]
    model = loop.ripple_phase(np.arange(t_fb.size)[-264:] * T_REF, I_CP, K_VCO, 10e6)
    assert np.max(np.abs((advance - advance.mean()) - (model - model.mean()))) < 0.01 * np.ptp(model)


# FILTER VALUES

def test_filter_values_from_a_tuple_or_a_mapping():
    as_tuple = loop.filter_values((1.4e-12, 7.2e3, 56e-12, 900.0, 0.9e-12))
    as_mapping = loop.filter_values({"c1": 1.4e-12, "r2": 7.2e3, "c2": 56e-12, "r3": 900.0, "c3": 0.9e-12})
    assert as_tuple == as_mapping
    assert loop.bandwidth_and_peaking(I_CP, K_VCO, values=as_tuple) == loop.bandwidth_and_peaking(
        I_CP, K_VCO, values=as_mapping)


@pytest.mark.parametrize("values", [
    (1e-12, 8e3, 60e-12, 1e3),
    {"c1": 1e-12, "r4": 1e3},
    (1e-12, -8e3, 60e-12, 1e3, 1e-12),
])
def test_garbled_filter_values_fail(values):
    with pytest.raises((TypeError, ValueError)):
        loop.bandwidth_and_peaking(I_CP, K_VCO, values=values)
