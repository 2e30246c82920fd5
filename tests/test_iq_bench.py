import contextlib
import functools
import importlib.util
import io
import sys
import types
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import waveform
from model.spice import SpiceError
from model.waveform import WaveformError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "iq.py"
SPEC = importlib.util.spec_from_file_location("iq_bench", BENCH)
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


# A trim toward a target of 48.6 with an ideal detector and an earlier approximation of eight
# steps, then tracking.
BRACKETING_CODES = [32, 64, 48, 64, 56, 52, 50, 49, 49, 48, 48, 49, 49, 48]
BRACKETING_DECISIONS = [1, 0, 1, 0, 1, 1, 1, 1, 1, 1, 0, 0, 1, 1]


def test_a_bracketing_trace_gives_the_code_after_its_last_decision():
    assert iq.trimmed_code(BRACKETING_CODES, BRACKETING_DECISIONS) == 48
    assert iq.trimmed_code(BRACKETING_CODES[:-1], BRACKETING_DECISIONS[:-1]) == 49


@pytest.mark.parametrize("codes, decisions, code", [([50, 48, 48, 49, 49], [1, 1, 0, 0, 1], 49),
                                                    ([47, 49, 49, 48, 48], [0, 0, 1, 1, 0], 48)])
def test_a_two_to_two_window_reports_the_last_code(codes, decisions, code):
    assert iq.trimmed_code(codes, decisions) == code


def test_a_walking_trace_fails():
    # The approximation left the code 3 LSB high and every tracking decision lowers it.
    codes = [32, 64, 48, 56, 52, 50, 49, 48, 48, 47, 47, 46, 46, 45]
    decisions = [1, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(WaveformError, match="not settled"):
        iq.trimmed_code(codes, decisions)


@pytest.mark.parametrize("codes, decisions", [([64, 50, 49, 49, 48], [0, 1, 1, 0, 1]),
                                               ([40, 48, 49, 49, 50], [0, 0, 0, 1, 0])])
def test_codes_two_lsb_apart_fail_in_either_order(codes, decisions):
    with pytest.raises(WaveformError, match="not settled"):
        iq.trimmed_code(codes, decisions)


def test_a_trace_with_a_missing_decision_fails():
    with pytest.raises(WaveformError):
        iq.trimmed_code(BRACKETING_CODES, BRACKETING_DECISIONS[:-1])
    # One decision lost early and the rest read one place early: the codes then move against them.
    shifted = BRACKETING_DECISIONS[:2] + BRACKETING_DECISIONS[3:] + [1]
    with pytest.raises(WaveformError, match="against decision"):
        iq.trimmed_code(BRACKETING_CODES, shifted)


def test_decisions_of_the_wrong_sign_fail():
    with pytest.raises(WaveformError, match="against decision"):
        iq.trimmed_code(BRACKETING_CODES, [1 - decision for decision in BRACKETING_DECISIONS])


def test_a_short_or_empty_trace_fails():
    with pytest.raises(WaveformError):
        iq.trimmed_code([48, 49, 48], [0, 1, 1])
    with pytest.raises(WaveformError):
        iq.trimmed_code([], [])


def test_decision_signs_read_d_at_each_sample():
    time = np.linspace(0, 40e-9, 401)
    d = np.where((time > 10e-9) & (time < 30e-9), VDD, 0.0)
    assert iq.decision_signs(time, d, VDD, [5e-9, 15e-9, 25e-9, 35e-9]) == [0, 1, 1, 0]


def test_decision_signs_refuse_a_level_between_or_a_sample_outside():
    time = np.linspace(0, 40e-9, 401)
    d = np.where(time > 10e-9, VDD, 0.0)
    with pytest.raises(WaveformError):
        iq.decision_signs(time, 0.5 * d, VDD, [20e-9])
    with pytest.raises(WaveformError):
        iq.decision_signs(time, d, VDD, [45e-9])
    with pytest.raises(WaveformError):
        iq.decision_signs(time, d, VDD, [])


def test_bench_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SpiceError):
        iq.main([])


