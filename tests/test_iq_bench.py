import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from model.waveform import WaveformError

SPEC = importlib.util.spec_from_file_location("iq_bench", Path(__file__).resolve().parents[1] / "benches" / "iq.py")
iq = importlib.util.module_from_spec(SPEC)
sys.dont_write_bytecode = True  # benches/ is no package
SPEC.loader.exec_module(iq)

VDD = 1.2


def bit_waves(codes, period=10e-9, samples=100):
    """Bit voltages (iq6 first) holding each code for one period, with 100 ps edges."""
    time = np.linspace(0, period * len(codes), samples * len(codes) + 1)
    slot = np.minimum((time / period).astype(int), len(codes) - 1)
    bits = []
    for bit in reversed(range(7)):
        level = np.array([(codes[index] >> bit) & 1 for index in slot], float) * VDD
        bits.append(level)
    return time, bits


def test_code_trace_reads_each_bit_with_its_weight():
    codes = [64, 83, 1, 127, 0, 96]
    time, bits = bit_waves(codes)
    centres = (np.arange(len(codes)) + 0.5) * 10e-9
    assert iq.code_trace(time, bits, VDD, centres) == codes


def test_code_trace_refuses_a_bit_between_levels():
    time, bits = bit_waves([64, 64])
    bits[3][:] = 0.5 * VDD
    with pytest.raises(WaveformError):
        iq.code_trace(time, bits, VDD, [5e-9])


def test_code_trace_refuses_a_sample_outside_the_run_and_a_missing_bit():
    time, bits = bit_waves([64, 64])
    with pytest.raises(WaveformError):
        iq.code_trace(time, bits, VDD, [25e-9])
    with pytest.raises(WaveformError):
        iq.code_trace(time, bits[1:], VDD, [5e-9])
    with pytest.raises(WaveformError):
        iq.code_trace(time, bits, VDD, [])


def test_settled_code_counts_the_decisions_to_the_final_band():
    codes = [80, 96, 88, 80, 84, 82, 83, 83, 83, 83, 82, 82, 82, 82, 82, 83]
    assert iq.settled_code(codes) == (82, 6)
    codes = [48, 32, 40, 48, 56, 64, 60, 62, 63, 63, 63, 63, 62, 62, 62, 62, 63, 63]
    assert iq.settled_code(codes) == (63, 8)


def test_settled_code_takes_the_latest_of_a_tie_in_either_order():
    assert iq.settled_code([70, 66, 63, 63, 63, 63, 64, 64, 64, 64]) == (64, 3)
    assert iq.settled_code([70, 66, 64, 64, 64, 64, 63, 63, 63, 63]) == (63, 3)
    assert iq.settled_code([64, 64, 64, 65, 65, 63, 64, 65]) == (64, 1)


def test_settled_code_refuses_a_drifting_short_or_empty_trace():
    with pytest.raises(WaveformError):
        iq.settled_code([64, 80, 96, 112, 127, 127, 127, 126, 125, 124, 123, 122])
    with pytest.raises(WaveformError):
        iq.settled_code([66, 65, 64, 63, 62, 62, 62, 62, 63])
    with pytest.raises(WaveformError):
        iq.settled_code([64, 64, 64])
    with pytest.raises(WaveformError):
        iq.settled_code([])


def pin_columns(skew_deg, duty, span=6e-9, step=0.2e-12):
    period = 1 / 4.224e9
    time = np.arange(0.0, span, step)

    def square(delay, share):
        """Clipped sine with its rising zero crossing at delay and share of each period high."""
        offset = np.sin(np.pi * (0.5 - share))
        rising = np.arcsin(offset) / (2 * np.pi) * period
        return 0.4 * np.clip(5 * (np.sin(2 * np.pi * (time - delay + rising) / period) - offset), -1, 1)

    i_diff = square(0.1e-9, duty / 100)
    q_diff = square(0.1e-9 + period * (0.25 + skew_deg / 360), 0.5)
    return {"time": time, "v(lo_ip)": 1.0 + i_diff / 2, "v(lo_in)": 1.0 - i_diff / 2,
            "v(lo_qp)": 1.0 + q_diff / 2, "v(lo_qn)": 1.0 - q_diff / 2}


@pytest.mark.parametrize("skew", [2.0, -3.0])
def test_pin_figures_keep_the_sign_of_a_late_q(skew):
    measured, duty = iq.pin_figures(pin_columns(skew, 50.0), after=1e-9)
    assert measured == pytest.approx(skew, abs=0.02)
    assert duty == pytest.approx(50.0, abs=0.01)


def test_pin_figures_see_an_unequal_duty():
    _, duty = iq.pin_figures(pin_columns(0.0, 48.0), after=1e-9)
    assert duty == pytest.approx(48.0, abs=0.01)


def test_failures_find_an_aborted_run():
    log = "Circuit: iq\nWarning: vbic: vce_max exceeded\ndoAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n"
    assert len(iq.failures(log)) == 2
    assert iq.failures("Circuit: iq\nNo. of Data Rows : 2000\n") == []
    assert iq.failures("Error: unknown subckt: xqdiv ...\n")


def test_bench_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(iq.BenchError):
        iq.main()
