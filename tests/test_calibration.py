import math
from types import SimpleNamespace

import numpy as np
import pytest

from model import blocks, loop, spice
from model import characterise as ch
from model.spice import SpiceError
from model.waveform import WaveformError
from tests.test_blocks import LPF_TEXT, VPRE_TEXT, fake_setting, linear_tuning

COUNT = blocks.COUNT_HZ
GAIN_COUNT = COUNT / blocks.GAIN_CYCLES         # Hz a count of the gain windows


def levels_with(offset=0.0, step=blocks.LEVEL_STEP):
    return {level: blocks.V_PRESET + offset + step * level for level in range(-7, 8)}


# FAILURE AS THE LOGIC FAILS

def test_a_flat_gain_count_fails_and_keeps_the_reset_code():
    result = blocks.calibrate_levels(lambda v: blocks.F_TARGET + 1e3 * v)
    assert result.count_high == result.count_low
    assert result.failed
    assert result.cause == "gain"
    assert result.pump_code == blocks.ICP_RESET


def test_a_falling_gain_count_fails():
    result = blocks.calibrate_levels(linear_tuning(-50e6, 0.575))
    assert result.failed and result.cause == "gain"


def test_a_far_search_residual_fails_on_the_search():
    # 5.2 counts of 2048 cycles high at level 0
    result = blocks.calibrate_levels(lambda v: blocks.F_TARGET + 5.2 * COUNT / 2048 + 100e6 * (v - blocks.V_PRESET))
    assert result.residual == 5
    assert result.failed and result.cause == "search"
    assert result.pump_code == blocks.ICP_RESET


def test_a_rising_count_passes():
    result = blocks.calibrate_levels(linear_tuning(150e6, 0.575))
    assert not result.failed and result.cause == ""
    assert result.pump_code == 8


def test_the_bench_stops_on_a_flat_count(tmp_path, capsys):
    flat = blocks.TuningCurve(np.linspace(0.35, 0.8, 20), np.full(20, blocks.F_TARGET + 1e3))

    class Corner:
        setting = fake_setting(tmp_path)

        def preset_levels(self):
            return levels_with()

        def filter_values(self):
            return loop.NOMINAL, 45.0

        def bank_sweep(self, name, codes, v_tune, measure):
            return {code: 9.1e9 - 20e6 * code for code in codes}

        def tuning_curve(self, code):
            return flat

    with pytest.raises(ch.CalibrationFailed) as failure:
        ch.model_blocks(Corner())
    assert failure.value.calibration.cause == "gain"
    assert "cal_fail = 1" in capsys.readouterr().out


def test_main_exits_non_zero_on_cal_fail(monkeypatch, capsys):
    def bench(corner):
        ch.report("cal_fail", 1)
        raise ch.CalibrationFailed(blocks.calibrate_levels(lambda v: blocks.F_TARGET))

    monkeypatch.setattr(ch.spice, "Setting", lambda *arguments: SimpleNamespace(standins=[]))
    monkeypatch.setattr(ch, "Corner", lambda setting: setting)
    monkeypatch.setattr(ch, "model_bench", bench)
    monkeypatch.setattr("sys.argv", ["characterise.py"])
    assert ch.main() == 1
    printed = capsys.readouterr()
    assert "cal_fail = 1" in printed.out and "cpu_s = " in printed.out
    assert "cal_fail" in printed.err


# MEASURED PRESET LEVELS

def test_a_long_step_reads_the_gain_high_by_the_same_share():
    # 150 MHz/V over a step of 0.102 V reads 2% high, so the pump code falls
    exact = blocks.calibrate_levels(linear_tuning(150e6, 0.575))
    long = blocks.calibrate_levels(linear_tuning(150e6, 0.575), levels_with(step=0.0255))
    assert long.k_measured / exact.k_measured == pytest.approx(1.02, abs=1.5 * GAIN_COUNT / 0.1 / 150e6)
    short = blocks.calibrate_levels(linear_tuning(150e6, 0.575), levels_with(step=0.0245))
    assert short.k_measured / exact.k_measured == pytest.approx(0.98, abs=1.5 * GAIN_COUNT / 0.1 / 150e6)


def test_the_residual_is_counted_at_the_measured_level_zero():
    # 4 counts of 2048 high at 0.575 V but 5.3 at 0.590 V
    tuning = linear_tuning(COUNT * 1.3 / 2048 / 0.015, 0.575 - 4 * 0.015 / 1.3)
    assert blocks.calibrate_levels(tuning).residual == 4
    assert blocks.calibrate_levels(tuning, levels_with(offset=0.015)).residual == 5