# DIV4 IN THE DECK
DIV4 = """* div4
.subckt div4 in_p in_n out_p out_n vbn vdda vss
xq_f1p vdda in_p ck1_p vss npn13G2 Nx=1
xq_m1cp m1_t ck1_p m1_e vss npn13G2 Nx=1
xq_s1dp s1_n m1_p s1_t vss npn13G2 Nx=1
xq_f2p vdda s1_p ck2_p vss npn13G2 Nx=1
xr_f2p ck2_p vss vss rhigh w=1u l=10u        $ 0.1 mA
xq_m2cp m2_t ck2_p m2_e vss npn13G2 Nx=1
xq_m2dp m2_n out_n m2_t vss npn13G2
+ Nx=1
xr_s2p vdda out_p vss rppd w=1u l=4.4u
c_w7 ck2_p vss 3f
c_w11 out_p vss 5f
.ends div4
.subckt obuf in_p in_n out_p out_n
xq_m2dp out_n in_p m2_t vss npn13G2 Nx=1
.ends
"""


def test_div4_keeps_its_first_stage_and_the_followers_of_the_second():
    lines = iq.div4_first_stage(DIV4).splitlines()
    assert lines[0] == ".subckt div4_first in_p in_n vbn vdda vss" and lines[-1] == ".ends"
    assert [line.split()[0] for line in lines[1:-1]] == ["xq_f1p", "xq_m1cp", "xq_s1dp", "xq_f2p", "xr_f2p", "c_w7"]


def test_div4_without_a_second_stage_to_drop_fails():
    with pytest.raises(iq.BenchError):
        iq.div4_first_stage(DIV4.replace("div4 in_p", "divider in_p"))
    renamed = DIV4.replace("m2_", "n7_").replace("out_", "net_")
    with pytest.raises(iq.BenchError):
        iq.div4_first_stage(renamed)
    with pytest.raises(iq.BenchError):
        iq.div4_first_stage(DIV4.replace("c_w7 ck2_p", "q_w7 ck2_p"))


def test_the_deck_places_the_cut_div4_at_its_own_step(tmp_path):
    setting = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", netlist_text=DIV4)
    lines = iq.deck("iq", setting, 1e-9, 30, [], ["v(lo_ip)"], ["run"]).splitlines()
    assert ".subckt div4_first in_p in_n vbn vdda vss" in lines and "xdiv4 i_p i_n vbn vdda 0 div4_first" in lines
    assert not [line for line in lines if "c2c" in line or line.endswith(" div4")]
    tran = next(line for line in lines if line.startswith(".tran")).split()
    assert float(tran[4]) == pytest.approx(1 / iq.F_CLOCK / 30, rel=1e-4)


# SIGNALS BEHIND THE FIGURES
# Each known answer takes a copy of the bench, so that the mutants further down can be run
# through the same checks.
PERIOD = 1 / 4.224e9
KNOWN_ANSWERS = []


def known_answer(check):
    KNOWN_ANSWERS.append(check)
    return check


def edge_wave(time, rises, falls, edge=30e-12):
    """0 to 1 with linear edges of the given length centred on each rise and fall."""
    points = sorted([(t - edge / 2, 0.0) for t in rises] + [(t + edge / 2, 1.0) for t in rises]
                    + [(t - edge / 2, 1.0) for t in falls] + [(t + edge / 2, 0.0) for t in falls])
    return np.interp(time, [point[0] for point in points], [point[1] for point in points])


def pins(i_edges, q_edges, span=4e-9, step=0.25e-12):
    """Pin voltages from the rise and fall times (as shares of a period) of each single-ended
    side: i_edges = (p rise, p fall, n fall, n rise), and the same for Q."""
    time = np.arange(0.0, span, step)
    starts = np.arange(-1, round(span / PERIOD) + 1) * PERIOD
    columns = {"time": time}
    for (positive, negative), (p_rise, p_fall, n_fall, n_rise) in ((("v(lo_ip)", "v(lo_in)"), i_edges),
                                                                    (("v(lo_qp)", "v(lo_qn)"), q_edges)):
        columns[positive] = 0.8 + 0.4 * edge_wave(time, starts + p_rise * PERIOD, starts + p_fall * PERIOD)
        columns[negative] = 1.2 - 0.4 * edge_wave(time, starts + n_fall * PERIOD, starts + n_rise * PERIOD)
    return columns


@functools.lru_cache(maxsize=16)
def cached_pins(segments, span, step, swing_q):
    return held_pins(list(segments), span, step, swing_q)


