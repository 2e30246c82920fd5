import math

import numpy as np
import pytest

from model import loop, spur, waveform

F_REF = loop.F_REF
PERIOD = 1 / F_REF
K_VCO = 180e6


def hand_spur(amplitude, k_vco=K_VCO, c1=1.56e-12, r2=8e3, c2=62.5e-12, r3=1e3, c3=1e-12):
    # C1 in parallel with R2 + C2 and with R3 + C3, then the R3 C3 divider to vtune.
    w = 2 * math.pi * F_REF
    y = 1j * w * c1 + 1 / (r2 + 1 / (1j * w * c2)) + 1 / (r3 + 1 / (1j * w * c3))
    v_tune = amplitude / y / (1 + 1j * w * r3 * c3)
    return 20 * math.log10(k_vco * abs(v_tune) / (2 * F_REF)) - 20 * math.log10(2)


def sine(amplitude, periods=4, points=2000, frequency=F_REF, offset=0.0):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


# KNOWN ANSWERS
def test_sine_gives_the_hand_computed_spur():
    time, current = sine(20e-6)
    assert spur.reference_spur_dbc(time, current, K_VCO) == pytest.approx(hand_spur(20e-6), abs=0.5)


def test_the_number_itself():
    # 20 uA peak: |Z| is 164 Ohm, 3.28 mV of ripple, 1.12e-3 at the oscillator, -65.0 dBc at I.
    time, current = sine(20e-6)
    assert spur.reference_spur_dbc(time, current, K_VCO) == pytest.approx(-65.05, abs=0.1)


def test_doubling_the_current_adds_6_db():
    time, current = sine(20e-6)
    single = spur.reference_spur_dbc(time, current, K_VCO)
    double = spur.reference_spur_dbc(time, 2 * current, K_VCO)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_doubling_the_gain_adds_6_db():
    time, current = sine(20e-6)
    assert (spur.reference_spur_dbc(time, current, 2 * K_VCO) - spur.reference_spur_dbc(time, current, K_VCO)
            == pytest.approx(6.02, abs=0.05))


def test_dc_alone_gives_no_spur():
    time = np.linspace(0, 3 * PERIOD, 1501)
    assert spur.reference_spur_dbc(time, np.full(time.shape, 5e-6), K_VCO) < -150


def test_dc_under_a_sine_is_ignored():
    time, current = sine(20e-6, offset=40e-6)
    assert spur.reference_spur_dbc(time, current, K_VCO) == pytest.approx(hand_spur(20e-6), abs=0.05)


def test_second_harmonic_is_not_the_fundamental():
    time, current = sine(20e-6, frequency=2 * F_REF)
    assert spur.reference_spur_dbc(time, current, K_VCO) < hand_spur(20e-6) - 60


def test_uneven_steps_as_ngspice_writes_them():
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.2e-12, 8e-12, 3000)
    time = np.concatenate([[0], np.cumsum(steps)])
    current = 20e-6 * np.sin(2 * np.pi * F_REF * time)
    assert spur.fundamental(time, current) == pytest.approx(20e-6, rel=0.01)


def test_pulse_pair_fundamental():
    # Up for 250 ps and down for 250 ps starting 10 ps later: the net pulse pair at
    # 500 uA has a fundamental of 2 I / pi |sin(pi f 250 ps)| |2 sin(pi f 10 ps)|.
    time = np.linspace(0, 4 * PERIOD, 40001)
    phase = np.mod(time, PERIOD)
    current = 500e-6 * ((phase < 250e-12).astype(float) - ((phase >= 10e-12) & (phase < 260e-12)))
    expected = 2 * 500e-6 / math.pi * abs(math.sin(math.pi * F_REF * 250e-12)) * 2 * abs(
        math.sin(math.pi * F_REF * 10e-12))
    assert spur.fundamental(time, current) == pytest.approx(expected, rel=0.02)