def test_an_offset_moves_both_gain_levels():
    result = blocks.calibrate_levels(linear_tuning(170e6, 0.6), levels_with(offset=-0.008))
    assert (result.v_low, result.v_high) == pytest.approx((0.6 - 0.008 - 0.05, 0.6 - 0.008 + 0.05), abs=1e-12)


def test_preset_figures_of_known_levels_in_both_orders():
    levels = levels_with()
    levels[3] += 0.004
    levels[-5] -= 0.006
    level_error, step_error = ch.preset_figures(levels)
    assert level_error == pytest.approx(0.006)
    # levels -5 and -1 are 0.106 V apart, more than 3 and 5 (0.096 V)
    assert step_error == pytest.approx(0.06)
    levels[3] += 0.004
    assert ch.preset_figures(levels) == pytest.approx((0.008, 0.08))


def test_preset_figures_skip_the_levels_the_logic_never_sets():
    levels = levels_with()
    levels[7] += 0.1
    levels[-6] -= 0.1
    assert ch.preset_figures(levels) == pytest.approx((0.0, 0.0), abs=1e-12)


def answers_presets(outputs, bias=None):
    """A fake ngspice that answers the preset deck from a table of outputs by select."""
    def run(setting, name, deck):
        lines = []
        for select, value in outputs.items():
            lines += [f"level_{select} = {value}", f"vbn_{select} = {(bias or {}).get(select, 1.05)}"]
        run.deck = deck
        return "\n".join(lines) + "\n", 0.0
    return run


def test_preset_levels_come_back_by_signed_select(tmp_path, monkeypatch):
    run = answers_presets({select: 0.5 + 0.01 * select for select in range(16)})
    monkeypatch.setattr(spice, "run", run)
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    levels = blocks.Corner(setting).preset_levels()
    assert levels[-3] == pytest.approx(0.63) and levels[3] == pytest.approx(0.53)
    assert sorted(levels) == list(range(-7, 8))
    # -3 is select 1101: sel0, sel2 and sel3 high
    block = run.deck.split("op\n")[4]
    assert [line for line in block.split("\n") if line.startswith("alter")] == [
        "alter vpsel0 dc = 1.2", "alter vpsel1 dc = 0.0", "alter vpsel2 dc = 1.2", "alter vpsel3 dc = 1.2"]


@pytest.mark.parametrize("outputs, bias", [
    ({select: 0.6 for select in range(16) if select != 13}, None),
    ({select: 0.6 for select in range(16)}, {5: 0.67}),
])
def test_a_missing_level_or_a_bias_in_another_state_fails(tmp_path, monkeypatch, outputs, bias):
    monkeypatch.setattr(spice, "run", answers_presets(outputs, bias))
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    with pytest.raises(SpiceError):
        blocks.Corner(setting).preset_levels()


# PUMP OUTPUT CHARACTERISTIC

def writes_pump_sweeps(points, up=lambda v: 600e-6 * min(1.0, (1.2 - v) / 0.3),
                       dn=lambda v: 580e-6 * min(1.0, v / 0.2)):
    def run(setting, name, deck):
        v = np.linspace(0, 1.2, points)
        for side, current in (("up", up), ("dn", dn)):
            sign = 1 if side == "up" else -1
            rows = "\n".join(f"{x:.6e} {sign * current(x):.6e}" for x in v)
            (setting.folder / f"pump_iv_{side}.txt").write_text(f" v-sweep i(vout_{side})\n{rows}\n")
        return "", 0.0
    return run


def test_pump_sweep_gives_both_sides_positive(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", writes_pump_sweeps(49))
    v, i_up, i_dn = blocks.Corner(fake_setting(tmp_path)).pump_iv(8)
    assert v[0] == 0 and v[-1] == pytest.approx(1.2)
    assert np.interp(0.575, v, i_up) == pytest.approx(600e-6)
    assert np.interp(1.2, v, i_up) == pytest.approx(0.0, abs=1e-12)
    assert np.interp(0.1, v, i_dn) == pytest.approx(290e-6)


def test_a_short_pump_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", writes_pump_sweeps(30))
    with pytest.raises(SpiceError):
        blocks.Corner(fake_setting(tmp_path)).pump_iv(8)


def test_a_missing_pump_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda setting, name, deck: ("", 0.0))
    with pytest.raises(WaveformError):
        blocks.Corner(fake_setting(tmp_path)).pump_iv(8)