def held_pins(segments, span, step=1e-12, swing_q=0.4):
    """Pins whose I/Q error and duty of I change at given times: segments of (from, error in
    degrees, duty of I as a share), each holding from its time to the next. Q keeps 50 %."""
    time = np.arange(0.0, span, step)
    centres = (np.arange(-1, int(span / PERIOD) + 2) + 0.3) * PERIOD
    starts = np.array([segment[0] for segment in segments])
    index = np.searchsorted(starts, centres, side="right") - 1
    error = np.array([segments[max(each, 0)][1] for each in index])
    duty = np.array([segments[max(each, 0)][2] for each in index])
    q_centres = centres + PERIOD * (0.25 + error / 360)
    i_diff = 0.4 * (edge_wave(time, centres - duty * PERIOD / 2, centres + duty * PERIOD / 2) - 0.5)
    q_diff = swing_q * (edge_wave(time, q_centres - PERIOD / 4, q_centres + PERIOD / 4) - 0.5)
    return {"time": time, "v(lo_ip)": 0.7 + i_diff / 2, "v(lo_in)": 0.7 - i_diff / 2,
            "v(lo_qp)": 0.7 + q_diff / 2, "v(lo_qn)": 0.7 - q_diff / 2,
            "i(vsup_a)": np.full(time.size, -0.017), "i(vsup_d)": np.full(time.size, -5e-5)}


@known_answer
def pin_figures_read_the_fundamental_and_the_duty_of_each_side(module, tmp_path):
    # I is high 2 % of a period longer or shorter than Q, so edges alone would be 3.6 deg off.
    for error, duty_i in ((2.0, 0.48), (-3.0, 0.52)):
        read, duty, duty_q = module.pin_figures(held_pins([(0.0, error, duty_i)], 4e-9), 0.5e-9, 3.5e-9)
        assert read.fundamental_deg == pytest.approx(error, abs=0.02)
        assert read.rising_deg == pytest.approx(error + (duty_i - 0.5) * 180, abs=0.02)
        assert duty == pytest.approx(100 * duty_i, abs=0.01) and duty_q == pytest.approx(50.0, abs=0.01)


@known_answer
def pin_figures_ignore_unequal_swings(module, tmp_path):
    for swing_q in (0.2, 0.8):
        read, _, _ = module.pin_figures(held_pins([(0.0, 1.2, 0.48)], 4e-9, swing_q=swing_q), 0.5e-9, 3.5e-9)
        assert read.fundamental_deg == pytest.approx(1.2, abs=0.02)


@known_answer
def pins_are_read_differentially(module, tmp_path):
    # lo_in falls 6 ps after lo_ip rises, so I crosses 3 ps late and Q leads by 4.56 deg.
    late = 6e-12 / PERIOD
    columns = pins((0.1, 0.6, 0.1 + late, 0.6 + late), (0.35, 0.85, 0.35, 0.85))
    read, duty, _ = module.pin_figures(columns, 0.5e-9, 3.5e-9)
    assert read.fundamental_deg == pytest.approx(-3e-12 / PERIOD * 360, abs=0.02)
    assert duty == pytest.approx(50.0, abs=0.02)
    # lo_ip is high for 52 % of a period and lo_in low for 48 %, so the difference is high for 50 %.
    _, duty, _ = module.pin_figures(pins((0.1, 0.62, 0.1, 0.58), (0.35, 0.85, 0.35, 0.85)), 0.5e-9, 3.5e-9)
    assert duty == pytest.approx(50.0, abs=0.02)


@known_answer
def pin_figures_are_q_against_i(module, tmp_path):
    # Swapping I and Q would read 180 - error, wrapped into a half turn, and a factor of two is
    # beyond the tolerance.
    for error in (5.5, -1.2):
        columns = held_pins([(0.0, error, 0.5)], 4e-9)
        assert module.pin_figures(columns, 0.5e-9, 3.5e-9)[0].fundamental_deg == pytest.approx(error, abs=0.02)
        swapped = columns | {"v(lo_ip)": columns["v(lo_qp)"], "v(lo_in)": columns["v(lo_qn)"],
                             "v(lo_qp)": columns["v(lo_ip)"], "v(lo_qn)": columns["v(lo_in)"]}
        read = module.pin_figures(swapped, 0.5e-9, 3.5e-9)[0].fundamental_deg
        assert read == pytest.approx((360 - error) % 360 - 180, abs=0.02)


