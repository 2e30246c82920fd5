import math

import numpy as np
import pytest

from model import blocks, loop, spice
from model import characterise as ch
from tests.test_blocks import fake_setting, linear_tuning

T_REF = blocks.T_REF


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


def test_lock_span_is_half_the_largest_step_either_side_of_the_preset():
    v = np.linspace(0.35, 0.8, 30)
    curve = blocks.TuningCurve(v, 8.44e9 + 170e6 * (v - 0.575))
    bands = bands_from(falling(8.7e9, [20e6] * 10 + [24e6] + [20e6] * 10))
    low, high, half = ch.lock_span(curve, bands)
    assert half == pytest.approx(12e6)
    assert (low, high) == pytest.approx((0.575 - 12 / 170, 0.575 + 12 / 170), abs=1e-6)
    # the search runs at vpre's own level 0
    low, high, _ = ch.lock_span(curve, bands, 0.583)
    assert (low, high) == pytest.approx((0.583 - 12 / 170, 0.583 + 12 / 170), abs=1e-6)


def test_reference_spur_takes_the_corner_filter_and_the_tangent(tmp_path, monkeypatch):
    def run(setting, name, deck):
        time = np.arange(0, 2 * T_REF, 1e-12)
        rows = "\n".join(f"{x:.6e} {1e-6 * np.cos(2 * np.pi * loop.F_REF * x):.6e}" for x in time)
        (setting.folder / "waves.txt").write_text(" time i(vhold)\n" + rows + "\n")
        assert "vhold hold 0 0.612000" in deck and "vicp0 icp0 0 0" in deck and "vicp3 icp3 0 1.2" in deck
        return "", 0.0

    monkeypatch.setattr(spice, "run", run)
    values = loop.filter_values(r3=1.2e3, c3=0.9e-12)
    calibration = blocks.calibrate(blocks.F_TARGET, linear_tuning(100e6, 0.612))
    found = {"v_lock": 0.612, "k_vco": 180e6, "values": values, "calibration": calibration}
    assert calibration.pump_code == 14
    z = abs(loop.impedance(2j * np.pi * loop.F_REF, values=values))
    expected = 20 * math.log10(180e6 * 1e-6 * z / (2 * loop.F_REF)) - 20 * math.log10(2)
    assert ch.reference_spur(blocks.Corner(fake_setting(tmp_path)), found) == pytest.approx(expected, abs=0.05)
