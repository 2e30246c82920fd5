from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import loop, ripple
from model.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
T_I = ripple.T_I
I_CP = 500e-6
K_VCO = 150e6


def edges(first, delay, count, period=T_I):
    return first + delay + period * np.arange(count)


# DELAYS FROM EDGE LISTS

def test_delay_is_measured_from_the_last_reference_edge():
    reference = edges(1e-9, 0.0, 40)
    assert ripple.mean_delay(reference, edges(1e-9, 30e-12, 10, 4 * T_I), T_I) == pytest.approx(30e-12, abs=1e-16)
    # A delay longer than a period reads modulo the period.
    late = edges(1e-9, T_I + 50e-12, 8, 4 * T_I)
    assert ripple.mean_delay(reference, late, T_I) == pytest.approx(50e-12, abs=1e-16)


def test_delay_near_a_whole_period_does_not_split():
    # Edges 0.5 ps either side of a reference edge must average to the edge, not to half a period.
    reference = edges(1e-9, 0.0, 40)
    output = edges(1e-9, T_I, 8, 4 * T_I) + np.tile([-0.5e-12, 0.5e-12], 4)
    delay = ripple.mean_delay(reference, output, T_I)
    assert ripple.delay_change(0.0, delay, T_I) == pytest.approx(0.0, abs=1e-16)


def test_delay_change_has_the_sign_of_a_later_edge():
    reference = edges(1e-9, 0.0, 40)
    low = ripple.mean_delay(reference, edges(1e-9, 233.5e-12, 8, 4 * T_I), T_I)
    high = ripple.mean_delay(reference, edges(1e-9, 234.2e-12, 8, 4 * T_I), T_I)
    assert ripple.delay_change(low, high, T_I) == pytest.approx(0.7e-12, abs=1e-16)
    assert ripple.delay_change(high, low, T_I) == pytest.approx(-0.7e-12, abs=1e-16)


def test_delay_change_across_the_wrap():
    assert ripple.delay_change(T_I - 0.2e-12, 0.3e-12, T_I) == pytest.approx(0.5e-12, abs=1e-16)


def test_an_empty_edge_list_fails():
    with pytest.raises(WaveformError):
        ripple.mean_delay(edges(0.0, 0.0, 10), [], T_I)
    with pytest.raises(WaveformError):
        ripple.mean_delay([], edges(0.0, 0.0, 10), T_I)
    with pytest.raises(WaveformError):
        ripple.mean_delay(edges(1e-9, 0.0, 10), [0.5e-9], T_I)


# FREQUENCY FROM EDGES

def test_frequency_of_evenly_spaced_edges():
    period = 1 / 8.44e9
    assert ripple.edge_frequency(edges(0.0, 0.0, 20, period)) == pytest.approx(8.44e9, rel=1e-12)
    assert ripple.edge_frequency(edges(0.0, 0.0, 20, 2 * period)) == pytest.approx(4.22e9, rel=1e-12)


def test_frequency_needs_rising_edges():
    with pytest.raises(WaveformError):
        ripple.edge_frequency([])
    with pytest.raises(WaveformError):
        ripple.edge_frequency([1e-9, 2e-9])
    with pytest.raises(WaveformError):
        ripple.edge_frequency([3e-9, 2e-9, 1e-9])


# WAVES OF THE DELAY RUN

def delay_waves(path, feedback, pins, stop=ripple.STOP, step=1e-12, toggle=0.5e-12, c2c_until=None):
    """Waves of the delay run with the c2c and pin delays of each window given, c2c edges
    alternating by toggle and ending at c2c_until, and I a sine from t = 0."""
    time = np.arange(0.0, stop, step)
    split = ripple.STEP_AT
    i_diff = 0.3 * np.sin(2 * np.pi * time / T_I)

    rises = np.arange(0.0, stop if c2c_until is None else c2c_until, 4 * T_I)
    rises = rises + np.where(rises < split, feedback[0], feedback[1]) + toggle * (np.arange(rises.size) % 2 - 0.5)
    c2c = np.zeros_like(time)
    for start in rises:
        c2c = np.where((time >= start - 20e-12) & (time < start + 2 * T_I),
                       np.clip((time - start + 20e-12) / 40e-12, 0.0, 1.0) * 1.2, c2c)

    pin_delay = np.where(time < split, pins[0], pins[1])
    pin_diff = 0.6 * np.sin(2 * np.pi * (time - pin_delay) / T_I)
    columns = [time, np.full_like(time, 2.5), 2.35 + i_diff / 2, 2.35 - i_diff / 2, c2c, 0.9 + pin_diff / 2,
               0.9 - pin_diff / 2]
    np.savetxt(path, np.column_stack(columns), header="time v(vdda) v(i_p) v(i_n) v(f1056) v(lo_ip) v(lo_in)",
               comments="")
    return path