@known_answer
def pin_figures_read_their_window_alone(module, tmp_path):
    columns = held_pins([(0.0, 3.6, 0.48), (2e-9, 0.0, 0.5)], 4e-9)
    assert module.pin_figures(columns, 0.3e-9, 1.9e-9)[0].fundamental_deg == pytest.approx(3.6, abs=0.02)
    assert module.pin_figures(columns, 0.3e-9, 1.9e-9)[1] == pytest.approx(48.0, abs=0.01)
    assert module.pin_figures(columns, 2.1e-9, 3.9e-9)[0].fundamental_deg == pytest.approx(0.0, abs=0.02)


@known_answer
def pin_figures_refuse_a_missing_or_garbled_pin(module, tmp_path):
    columns = held_pins([(0.0, 1.0, 0.5)], 4e-9)
    with pytest.raises(KeyError):
        module.pin_figures({name: wave for name, wave in columns.items() if name != "v(lo_qn)"}, 0.5e-9, 3.5e-9)
    broken = columns["v(lo_ip)"].copy()
    broken[2000] = np.nan
    with pytest.raises(WaveformError):
        module.pin_figures(columns | {"v(lo_ip)": broken}, 0.5e-9, 3.5e-9)
    with pytest.raises(WaveformError):
        module.pin_figures(columns | {"v(lo_qn)": columns["v(lo_qp)"]}, 0.5e-9, 3.5e-9)


def test_codes_and_decisions_are_read_where_they_hold():
    codes, signs = iq.decision_times(), iq.sign_times()
    assert len(codes) == len(signs) == iq.DECISIONS
    for index, (code, sign) in enumerate(zip(codes, signs)):
        rising = iq.CLOCK_DELAY + index * iq.T_CTRL       # the comparator decides
        update = rising + iq.T_CTRL / 2                    # the integrator takes d and moves the code
        assert rising + 1e-9 < sign < update and update + 1e-9 < code < rising + iq.T_CTRL
    assert iq.FIRST_UPDATE == pytest.approx(iq.CLOCK_DELAY + iq.T_CTRL / 2)
    assert iq.CLOCK_DELAY < iq.RELEASE < iq.FIRST_UPDATE
    start, stop = iq.UNTRIMMED
    assert start >= iq.SETTLE and stop < iq.FIRST_UPDATE and stop - start > iq.HELD_SPAN
    # Every held window ends before the next rising edge, where the comparator kicks the detector.
    assert iq.TRIM_SETTLE + iq.HELD_SPAN < iq.T_CTRL / 2


# CODE TRACE OF A TRIM RUN
# Bits written by ngspice in a trim run of mismatch sample 5 at typ, on a 0.5 ns grid, from an
# earlier integrator and schedule: ctrl_clk rose first at 2 ns and that run read each code 1 ns
# before the rising edge after its decision.
SAMPLE5_CODES = [48, 56, 64, 60, 56, 58, 60, 62, 61, 60, 59, 59, 59, 59, 60, 60, 60, 60, 61, 61, 61, 61, 60, 60]
SAMPLE5_TIMES = 2e-9 + np.arange(2, 26) * iq.T_CTRL - 1e-9


def trim_columns():
    return waveform.read_wrdata(Path(__file__).resolve().parent / "cases" / "iq_trim_sample5.txt")


def trim_bits(columns):
    return [columns[f"v(iq{bit})"] for bit in reversed(range(7))]


def test_a_trim_run_gives_its_code_trace():
    columns = trim_columns()
    codes = iq.code_trace(columns["time"], trim_bits(columns), VDD, SAMPLE5_TIMES)
    assert codes == SAMPLE5_CODES


def test_a_trace_read_before_each_decision_lags_by_one():
    columns = trim_columns()
    before = SAMPLE5_TIMES - (iq.T_CTRL / 2 - 1e-9) - 1e-9
    codes = iq.code_trace(columns["time"], trim_bits(columns), VDD, before)
    assert codes == [64] + SAMPLE5_CODES[:-1]


