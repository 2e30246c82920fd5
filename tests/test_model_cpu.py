import numpy as np
import pytest

from model import blocks, loop, spice
from model import characterise as ch
from model.spice import SpiceError
from tests.test_blocks import fake_setting


# BANK SWEEP WINDOWS

def test_sweep_windows_short_on_the_lower_bits_and_long_after_a_carry():
    starts, windows = blocks.sweep_windows([30, 31, 32, 33, 34])
    expected = [(1.5, 2.2), (2.35, 2.85), (3.1, 3.8), (4.05, 4.75), (4.9, 5.4)]
    assert np.allclose(np.array(windows) * 1e9, expected)
    assert np.allclose(np.array(starts) * 1e9, [0.0, 2.2, 2.85, 3.8, 4.75])


def test_sweep_windows_follow_the_order_of_the_codes():
    _, rising = blocks.sweep_windows([23, 24, 25])
    _, falling = blocks.sweep_windows([25, 24, 23])
    assert np.allclose(np.diff(rising, axis=1)[:, 0] * 1e9, [0.7, 0.7, 0.5])
    assert np.allclose(np.diff(falling, axis=1)[:, 0] * 1e9, [0.7, 0.5, 0.7])


def test_a_carry_into_bit_3_leaves_no_long_tail():
    _, windows = blocks.sweep_windows([6, 7, 8, 9, 10])
    assert np.allclose(np.diff(windows, axis=1)[:, 0] * 1e9, [0.7, 0.5, 0.7, 0.5, 0.5])


def test_the_first_code_is_read_for_the_given_time_after_the_start_up():
    starts, windows = blocks.sweep_windows([28], blocks.SEARCH_MEASURE)
    assert starts == [0.0]
    assert windows[0] == pytest.approx((blocks.START_UP, blocks.START_UP + blocks.SEARCH_MEASURE))


def test_a_sweep_without_codes_fails():
    with pytest.raises(ValueError):
        blocks.sweep_windows([])


def test_every_window_holds_four_periods_at_the_lowest_band():
    _, windows = blocks.sweep_windows(list(range(64)))
    assert min(stop - start for start, stop in windows) * 8.2e9 > 4


# TUNING CURVE FOR THE EVENT MODEL

def test_curve_function_is_the_fitted_curve_inside_and_beyond_its_ends():
    v = np.linspace(0.35, 0.80, 40)
    curve = blocks.TuningCurve(v, 8.448e9 + 158e6 * (v - 0.587) - 120e6 * (v - 0.587) ** 2 + 4e8 * (v - 0.587) ** 5)
    function = blocks.curve_function(curve)
    for x in (0.0, 0.2, 0.35, 0.5, 0.587, 0.7, 0.80, 1.0, 1.2):
        assert function(x) == pytest.approx(curve(x), rel=1e-13, abs=1e-3)
    assert function(1.0) - function(0.9) == pytest.approx(0.1 * curve.slope(0.80), rel=1e-9)


def test_relock_is_the_same_with_the_curve_function():
    v = np.linspace(0.35, 0.80, 40)
    curve = blocks.TuningCurve(v, 8.448e9 + 158e6 * (v - 0.587) - 80e6 * (v - 0.587) ** 2)
    found = {"curve": curve, "calibration": blocks.calibrate(curve(blocks.V_PRESET), curve), "i_up": 572e-6,
             "i_dn": 566e-6, "r_preset": 43.6, "values": loop.NOMINAL}
    direct = loop.relock_time(curve, blocks.level_voltage(found["calibration"].centre), 569e-6, 0.4 * blocks.T_REF,
                              v_from=1.2, t_hold=ch.PRESET_HOLD, r_switch=43.6, cycles=ch.RELOCK_CYCLES,
                              values=loop.NOMINAL, i_up=572e-6, i_dn=566e-6)
    assert ch.relock(found, 1.2) >= direct
    assert 0.3e-6 < ch.relock(found, 1.2) < 3e-6


# HELD PUMP CURRENTS IN ONE DECK

def held_currents(table, decks):
    """A fake ngspice that answers the held-current deck from a table of (code, side) currents."""
    def run(setting, name, deck):
        decks.append(deck)
        codes = [int(code) for code in deck.split("\n")[0].split()[5:]]
        return "".join(f"i_{side}_{code} = {table[code, side]}\n" for code in codes for side in ("up", "dn")
                       if (code, side) in table), 0.0
    return run


def test_held_currents_of_several_codes_come_from_one_deck(tmp_path, monkeypatch):
    table = {(7, "up"): 480e-6, (7, "dn"): -500e-6, (9, "up"): 590e-6, (9, "dn"): -560e-6}
    decks = []
    monkeypatch.setattr(spice, "run", held_currents(table, decks))
    corner = blocks.Corner(fake_setting(tmp_path))
    assert corner.pump_dc_codes(0.58, [9, 7, 9]) == {9: (590e-6, 560e-6), 7: (480e-6, 500e-6)}
    assert len(decks) == 1
    control = decks[0].split(".control")[1].split("\n")
    seven, nine = control.index("let i_up_7 = i(vout_up)"), control.index("let i_up_9 = i(vout_up)")
    assert control[seven - 5:seven] == ["alter vicp0 dc = 1.2", "alter vicp1 dc = 1.2", "alter vicp2 dc = 1.2",
                                        "alter vicp3 dc = 0.0", "op"]
    assert control[nine - 5:nine] == ["alter vicp0 dc = 1.2", "alter vicp1 dc = 0.0", "alter vicp2 dc = 0.0",
                                      "alter vicp3 dc = 1.2", "op"]
    assert corner.pump_dc(0.58, 7) == (480e-6, 500e-6)
    assert len(decks) == 1
    corner.pump_dc(0.60, 7)
    assert len(decks) == 2 and "vout_up out_up 0 0.6" in decks[1]


def test_each_side_drives_its_own_pump(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", held_currents({(8, "up"): 5e-4, (8, "dn"): -5e-4}, decks))
    blocks.Corner(fake_setting(tmp_path)).pump_dc(0.58, 8)
    lines = decks[0].split("\n")
    assert "vup_up up_up_src 0 1.2" in lines and "vdn_up dn_up_src 0 0.0" in lines
    assert "vup_dn up_dn_src 0 0.0" in lines and "vdn_dn dn_dn_src 0 1.2" in lines
    assert "xcp_up up_up dn_up out_up icp0 icp1 icp2 icp3 en iref_up vdd 0 cp" in lines
    assert "xcp_dn up_dn dn_dn out_dn icp0 icp1 icp2 icp3 en iref_dn vdd 0 cp" in lines
    assert "xbias_up vbn_up iref_up vdda vdd 0 bias" in lines and "xbias_dn vbn_dn iref_dn vdda vdd 0 bias" in lines


@pytest.mark.parametrize("table", [{(8, "up"): 5e-4}, {(8, "up"): 5e-4, (8, "dn"): 5e-4},
                                   {(8, "up"): -5e-4, (8, "dn"): -5e-4}])
def test_a_missing_or_wrong_signed_current_fails(tmp_path, monkeypatch, table):
    monkeypatch.setattr(spice, "run", held_currents(table, []))
    with pytest.raises(SpiceError):
        blocks.Corner(fake_setting(tmp_path)).pump_dc(0.58, 8)