def test_window_delays_give_the_planted_delays(tmp_path):
    path = delay_waves(tmp_path / "waves.txt", (350e-12, 350.7e-12), (20e-12, 19.6e-12))
    feedback_low, buffer_low = ripple.window_delays(path, *ripple.LOW_WINDOW, 1.2)
    feedback_high, buffer_high = ripple.window_delays(path, *ripple.HIGH_WINDOW, 1.2)
    assert ripple.delay_change(feedback_low, feedback_high, T_I) == pytest.approx(0.7e-12, abs=0.02e-12)
    assert ripple.delay_change(buffer_low, buffer_high, T_I) == pytest.approx(-0.4e-12, abs=0.02e-12)
    assert feedback_low == pytest.approx(350e-12 - T_I, abs=0.02e-12)
    assert buffer_low == pytest.approx(20e-12, abs=0.02e-12)


def test_a_feedback_path_that_stops_fails(tmp_path):
    path = delay_waves(tmp_path / "waves.txt", (350e-12, 350e-12), (20e-12, 20e-12), c2c_until=ripple.LOW_WINDOW[0] + 2e-9)
    with pytest.raises(WaveformError):
        ripple.window_delays(path, *ripple.LOW_WINDOW, 1.2)


def test_a_missing_waves_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        ripple.window_delays(tmp_path / "none.txt", *ripple.LOW_WINDOW, 1.2)


def test_a_waves_file_without_the_converter_fails():
    with pytest.raises(WaveformError):
        ripple.window_delays(CASES / "ripple_no_c2c.txt", 0.0, 1e-9, 1.2)


# DELAY DECK

def test_delay_deck_steps_vdda_by_the_ripple(tmp_path):
    setting = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdda=2.5, vdd=1.2)
    deck = ripple.delay_deck(setting, "ripple_delay")
    supply = next(line for line in deck.split("\n") if line.startswith("vsup_a"))
    levels = [float(word) for word in supply[supply.index("(") + 1:supply.index(")")].split()[1::2]]
    assert levels == pytest.approx([2.5, 2.495, 2.495, 2.505])
    assert "xtspc f1056" in deck and "xdiv4 i_p i_n" in deck and "xobuf i_p i_n" in deck
    assert "xsw_lo_ip_a mixer lo_ip" in deck and "xsw_lo_in_b mixer lo_in" in deck
    assert ".nodeset" not in deck and "noopiter" not in deck


# THROUGH THE LOOP

def test_parts_add_to_the_total():
    result = ripple.ripple_pp_ps(I_CP, K_VCO, 12e6, -0.8e-12, 0.3e-12)
    assert result.total == pytest.approx(result.pushing + result.feedback + result.buffer, rel=1e-12)
    assert result.pushing == pytest.approx(loop.ripple_pp(I_CP, K_VCO, 12e6) * 1e12, rel=1e-12)
    assert result.buffer == pytest.approx(0.3, rel=1e-12)


def test_a_swapped_sign_still_gives_a_positive_peak_to_peak():
    plus = ripple.ripple_pp_ps(I_CP, K_VCO, 12e6, 0.8e-12, 0.3e-12)
    minus = ripple.ripple_pp_ps(I_CP, K_VCO, -12e6, -0.8e-12, -0.3e-12)
    assert minus.pushing > 0 and minus.feedback > 0 and minus.buffer > 0
    assert minus == pytest.approx(plus, rel=1e-9)


def test_the_loop_copies_a_feedback_step_onto_the_output():
    # The loop settles well inside the half period, so the output moves by the whole step
    # and a little more where the step response overshoots.
    single = ripple.feedback_pp(I_CP, K_VCO, 1e-12)
    assert 1e-12 <= single <= 1.3e-12
    assert ripple.feedback_pp(I_CP, K_VCO, 2e-12) == pytest.approx(2 * single, rel=1e-9)
    assert ripple.feedback_pp(I_CP, K_VCO, 0.0) == 0.0


def test_parts_scale_with_the_ripple():
    full = ripple.ripple_pp_ps(I_CP, K_VCO, 12e6, 0.8e-12, 0.3e-12)
    half = ripple.ripple_pp_ps(I_CP, K_VCO, 12e6, 0.8e-12, 0.3e-12, ripple_vpp=5e-3)
    assert half.pushing == pytest.approx(full.pushing / 2, rel=1e-9)
    assert half.feedback == pytest.approx(full.feedback / 2, rel=1e-9)
    assert half.buffer == pytest.approx(full.buffer / 2, rel=1e-9)


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        ripple.ripple_pp_ps(I_CP, K_VCO, float("nan"), 0.8e-12, 0.3e-12)
    with pytest.raises(ValueError):
        ripple.ripple_pp_ps(I_CP, K_VCO, 12e6, 0.8e-12, float("inf"))