def test_a_trace_with_a_bit_missing_or_garbled_fails():
    columns = trim_columns()
    with pytest.raises(WaveformError):
        iq.code_trace(columns["time"], trim_bits(columns)[1:], VDD, SAMPLE5_TIMES)
    bits = trim_bits(columns)
    bits[0] = np.where(columns["time"] > 100e-9, 0.5 * VDD, bits[0])
    with pytest.raises(WaveformError):
        iq.code_trace(columns["time"], bits, VDD, SAMPLE5_TIMES)


# HELD CODES
def trim_waves(codes, errors, duties, untrimmed=3.2, moving=5.0):
    return cached_trim_waves(tuple(codes), tuple(errors.items()), tuple(duties.items()), untrimmed, moving)


@functools.lru_cache(maxsize=8)
def cached_trim_waves(codes, errors, duties, untrimmed, moving):
    """Pins of a trim run: the untrimmed error before the first update, `moving` for 2 ns after
    each update that changes the code, then the error and duty of I of the code held, or 9 deg
    and 50 % for a code not given."""
    errors, duties = dict(errors), dict(duties)
    updates = iq.FIRST_UPDATE + np.arange(len(codes)) * iq.T_CTRL
    segments, previous = [(0.0, untrimmed, 0.5)], None
    for update, code in zip(updates, codes):
        if code != previous:
            segments += [(update, moving, 0.5), (update + 2e-9, errors.get(code, 9.0), duties.get(code, 0.5))]
        previous = code
    return held_pins(segments, iq.LAST_UPDATE + iq.TRIM_SETTLE + iq.HELD_SPAN + 1e-9)


# A trim toward 48.6 that dithers between 48 and 49 at its end.
DITHER_CODES = BRACKETING_CODES[-iq.DECISIONS:]
DITHER_DECISIONS = BRACKETING_DECISIONS[-iq.DECISIONS:]


@known_answer
def the_held_codes_are_read_after_their_last_update(module, tmp_path):
    windows = module.held_windows(DITHER_CODES)
    updates = iq.FIRST_UPDATE + np.arange(iq.DECISIONS) * iq.T_CTRL
    assert [window[0] for window in windows] == [48, 49]
    assert windows[0][1] == pytest.approx(updates[-1] + iq.TRIM_SETTLE)
    assert windows[1][1] == pytest.approx(updates[-3] + iq.TRIM_SETTLE)
    for _, start, stop in windows:
        assert stop - start == pytest.approx(17 * PERIOD)
    assert module.held_windows([50, 51, 51, 51, 51]) == [(51, pytest.approx(iq.FIRST_UPDATE + iq.T_CTRL + iq.TRIM_SETTLE),
                                                      pytest.approx(iq.FIRST_UPDATE + iq.T_CTRL + iq.TRIM_SETTLE + 17 * PERIOD))]


@known_answer
def the_worse_held_code_is_judged_in_either_order(module, tmp_path):
    for errors, duties, code, error, duty in (({48: -0.3, 49: 0.6}, {48: 0.492, 49: 0.505}, 49, 0.6, 49.2),
                                              ({48: -0.7, 49: 0.2}, {48: 0.503, 49: 0.489}, 48, -0.7, 48.9)):
        held = module.held_figures(trim_waves(DITHER_CODES, errors, duties), DITHER_CODES)
        worst, worst_duty = module.worst_held(held)
        assert [each.code for each in held] == [48, 49]
        assert worst.code == code and worst.error.fundamental_deg == pytest.approx(error, abs=0.02)
        assert worst_duty == pytest.approx(duty, abs=0.01)


@known_answer
def no_held_code_fails(module, tmp_path):
    with pytest.raises(WaveformError):
        module.worst_held([])


# CORNER AND SAMPLE RUNS
ERRORS, DUTIES = {48: 0.6, 49: -0.3}, {48: 0.505, 49: 0.492}