# CALIBRATION BUDGET

def curve_of(f):
    v = np.linspace(0.35, 0.8, 40)
    return blocks.TuningCurve(v, [f(x) for x in v])


def test_budget_of_a_linear_curve_has_no_secant_term():
    curve = curve_of(lambda v: blocks.F_TARGET + 150e6 * (v - 0.575))
    budget = ch.calibration_budget(curve, (0.55, 0.60), levels_with(), points=11)
    assert budget.secant_low == pytest.approx(0.0, abs=1e-9) and budget.secant_high == pytest.approx(0.0, abs=1e-9)
    # 150 MHz/V over 0.1 V is 116.4 counts, so two counts are 1.7 % at worst
    assert budget.quantisation == pytest.approx(2 / 116, rel=0.01)
    # the pump wants 567 uA and 25 uA is half a step
    assert budget.pump_step == pytest.approx(25e-6 / 566.7e-6, rel=0.01)
    assert budget.linear_left == pytest.approx(0.13 - budget.quantisation - budget.pump_step)


def test_secant_spans_two_levels_either_side():
    # a cubic's secant over +-h is its slope at the centre plus a h^2
    def cubic(v):
        return 2e9 * (v - 0.5) ** 3

    assert ch.secant(cubic, 0.6) == pytest.approx(2e9 * (3 * 0.1 ** 2 + 0.05 ** 2), rel=1e-12)


@pytest.mark.parametrize("v_lock, centres", [(0.625, [0.625]), (0.6125, [0.6, 0.625]), (0.5375, [0.525, 0.55])])
def test_centres_of_both_readings_of_the_recount(v_lock, centres):
    assert ch.centre_voltages(linear_tuning(170e6, v_lock), levels_with()) == pytest.approx(centres)
    # levels 10 mV high and a lock 10 mV higher give the same counts, read at the measured levels
    moved = ch.centre_voltages(linear_tuning(170e6, v_lock + 0.01), levels_with(offset=0.01))
    assert moved == pytest.approx([centre + 0.01 for centre in centres])


def test_budget_secant_of_a_bent_curve():
    # the secant of a parabola is its slope at the centre
    def slope(v):
        return 150e6 + 800e6 * (v - 0.575)

    curve = curve_of(lambda v: blocks.F_TARGET + 150e6 * (v - 0.575) + 400e6 * (v - 0.575) ** 2)
    tuning = ch.shifted(curve, 0.6125)
    centres = ch.centre_voltages(tuning, levels_with())
    budget = ch.calibration_budget(curve, (0.6125, 0.6125), levels_with(), points=1)
    ratios = [slope(0.6125) / slope(centre) - 1 for centre in centres]
    assert (budget.secant_low, budget.secant_high) == pytest.approx((min(ratios), max(ratios)), abs=1e-9)
    assert budget.centre_distance == pytest.approx(max(abs(centre - 0.6125) for centre in centres), abs=1e-9)


def test_budget_fails_where_a_part_fails():
    flat = curve_of(lambda v: blocks.F_TARGET)
    with pytest.raises(ch.CalibrationFailed):
        ch.calibration_budget(flat, (0.55, 0.60), levels_with(), points=5)
    with pytest.raises(ch.CalibrationFailed):
        ch.gain_extremes(flat, (0.55, 0.60), levels_with(), points=5)


# GAIN EXTREMES AND ALLOWANCES

def test_gain_extremes_of_a_linear_curve():
    # 170 MHz/V reads 131.9 counts over 0.1 V; 131, 132 and 133 all set code 7, gain 1
    curve = curve_of(lambda v: blocks.F_TARGET + 170e6 * (v - 0.575))
    assert ch.gain_extremes(curve, (0.575, 0.575), levels_with(), points=1) == pytest.approx((1.0, 1.0))
    # 155 MHz/V: 120.2 counts give codes 8 (K_meas from 119 to 121 counts), gain 155 * 550 / 85000
    curve = curve_of(lambda v: blocks.F_TARGET + 155e6 * (v - 0.575))
    assert ch.gain_extremes(curve, (0.575, 0.575), levels_with(), points=1) == pytest.approx((155 * 550 / 85000,) * 2)