# RUNS WITH THE SIMULATOR REPLACED

def test_delay_steps_have_the_sign_of_the_planted_steps(tmp_path, monkeypatch):
    setting = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdda=2.5, vdd=1.2,
                              folder=tmp_path)

    def run(setting, name, deck):
        delay_waves(setting.folder / f"{name}.txt", (350e-12, 350.7e-12), (20e-12, 19.6e-12))
        return "", 0.0

    monkeypatch.setattr(ripple.spice, "run", run)
    feedback, buffer = ripple.delay_steps(setting)
    assert feedback == pytest.approx(0.7e-12, abs=0.02e-12)
    assert buffer == pytest.approx(-0.4e-12, abs=0.02e-12)


def test_pushing_reads_the_settled_and_fast_figures_and_the_relaxation(tmp_path, monkeypatch):
    from model import characterise

    (tmp_path / "header.spice").write_text("* header\n")
    setting = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdda=2.5, vdd=1.2,
                              folder=tmp_path, standins=[])
    headers, decks, spans = [], [], []
    swap = ripple.PUSH_START + ripple.PUSH_MEASURE + ripple.PUSH_EDGE

    def oscillator(corner, name, bank, tune, span, saves=None):
        # -8 MHz/V settled, -48 MHz/V at the swap relaxing with 11 ns, and a start-up drift of
        # -0.4 MHz/ns that both runs share
        corner.spice(name, "title\nvsup_a vdda 0 {vdda}\n.end\n")
        headers.append(corner.setting.header.read_text())
        spans.append(span)
        shift = corner.setting.vdda - 2.5
        time = np.arange(0.0, span, 0.5e-12)
        after = np.maximum(time - swap, 0.0)
        fast = np.where(time > swap, -2 * shift * (-8e6 - 40e6 * np.exp(-after / 11e-9)), 0.0)
        frequency = 8.448e9 - 0.4e15 * time - 8e6 * shift + fast
        tank = 0.3 * np.sin(2 * np.pi * np.cumsum(frequency) * 0.5e-12)
        return {"time": time, "v(tank_p)": tank / 2, "v(tank_n)": -tank / 2}

    monkeypatch.setattr(characterise.Corner, "oscillator", oscillator)
    monkeypatch.setattr(characterise.Corner, "spice", lambda corner, name, deck: decks.append(deck) or "")
    settled, fast, relax = ripple.pushing(setting, 32, 0.575)
    assert settled == pytest.approx(-8e6, abs=0.5e6)
    assert relax == pytest.approx(11e-9, rel=0.05)
    assert fast == pytest.approx(-48e6, abs=2e6)
    assert spans == [swap + ripple.PUSH_FOLLOW + 0.1e-9] * 2
    assert [text.split("\n")[1] for text in headers] == [".param vdda=2.475000", ".param vdda=2.525000"]
    assert "{vdda+0.050000}" in decks[0] and "{vdda-0.050000}" in decks[1]
    assert all("vsup_a vdda 0 {vdda}\n" not in deck for deck in decks)


# RELAXATION OF THE FAST PUSHING

def exponential_windows(amplitude, tau, rise=0.0, count=24, window=ripple.PUSH_WINDOW):
    times = (np.arange(count) + 0.5) * window
    return times, amplitude * (np.exp(-times / tau) - np.exp(-times / rise) if rise else np.exp(-times / tau))


@pytest.mark.parametrize("amplitude, tau", [(-40e6, 9e-9), (-40e6, 18e-9), (25e6, 12e-9)])
def test_relaxation_of_an_exponential(amplitude, tau):
    fitted, relax = ripple.relaxation(*exponential_windows(amplitude, tau))
    assert relax == pytest.approx(tau, rel=0.01)
    assert fitted == pytest.approx(amplitude, rel=0.02)


@pytest.mark.parametrize("rise, longer, larger", [(0.3e-9, 0.02, 0.02), (2e-9, 0.4, 0.25)])
def test_a_slow_rise_is_fitted_from_its_peak_and_keeps_its_area(rise, longer, larger):
    # The windows cover 12 ns, so much of the area of a 14 ns relaxation lies in the fitted tail.
    # What is left of a slow rise after the peak lengthens the fit, which only adds area.
    times, excess = exponential_windows(-40e6, 14e-9, rise=rise)
    fitted, relax = ripple.relaxation(times, excess)
    assert 14e-9 <= relax < 14e-9 * (1 + longer)
    assert 1.0 <= fitted * relax / (-40e6 * (14e-9 - rise)) < 1 + larger