def fake_runs(module, tmp_path, sample, codes=DITHER_CODES, decisions=DITHER_DECISIONS):
    """Stands in for the ngspice runs of a copy of the bench, and returns the plant flags it was given."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in iq.REQUIRED))
    setting = SimpleNamespace(netlist=netlist, netlist_text=netlist.read_text(), sample=sample, vdd=VDD)
    low, high = cached_pins(((0.0, -13.1, 0.54),), 10e-9, 1e-12, 0.4), cached_pins(((0.0, 13.0, 0.46),), 10e-9, 1e-12, 0.4)
    planted = []
    module.spice = SimpleNamespace(Setting=lambda: setting)
    module.range_run = lambda setting, steps: (module.pin_figures(low, 1e-9, 9e-9)[0],
                                               module.pin_figures(high, 1e-9, 9e-9)[0], 140.0)
    module.trim_run = lambda setting, plant, steps: planted.append(plant) or (
        trim_waves(codes, ERRORS, DUTIES), codes, decisions, 500.0)
    fixed = cached_pins(((0.0, -0.16, 0.5),), iq.FIXED_SETTLE + iq.HELD_SPAN + 1e-9, 1e-12, 0.4)
    module.measure_run = lambda setting, code, steps, plant: planted.append(plant) or (
        [iq.HeldCode(code, iq.FIXED_SETTLE, iq.FIXED_SETTLE + iq.HELD_SPAN,
                     *module.pin_figures(fixed, iq.FIXED_SETTLE, iq.FIXED_SETTLE + iq.HELD_SPAN))], fixed, 80.0)
    return planted


def printed(module, argv):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        module.main(argv)
    return dict(line.split(" = ") for line in output.getvalue().splitlines() if " = " in line)


@known_answer
def a_corner_run_carries_the_plant_and_the_range(module, tmp_path):
    planted = fake_runs(module, tmp_path, None)
    figures = printed(module, [])
    assert planted == [True]
    assert float(figures["skew_low_deg"]) == pytest.approx(-13.1, abs=0.02)
    assert float(figures["skew_high_deg"]) == pytest.approx(13.0, abs=0.02)
    assert float(figures["planted_error_deg"]) == float(figures["phase_error_deg"]) == pytest.approx(0.6, abs=0.02)
    assert float(figures["skew_trimmed_deg"]) == pytest.approx(0.6, abs=0.02) and int(figures["judged_code"]) == 48
    assert float(figures["skew_rising_deg"]) == pytest.approx(0.6 + 0.9, abs=0.02)
    assert float(figures["skew_falling_deg"]) == pytest.approx(0.6 - 0.9, abs=0.02)
    assert float(figures["duty_pct"]) == pytest.approx(49.2, abs=0.01)
    assert float(figures["i_vdda_ma"]) == 17.0 and float(figures["i_vdd_ma"]) == 0.05
    assert float(figures["skew_untrimmed_deg"]) == pytest.approx(3.2, abs=0.02) and int(figures["trim_code"]) == 48
    assert int(figures["trim_decisions"]) == iq.DECISIONS and "cpu_s" in figures


@known_answer
def a_sample_run_has_no_plant_range_or_planted_figure(module, tmp_path):
    planted = fake_runs(module, tmp_path, 3)
    figures = printed(module, [])
    assert planted == [False]
    assert not {"skew_low_deg", "skew_high_deg", "planted_error_deg"} & figures.keys()
    assert float(figures["phase_error_deg"]) == pytest.approx(0.6, abs=0.02) and "cpu_s" in figures


@known_answer
def the_worse_code_is_judged_when_it_is_negative(module, tmp_path):
    fake_runs(module, tmp_path, 3)
    errors = {48: -0.7, 49: 0.2}
    module.trim_run = lambda setting, plant, steps: (trim_waves(DITHER_CODES, errors, {48: 0.503, 49: 0.489}),
                                                     DITHER_CODES, DITHER_DECISIONS, 500.0)
    figures = printed(module, [])
    assert float(figures["phase_error_deg"]) == pytest.approx(0.7, abs=0.02)
    assert float(figures["skew_trimmed_deg"]) == pytest.approx(-0.7, abs=0.02) and int(figures["judged_code"]) == 48
    assert float(figures["duty_pct"]) == pytest.approx(48.9, abs=0.01)


@known_answer
def a_fixed_code_by_hand_skips_the_trim_and_measures(module, tmp_path):
    planted = fake_runs(module, tmp_path, None)
    figures = printed(module, ["--code", "70"])
    assert planted == [True]
    assert float(figures["phase_error_deg"]) == pytest.approx(0.16, abs=0.02)
    assert float(figures["duty_pct"]) == pytest.approx(50.0, abs=0.01)
    assert "trim_code" not in figures and "cpu_s" in figures


@known_answer
def an_unsettled_trim_fails_the_bench_with_its_trace(module, tmp_path):
    walking = [32, 64, 48, 56, 52, 50, 49, 48, 48, 47, 47, 46, 46, 45][-iq.DECISIONS:]
    fake_runs(module, tmp_path, None, walking, [1, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1][-iq.DECISIONS:])
    output = io.StringIO()
    with pytest.raises(WaveformError, match="not settled"), contextlib.redirect_stdout(output):
        module.main([])
    out = output.getvalue()
    assert "last 4 codes: 47 46 46 45" in out and "last 4 decisions: 1 1 1 1" in out
    assert "trim_code" not in out and "phase_error_deg" not in out


@pytest.mark.parametrize("check", KNOWN_ANSWERS, ids=lambda check: check.__name__)
def test_known_answer(check, tmp_path):
    check(bench_copy(), tmp_path)


# MUTANTS
# Deliberate test bugs. Each mutant below is applied to a copy of benches/iq.py and must fail at
# least one known answer of this file's pin_figures, held code or run tests.
MUTANTS = {
    "worse code, min for max": ("worst = max(held, key=", "worst = min(held, key="),
    "duty, nearest 50 % for farthest": ("duty = max((each.duty_i for each in held)", "duty = min((each.duty_i for each in held)"),
    "last code only": ("for code in sorted(set(codes[-span:])):", "for code in [codes[-1]]:"),
    "held window ignored": ("        windows.append((code, start, start + HELD_SPAN))",
                            "        windows.append((code, SETTLE, updates[-1] + TRIM_SETTLE + HELD_SPAN))"),
    "held window from the update": ("        start = updates[index] + TRIM_SETTLE", "        start = updates[index]"),
    "held window from the code's first hold": ("index = len(codes) - 1 - codes[::-1].index(code)", "index = codes.index(code)"),
    "duty of Q for I": ("return error, waveform.held_duty_pct(time, i_p, i_n, start, stop), waveform.held_duty_pct(time, q_p, q_n, start, stop)",
                        "return error, waveform.held_duty_pct(time, q_p, q_n, start, stop), waveform.held_duty_pct(time, i_p, i_n, start, stop)"),
    "single-ended": ("error = waveform.iq_error(time, i_p, i_n, q_p, q_n, start, stop)",
                     "error = waveform.iq_error(time, i_p, 0 * i_n + np.mean(i_p), q_p, 0 * q_n + np.mean(q_p), start, stop)"),
    "window dropped": ("error = waveform.iq_error(time, i_p, i_n, q_p, q_n, start, stop)",
                       "error = waveform.iq_error(time, i_p, i_n, q_p, q_n, time[0], time[-1])"),
    "rising edges judged": ("worst = max(held, key=lambda each: abs(each.error.fundamental_deg))",
                            "worst = max(held, key=lambda each: abs(each.error.rising_deg))"),
    "range on rising edges": ('print(f"skew_low_deg = {low.fundamental_deg:.4f}")', 'print(f"skew_low_deg = {low.rising_deg:.4f}")'),
    "signed error judged": ('print(f"phase_error_deg = {abs(worst.error.fundamental_deg):.4f}")',
                            'print(f"phase_error_deg = {worst.error.fundamental_deg:.4f}")'),
    "planted row from the last code": ('print(f"planted_error_deg = {abs(worst.error.fundamental_deg):.4f}")',
                                       'print(f"planted_error_deg = {abs(held[-1].error.fundamental_deg):.4f}")'),
    "untrimmed read across the first update": ("UNTRIMMED = (SETTLE, FIRST_UPDATE - 0.5e-9)",
                                               "UNTRIMMED = (SETTLE, FIRST_UPDATE + 0.5 * T_CTRL)"),
}


def bench_copy(original=None, replacement=None):
    source = BENCH.read_text()
    if original is not None:
        assert source.count(original) == 1, f"the mutant's original text occurs {source.count(original)} times"
        source = source.replace(original, replacement)
    module = types.ModuleType("iq_bench_copy")
    module.__file__ = str(BENCH)
    exec(compile(source, "iq_bench_copy", "exec"), module.__dict__)
    return module


@pytest.mark.parametrize("name", MUTANTS)
def test_each_mutant_fails_a_known_answer(name, tmp_path):
    module = bench_copy(*MUTANTS[name])
    failed = []
    for check in KNOWN_ANSWERS:
        try:
            check(module, tmp_path)
        except (AssertionError, pytest.fail.Exception, ValueError, ArithmeticError, IndexError, KeyError):
            failed.append(check.__name__)
    assert failed, f"mutant '{name}' passes every known answer"


def test_the_integrator_is_named_from_the_run_folder():
    # ngspice lowers the case of sim_args, so a whole path with capitals would not be found.
    lines = iq.cosim_code_lines(Path("/Work/Run_A/iq_cosim.vvp"))
    assert [line for line in lines if "sim_args" in line] == [
        '.model integrator d_cosim simulation="ivlng" sim_args=["./iq_cosim.vvp"]']


# A TRIM RUN OF MISMATCH SAMPLE 1
# Bits and comparator output written by ngspice in a trim run of mismatch sample 1 at typ, with
# the bench's schedule and integrator, on a 0.5 ns grid.
SAMPLE1_CODES = [96, 64, 80, 72, 68, 64, 66, 65, 66, 66, 65, 65]
SAMPLE1_DECISIONS = [0, 1, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0]


def sample1_columns():
    return waveform.read_wrdata(Path(__file__).resolve().parent / "cases" / "iq_trim_sample1.txt")


def test_a_trim_run_gives_its_codes_decisions_and_trimmed_code():
    columns = sample1_columns()
    codes = iq.code_trace(columns["time"], trim_bits(columns), VDD, iq.decision_times())
    decisions = iq.decision_signs(columns["time"], columns["v(d)"], VDD, iq.sign_times())
    assert codes == SAMPLE1_CODES and decisions == SAMPLE1_DECISIONS
    assert iq.trimmed_code(codes, decisions) == 65
    assert [window[0] for window in iq.held_windows(codes)] == [65, 66]


def test_decisions_read_a_period_late_do_not_match_the_codes():
    columns = sample1_columns()
    codes = iq.code_trace(columns["time"], trim_bits(columns), VDD, iq.decision_times())
    late = iq.decision_signs(columns["time"], columns["v(d)"], VDD, iq.sign_times()[:-1] + iq.T_CTRL)
    assert late == SAMPLE1_DECISIONS[1:]
    with pytest.raises(WaveformError, match="against decision"):
        iq.trimmed_code(codes[:-1], late)


def test_supply_currents_are_averaged_over_their_window_only():
    time = np.linspace(0, 20e-9, 2001)
    columns = {"time": time, "i(vsup_a)": np.where(time < 10e-9, -0.030, -0.017),
               "i(vsup_d)": np.where(time < 10e-9, -1e-4, -5e-5)}
    current_a, current_d = iq.supply_currents(columns, 10e-9, 20e-9)
    assert current_a == pytest.approx(0.017, rel=1e-3) and current_d == pytest.approx(5e-5, rel=1e-3)
    with pytest.raises((WaveformError, KeyError, ValueError)):
        iq.supply_currents({"time": time, "i(vsup_a)": columns["i(vsup_a)"]}, 10e-9, 20e-9)


# PINS OF MISMATCH SAMPLE 8
# 16 I periods of the pins written by ngspice in the trim run of mismatch sample 8 at typ, on the
# circuits and bench of commit 100c1ca (30 steps a cycle), while the integrator held code 58.
def test_a_duty_difference_of_i_and_q_is_not_read_as_phase():
    columns = waveform.read_wrdata(Path(__file__).resolve().parent / "cases" / "iq_pins_sample8.txt")
    read, duty_i, duty_q = iq.pin_figures(columns, 200e-9, 200e-9 + 17 * PERIOD)
    assert read.periods == 16
    assert read.fundamental_deg == pytest.approx(-1.179, abs=0.005)
    assert duty_i == pytest.approx(50.348, abs=0.005) and duty_q == pytest.approx(49.601, abs=0.005)
    # Q is high 0.75 % of a period less than I, so its rise comes 1.34 deg late and its fall 1.34 deg early.
    shift = (duty_i - duty_q) / 100 * 180
    assert read.rising_deg == pytest.approx(read.fundamental_deg + shift, abs=0.01)
    assert read.falling_deg == pytest.approx(read.fundamental_deg - shift, abs=0.01)