def logic_code(counts):
    """The pump code as the sequencer finds it: the first k with 87040 < 33 D (2 k + 7)."""
    return next((k for k in range(16) if 87040 < 33 * counts * (2 * k + 7)), 15)


def test_gain_extremes_take_the_code_each_count_rounds_to():
    # 136.1 MHz/V reads about 105.6 counts, where the codes 9 and 10 meet (at 105.5)
    curve = curve_of(lambda v: blocks.F_TARGET + 136.1e6 * (v - 0.575))
    tuning = ch.shifted(curve, 0.575)
    counts = blocks.count(tuning(0.625), 65536) - blocks.count(tuning(0.525), 65536)
    codes = [logic_code(reading) for reading in (counts - 1, counts, counts + 1)]
    assert {9, 10} <= set(codes)
    expected = sorted(curve.slope(0.575) * (150e-6 + 50e-6 * code) / 85e3 for code in codes)
    extremes = ch.gain_extremes(curve, (0.575, 0.575), levels_with(), points=1)
    assert extremes == pytest.approx((expected[0], expected[-1]))


@pytest.mark.parametrize("extremes, margin", [((0.90, 1.10), min(0.90 / 0.85 - 1, 1 - 1.10 / 1.13)),
                                              ((0.86, 1.00), 0.86 / 0.85 - 1), ((0.84, 1.00), 0.84 / 0.85 - 1),
                                              ((0.95, 1.15), 1 - 1.15 / 1.13)])
def test_window_margin_is_the_tighter_side(extremes, margin):
    assert ch.window_margin(extremes) == pytest.approx(margin)


def test_ladder_stretches_about_level_zero():
    levels = ch.ladder(levels_with(offset=0.002), 0.01)
    assert levels[0] == pytest.approx(0.577)
    assert levels[4] - levels[0] == pytest.approx(0.101)
    assert levels[-3] - levels[0] == pytest.approx(-0.07575)


def test_step_allowance_of_a_linear_curve():
    # A longer step reads a larger K and sets a lower code, and the window closes about 10 % out
    curve = curve_of(lambda v: blocks.F_TARGET + 160e6 * (v - 0.575))
    allowed = ch.step_allowance(curve, (0.575, 0.575), levels_with(), top=0.2)
    assert 0.05 < allowed < 0.15
    for error in (allowed, -allowed):
        assert ch.window_margin(ch.gain_extremes(curve, (0.575, 0.575), ch.ladder(levels_with(), error), points=1)) >= 0
    beyond = allowed + 0.0005
    margins = [ch.window_margin(ch.gain_extremes(curve, (0.575, 0.575), ch.ladder(levels_with(), sign * beyond), points=1))
               for sign in (-1, 1)]
    assert min(margins) < 0


def test_no_allowance_when_the_window_is_spent():
    curve = curve_of(lambda v: blocks.F_TARGET + 150e6 * (v - 0.575) - 1500e6 * (v - 0.575) ** 2)
    assert ch.window_margin(ch.gain_extremes(curve, (0.60, 0.64), levels_with())) < 0
    assert ch.step_allowance(curve, (0.60, 0.64), levels_with()) == 0
    assert ch.level_allowance(curve, (0.60, 0.64), levels_with()) == 0


def test_level_allowance_of_a_bent_curve_is_finite_and_of_a_straight_one_is_the_top():
    straight = curve_of(lambda v: blocks.F_TARGET + 170e6 * (v - 0.575))
    assert ch.level_allowance(straight, (0.56, 0.59), levels_with(), top=0.02) == pytest.approx(0.02)
    bent = curve_of(lambda v: blocks.F_TARGET + 150e6 * (v - 0.575) - 300e6 * (v - 0.575) ** 2)
    allowed = ch.level_allowance(bent, (0.55, 0.60), levels_with())
    assert 0 < allowed < 0.05
    beyond = allowed + 0.5e-3
    margins = [ch.window_margin(ch.gain_extremes(bent, (0.55 + sign * beyond, 0.60 + sign * beyond),
                                                 levels_with(offset=sign * beyond))) for sign in (-1, 1)]
    assert min(margins) < 0


# RELOCK

def relock_found(levels=None):
    v = np.linspace(0.35, 0.80, 40)
    curve = blocks.TuningCurve(v, 8.448e9 + 158e6 * (v - 0.587) - 80e6 * (v - 0.587) ** 2)
    found = {"curve": curve, "calibration": blocks.calibrate_levels(curve, levels), "i_up": 572e-6,
             "i_dn": 566e-6, "r_preset": 43.6, "values": loop.NOMINAL}
    if levels:
        found["levels"] = levels
    return found