def test_a_spike_of_the_other_sign_does_not_set_the_peak():
    times, excess = exponential_windows(-40e6, 14e-9, rise=2e-9)
    spiked = excess.copy()
    spiked[0] = 60e6
    assert ripple.relaxation(times, spiked)[1] == pytest.approx(ripple.relaxation(times, excess)[1], rel=1e-9)


def test_a_fast_spike_that_rings_through_zero_leaves_the_slow_tail_to_the_fit():
    # A -80 MHz/V spike of 0.5 ns that swings through zero, then a -8 MHz/V part relaxing with
    # 30 ns, as the oscillator shows with its decoupled gate bias. Fitted from the first window
    # the time constant would be the spike's.
    times, tail = exponential_windows(-8e6, 30e-9)
    spike = -80e6 * np.exp(-times / 0.5e-9) + 25e6 * np.exp(-((times - 1.75e-9) / 0.4e-9) ** 2)
    excess = tail + spike
    assert np.any(excess[:6] > 0)
    fitted, relax = ripple.relaxation(times, excess)
    assert relax == pytest.approx(30e-9, rel=0.25)
    area = np.sum(excess) * (times[1] - times[0]) + fitted * relax * np.exp(-(times[-1] + 0.25e-9) / relax)
    assert fitted * relax == pytest.approx(area, rel=0.05)


def test_an_excess_that_does_not_relax_fails():
    times = (np.arange(24) + 0.5) * ripple.PUSH_WINDOW
    with pytest.raises(WaveformError):
        ripple.relaxation(times, np.full(24, -30e6))
    with pytest.raises(WaveformError):
        ripple.relaxation(times[:3], np.exp(-times[:3] / 10e-9))
    with pytest.raises(WaveformError):
        ripple.relaxation(times, 1 - np.exp(-times / 10e-9))
    with pytest.raises(WaveformError):
        ripple.relaxation(times, np.zeros(24))
    with pytest.raises(WaveformError):
        ripple.relaxation(times, np.where(times > 5e-9, np.nan, 1.0))


def test_excess_pushing_from_the_two_runs():
    # -10 MHz/V settled puts the high run 0.5 MHz below the low run before the swap. After it the
    # low run is 0.8 MHz above the high run, so each moved 0.65 MHz for 50 mV, 13 MHz/V past settled.
    high = np.arange(0, 6e-9, 1 / 8.448e9)
    low = np.arange(0, 6e-9, 1 / (8.448e9 + 0.8e6))
    times, excess = ripple.excess_pushing(low, high, -10e6, 1e-9, 5e-9)
    assert times == pytest.approx((np.arange(8) + 0.5) * 0.5e-9)
    assert excess == pytest.approx(np.full(8, 13e6), rel=1e-3)
    assert ripple.excess_pushing(high, low, -10e6, 1e-9, 5e-9)[1] == pytest.approx(np.full(8, -3e6), rel=1e-3)
    with pytest.raises(WaveformError):
        ripple.excess_pushing(low, high, -10e6, 1e-9, 1.2e-9)


def test_pushing_needs_the_supply_line(tmp_path, monkeypatch):
    from model import characterise
    from model.spice import SpiceError

    (tmp_path / "header.spice").write_text("* header\n")
    setting = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", vdda=2.5, vdd=1.2,
                              folder=tmp_path, standins=[])
    monkeypatch.setattr(characterise.Corner, "oscillator",
                        lambda corner, name, *rest, **more: corner.spice(name, "title\nvsup_a vdda 0 2.5\n.end\n"))
    with pytest.raises(SpiceError):
        ripple.pushing(setting, 32, 0.575)


# FAST PUSHING THROUGH THE LOOP

def test_pushing_without_a_fast_part_is_the_loop_model():
    assert ripple.pushing_pp(I_CP, K_VCO, -12e6) == pytest.approx(loop.ripple_pp(I_CP, K_VCO, -12e6), rel=1e-12)
    assert ripple.pushing_pp(I_CP, K_VCO, -12e6, -12e6) == pytest.approx(loop.ripple_pp(I_CP, K_VCO, -12e6), rel=1e-12)