def test_filter_values_are_used():
    time, current = sine(20e-6)
    nominal = spur.reference_spur_dbc(time, current, K_VCO)
    larger = spur.reference_spur_dbc(time, current, K_VCO,
                                     {"c1": 1.1 * 1.56e-12, "r2": 8e3, "c2": 62.5e-12, "r3": 1e3, "c3": 1e-12})
    assert larger == pytest.approx(hand_spur(20e-6, c1=1.1 * 1.56e-12), abs=0.05)
    assert larger < nominal


# BAD INPUT
@pytest.mark.parametrize("time, current", [
    ([], []),
    ([0.0, 1e-9], [0.0, 1.0]),
    (np.linspace(0, 0.5 * PERIOD, 100), np.zeros(100)),
    (np.linspace(0, 2 * PERIOD, 100), np.zeros(99)),
])
def test_empty_short_or_mismatched_fails(time, current):
    with pytest.raises(waveform.WaveformError):
        spur.reference_spur_dbc(time, current, K_VCO)


def test_not_a_number_fails():
    time, current = sine(20e-6)
    current[100] = np.nan
    with pytest.raises(waveform.WaveformError):
        spur.reference_spur_dbc(time, current, K_VCO)


def test_time_going_back_fails():
    time, current = sine(20e-6)
    time[50], time[51] = time[51], time[50]
    with pytest.raises(waveform.WaveformError):
        spur.reference_spur_dbc(time, current, K_VCO)


def test_gain_must_be_positive():
    time, current = sine(20e-6)
    with pytest.raises(ValueError):
        spur.reference_spur_dbc(time, current, -K_VCO)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time i(vhold)\n 0 1e-6\n 1e-12 one\n 2e-12 3e-6\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path)


def test_missing_current_column_fails():
    with pytest.raises(waveform.WaveformError):
        spur.pump_current({"time": np.arange(3.0), "v(out)": np.zeros(3)})


# DECK
def test_deck_holds_the_lock_voltage_and_writes_the_current():
    deck = spur.pump_deck("/h/header.spice", "/n/cells.spice", 1.2, 0.5612)
    assert deck.split("\n")[0].strip()
    assert '.include "/h/header.spice"' in deck and '.include "/n/cells.spice"' in deck
    assert "vhold hold 0 0.561200" in deck
    assert "wrdata waves.txt i(vhold)" in deck
    assert "vicp0 icp0 0 1.2" in deck and "vicp3 icp3 0 0" in deck
    assert ".nodeset" not in deck and "noopiter" not in deck


def test_deck_keeps_whole_periods():
    deck = spur.pump_deck("h", "n", 1.2, 0.575, cycles=8, kept=2)
    tran = next(line for line in deck.split("\n") if line.startswith(".tran"))
    _, _, stop, start, _ = tran.split()
    assert float(stop) - float(start) == pytest.approx(2 * PERIOD, rel=1e-6)


def test_default_deck_runs_five_periods_at_20_ps_and_keeps_the_last_two():
    deck = spur.pump_deck("h", "n", 1.2, 0.575)
    tran = next(line for line in deck.split("\n") if line.startswith(".tran"))
    _, step, stop, start, largest = tran.split()
    assert float(step) == float(largest) == pytest.approx(20e-12)
    assert float(stop) == pytest.approx(1e-9 + 5 * PERIOD, rel=1e-6)
    assert float(stop) - float(start) == pytest.approx(2 * PERIOD, rel=1e-6)


def test_deck_rejects_a_window_as_long_as_the_run():
    with pytest.raises(ValueError):
        spur.pump_deck("h", "n", 1.2, 0.575, cycles=4, kept=4)


def test_deck_sets_the_code_bits():
    deck = spur.pump_deck("h", "n", 1.14, 0.575, code=9)
    assert "vicp0 icp0 0 1.14" in deck and "vicp1 icp1 0 0" in deck
    assert "vicp2 icp2 0 0" in deck and "vicp3 icp3 0 1.14" in deck
    with pytest.raises(ValueError):
        spur.pump_deck("h", "n", 1.14, 0.575, code=16)