def test_relock_reports_its_worst_share_in_either_order():
    found = relock_found()
    times = {share: ch.relock_worst(found, 1.2, (share,))[0] for share in (-0.99, 0.0, 0.99)}
    worst = max(times, key=times.get)
    assert ch.relock_worst(found, 1.2, (-0.99, 0.0, 0.99))[:2] == (times[worst], worst)
    assert ch.relock_worst(found, 1.2, (0.99, 0.0, -0.99))[:2] == (times[worst], worst)
    assert times[worst] > times[0.0]


def test_relock_starts_from_the_measured_level():
    near, far = relock_found(levels_with()), relock_found()
    far["levels"] = levels_with(offset=0.15)
    assert ch.relock_worst(far, 1.2, (0.0,))[0] > ch.relock_worst(near, 1.2, (0.0,))[0] + 0.1e-6


def test_a_clipping_pump_slows_the_relock():
    found = relock_found()
    constant = ch.relock_worst(found, 1.2, (0.99,))[0]
    v = np.linspace(0, 1.2, 49)
    found["pump_iv"] = ((v, 572e-6 * np.clip((1.2 - v) / 0.6, 0, 1)), (v, 566e-6 * np.clip(v / 0.4, 0, 1)))
    assert ch.relock_worst(found, 1.2, (0.99,))[0] > constant


def test_offset_allowance_of_a_known_relock(monkeypatch):
    def worst(found, vdd, shares, offset):
        return 1e-6 + (10e-6 * offset if offset > 0 else -5e-6 * offset), None, None

    monkeypatch.setattr(ch, "relock_worst", worst)
    assert ch.offset_allowance({}, 1.2, 1) == pytest.approx(0.2)
    assert ch.offset_allowance({}, 1.2, -1) == pytest.approx(0.4)


def test_switch_allowance_leaves_exactly_the_offset():
    found = relock_found()
    level = blocks.nominal_levels()[found["calibration"].centre]
    r_switch = ch.switch_allowance(found, 1.2, 0.02)

    def left(r):
        return max(np.max(np.abs(loop.preset(v, level, ch.PRESET_HOLD, r, loop.NOMINAL)[:2] - level)) for v in (0, 1.2))
    assert left(r_switch) == pytest.approx(0.02, rel=1e-3)
    # C2 alone through the switch: 121 ns over C2 ln(0.625 / 0.02), within a fifth
    assert r_switch == pytest.approx(ch.PRESET_HOLD / (62.5e-12 * math.log((1.2 - level) / 0.02)), rel=0.2)
    assert ch.switch_allowance(found, 1.2, 0.04) > r_switch


# LOCK SPAN

def test_possible_codes_of_a_count_at_a_rounding_edge():
    curve = curve_of(lambda v: blocks.F_TARGET + 136.1e6 * (v - 0.575))
    assert ch.possible_codes(ch.shifted(curve, 0.575), levels_with()) == [9, 10]
    straight = curve_of(lambda v: blocks.F_TARGET + 170e6 * (v - 0.575))
    assert ch.possible_codes(ch.shifted(straight, 0.575), levels_with()) == [7]


def test_span_takes_every_code_a_part_can_get():
    curve = curve_of(lambda v: blocks.F_TARGET + 136.1e6 * (v - 0.575))
    asked = []

    class Corner:
        def pump_dc_codes(self, v_out, codes):
            asked.append((v_out, codes))

        def pump_current(self, v_out, code):
            return (1.1 * (150e-6 + 50e-6 * code),) * 2

    found = {"curve": curve, "values": loop.NOMINAL, "levels": levels_with(), "v_lock": 0.575}
    spread = ch.gain_over_span(Corner(), found, (0.575, 0.575), points=1)
    assert asked == [(0.575, [9, 10])]
    assert [point.pump_code for point in spread] == [9, 10]
    for point in spread:
        current = 1.1 * (150e-6 + 50e-6 * point.pump_code)
        expected = loop.bandwidth_and_peaking(current, curve.slope(0.575))
        assert (point.bandwidth, point.peaking) == pytest.approx(expected)
        assert point.gain == pytest.approx(1.1 * point.calibrated_gain)
        assert point.calibrated_gain == pytest.approx(curve.slope(0.575) * (150e-6 + 50e-6 * point.pump_code) / 85e3)
