import numpy as np
import pytest

from model import loop


def test_nominal_loop_matches_the_planned_dynamics():
    bandwidth, peaking = loop.bandwidth_and_peaking(500e-6, 150e6)
    crossover, margin = loop.phase_margin(500e-6, 150e6)
    assert bandwidth == pytest.approx(4.45e6, rel=0.02)
    assert peaking == pytest.approx(0.86, abs=0.05)
    assert crossover == pytest.approx(2.73e6, rel=0.02)
    assert margin == pytest.approx(62, abs=1)


def test_bandwidth_grows_with_loop_gain():
    low, _ = loop.bandwidth_and_peaking(250e-6, 150e6)
    high, _ = loop.bandwidth_and_peaking(1000e-6, 150e6)
    assert low < 3e6 < 6e6 < high


def test_filter_step_keeps_charge():
    loop_filter = loop.Filter()
    x = loop_filter.step(np.zeros(3), 500e-6, 1e-9)
    charge = x[0] * loop.C1 + x[1] * loop.C2 + x[2] * loop.C3
    assert charge == pytest.approx(500e-6 * 1e-9, rel=1e-9)
    settled = loop_filter.step(x, 0.0, 1e-3)
    assert settled == pytest.approx(np.full(3, charge / (loop.C1 + loop.C2 + loop.C3)), rel=1e-6)


@pytest.mark.parametrize("error, direction", [(95e-12, 1), (-95e-12, -1)])
def test_a_late_divider_pumps_the_tuning_voltage_up(error, direction):
    _, t_fb, v_tune = loop.settle(0.575, error, 500e-6, 150e6, 0.575, 120)
    assert direction * (v_tune.max() if direction > 0 else v_tune.min()) > direction * 0.575 + 0.02
    assert abs(v_tune[-1] - 0.575) < 2e-3
    nearest_ref = round(t_fb[-1] * loop.F_REF) / loop.F_REF
    assert abs(t_fb[-1] - nearest_ref) < 10e-12


def test_no_error_no_movement():
    _, _, v_tune = loop.settle(0.575, 1e-15, 500e-6, 150e6, 0.575, 50)
    assert np.max(np.abs(v_tune - 0.575)) < 1e-6


def test_twice_the_pump_current_twice_the_first_step():
    _, _, single = loop.settle(0.575, 95e-12, 500e-6, 150e6, 0.575, 3)
    _, _, double = loop.settle(0.575, 95e-12, 1000e-6, 150e6, 0.575, 3)
    assert double[1] - 0.575 == pytest.approx(2 * (single[1] - 0.575), rel=0.05)