def test_fast_pushing_adds_movement_that_grows_with_the_relaxation():
    settled = ripple.pushing_pp(I_CP, K_VCO, -8e6)
    short = ripple.pushing_pp(I_CP, K_VCO, -8e6, -50e6, relax=5e-9)
    long = ripple.pushing_pp(I_CP, K_VCO, -8e6, -50e6, relax=20e-9)
    assert settled < short < long
    # A relaxation far slower than the ripple leaves the fast figure alone.
    slow = ripple.pushing_pp(I_CP, K_VCO, -8e6, -50e6, relax=1e-3)
    assert slow == pytest.approx(loop.ripple_pp(I_CP, K_VCO, -50e6), rel=0.02)
    assert ripple.pushing_pp(I_CP, K_VCO, 8e6, 50e6, relax=20e-9) == pytest.approx(long, rel=1e-9)


def test_fast_pushing_counts_in_the_total():
    settled = ripple.ripple_pp_ps(I_CP, K_VCO, -8e6, 0.8e-12, 0.3e-12)
    both = ripple.ripple_pp_ps(I_CP, K_VCO, -8e6, 0.8e-12, 0.3e-12, push_fast=-50e6, relax=12e-9)
    assert both.pushing > settled.pushing
    with pytest.raises(ValueError):
        ripple.ripple_pp_ps(I_CP, K_VCO, -8e6, 0.8e-12, 0.3e-12, push_fast=-50e6)
    assert both.total == pytest.approx(both.pushing + both.feedback + both.buffer, rel=1e-12)
    with pytest.raises(ValueError):
        ripple.ripple_pp_ps(I_CP, K_VCO, -8e6, 0.8e-12, 0.3e-12, push_fast=float("nan"), relax=12e-9)


# FIGURES OF THE MODEL BENCH

def test_model_bench_takes_the_ripple_at_the_lock_point_in_its_units(monkeypatch):
    from model import characterise

    calls = []

    def supply_ripple(setting, code, v_tune, i_cp, k_vco, values=None):
        calls.append((setting, code, v_tune, i_cp, k_vco, values))
        return ripple.Supply(ripple.Ripple(2.5, 1.5, 0.75, 0.25), -8e6, -45e6, 11e-9, -0.2e-12, 0.01e-12)

    monkeypatch.setattr(characterise.ripple, "supply_ripple", supply_ripple)
    found = {"code": 28, "v_lock": 0.587, "k_vco": 158e6, "values": loop.NOMINAL}
    figures = characterise.ripple_figures(SimpleNamespace(setting="typ"), found, 551e-6)
    assert calls == [("typ", 28, 0.587, 551e-6, 158e6, loop.NOMINAL)]
    assert figures["ripple_pp_ps"] == 2.5
    parts = (figures["ripple_pushing_ps"], figures["ripple_feedback_ps"], figures["ripple_buffer_ps"])
    assert parts == (1.5, 0.75, 0.25)
    assert figures["push_mhz_per_v"] == pytest.approx(-8.0)
    assert figures["push_fast_mhz_per_v"] == pytest.approx(-45.0)
    assert figures["push_relax_ns"] == pytest.approx(11.0)
    assert figures["feedback_step_ps"] == pytest.approx(-0.2)
    assert figures["buffer_step_ps"] == pytest.approx(0.01)


def test_supply_ripple_carries_the_fitted_relaxation(monkeypatch):
    monkeypatch.setattr(ripple, "pushing", lambda setting, code, v_tune: (-8e6, -45e6, 30e-9))
    monkeypatch.setattr(ripple, "delay_steps", lambda setting: (-0.2e-12, 0.01e-12))
    supply = ripple.supply_ripple("typ", 28, 0.587, I_CP, K_VCO)
    assert supply.relax == 30e-9
    expected = ripple.ripple_pp_ps(I_CP, K_VCO, -8e6, -0.2e-12, 0.01e-12, push_fast=-45e6, relax=30e-9)
    assert supply.ripple == expected
    assert supply.ripple.pushing > ripple.ripple_pp_ps(I_CP, K_VCO, -8e6, -0.2e-12, 0.01e-12, push_fast=-45e6,
                                                       relax=15e-9).pushing


def test_a_ripple_bench_that_fails_stops_the_model_bench(monkeypatch):
    from model import characterise
    from model.spice import SpiceError

    def supply_ripple(*arguments, **more):
        raise SpiceError("ngspice exited 1 on push_low")

    monkeypatch.setattr(characterise.ripple, "supply_ripple", supply_ripple)
    found = {"code": 28, "v_lock": 0.587, "k_vco": 158e6, "values": loop.NOMINAL}
    with pytest.raises(SpiceError):
        characterise.ripple_figures(SimpleNamespace(setting="typ"), found, 551e-6)
