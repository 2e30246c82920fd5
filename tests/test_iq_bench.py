import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import waveform
from model.spice import SpiceError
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


# A trim toward a target of 48.6 with an ideal detector: eight approximation steps, then tracking.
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
PERIOD = 1 / 4.224e9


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


def test_skew_comes_from_differential_crossings():
    # lo_in falls 6 ps after lo_ip rises, so I crosses 3 ps late and Q leads by 4.56 deg. Single-ended
    # crossings of lo_ip would read 0.
    late = 6e-12 / PERIOD
    columns = pins((0.1, 0.6, 0.1 + late, 0.6 + late), (0.35, 0.85, 0.35, 0.85))
    skew, duty = iq.pin_figures(columns, after=0.5e-9)
    assert skew == pytest.approx(-3e-12 / PERIOD * 360, abs=0.05)
    assert duty == pytest.approx(50.0, abs=0.05)


def test_duty_comes_from_differential_crossings():
    # lo_ip is high for 52 % of a period and lo_in low for 48 %, so the difference is high for 50 %.
    columns = pins((0.1, 0.62, 0.1, 0.58), (0.35, 0.85, 0.35, 0.85))
    assert iq.pin_figures(columns, after=0.5e-9)[1] == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("i_share, q_share", [(0.46, 0.50), (0.50, 0.46)])
def test_duty_is_that_of_i_not_q(i_share, q_share):
    columns = pins((0.1, 0.1 + i_share, 0.1, 0.1 + i_share), (0.35, 0.35 + q_share, 0.35, 0.35 + q_share))
    assert iq.pin_figures(columns, after=0.5e-9)[1] == pytest.approx(100 * i_share, abs=0.05)


@pytest.mark.parametrize("skew", [5.5, -1.2])
def test_skew_is_q_against_i_in_degrees(skew):
    # Swapping I and Q would read 180 - skew, and a factor of two is beyond the tolerance.
    q_rise = 0.1 + 0.25 + skew / 360
    columns = pins((0.1, 0.6, 0.1, 0.6), (q_rise, q_rise + 0.5, q_rise, q_rise + 0.5))
    assert iq.pin_figures(columns, after=0.5e-9)[0] == pytest.approx(skew, abs=0.02)
    swapped = columns | {"v(lo_ip)": columns["v(lo_qp)"], "v(lo_in)": columns["v(lo_qn)"],
                         "v(lo_qp)": columns["v(lo_ip)"], "v(lo_qn)": columns["v(lo_in)"]}
    assert iq.pin_figures(swapped, after=0.5e-9)[0] == pytest.approx(180 - skew, abs=0.02)


def test_untrimmed_window_ignores_what_follows_it():
    early, late = pins((0.1, 0.6, 0.1, 0.6), (0.36, 0.86, 0.36, 0.86)), pins((0.1, 0.6, 0.1, 0.6), (0.35, 0.85, 0.35, 0.85))
    joined = {name: np.where(early["time"] < 2e-9, early[name], late[name]) for name in early}
    assert iq.pin_figures(joined, after=0.3e-9, before=1.9e-9)[0] == pytest.approx(3.6, abs=0.02)
    assert iq.pin_figures(joined, after=2.1e-9)[0] == pytest.approx(0.0, abs=0.02)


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
    assert start >= iq.SETTLE and stop < iq.FIRST_UPDATE and stop - start > iq.T_CTRL / 2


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


# CORNER AND SAMPLE RUNS
def fake_runs(monkeypatch, tmp_path, sample):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in iq.REQUIRED))
    setting = SimpleNamespace(netlist=netlist, netlist_text=netlist.read_text(), sample=sample, vdd=VDD)
    planted = []
    monkeypatch.setattr(iq.spice, "Setting", lambda: setting)
    monkeypatch.setattr(iq, "range_run", lambda setting, steps: (-13.1, 13.0, 140.0))
    monkeypatch.setattr(iq, "trim_run", lambda setting, plant: planted.append(plant)
                        or (3.2, BRACKETING_CODES, BRACKETING_DECISIONS, (-0.2, 50.01, 0.017, 5e-5), 500.0))
    monkeypatch.setattr(iq, "measure_run", lambda setting, code, steps, plant: planted.append(plant) or (-0.16, 50.0, 0.017, 5e-5, 80.0))
    return planted


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_a_corner_run_carries_the_plant_and_the_range(monkeypatch, tmp_path, capsys):
    planted = fake_runs(monkeypatch, tmp_path, None)
    iq.main([])
    figures = printed(capsys)
    assert planted == [True]
    assert float(figures["skew_low_deg"]) == -13.1 and float(figures["skew_high_deg"]) == 13.0
    assert float(figures["planted_error_deg"]) == float(figures["phase_error_deg"]) == 0.2
    assert float(figures["skew_trimmed_deg"]) == -0.2 and float(figures["duty_pct"]) == 50.01
    assert float(figures["i_vdda_ma"]) == 17.0 and float(figures["i_vdd_ma"]) == 0.05
    assert float(figures["skew_untrimmed_deg"]) == 3.2 and int(figures["trim_code"]) == 48
    assert int(figures["trim_decisions"]) == 14 and "cpu_s" in figures


def test_a_fixed_code_by_hand_skips_the_trim_and_measures(monkeypatch, tmp_path, capsys):
    planted = fake_runs(monkeypatch, tmp_path, None)
    iq.main(["--code", "70"])
    figures = printed(capsys)
    assert planted == [True]
    assert float(figures["phase_error_deg"]) == 0.16 and float(figures["duty_pct"]) == 50.0
    assert "trim_code" not in figures and "cpu_s" in figures


def test_a_sample_run_has_no_plant_range_or_planted_figure(monkeypatch, tmp_path, capsys):
    planted = fake_runs(monkeypatch, tmp_path, 3)
    iq.main([])
    figures = printed(capsys)
    assert planted == [False]
    assert not {"skew_low_deg", "skew_high_deg", "planted_error_deg"} & figures.keys()
    assert float(figures["phase_error_deg"]) == 0.2 and "cpu_s" in figures


def test_an_unsettled_trim_fails_the_bench_with_its_trace(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, None)
    walking = ([32, 64, 48, 56, 52, 50, 49, 48, 48, 47, 47, 46, 46, 45], [1, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1])
    monkeypatch.setattr(iq, "trim_run", lambda setting, plant: (3.2, *walking, (-0.2, 50.01, 0.017, 5e-5), 500.0))
    with pytest.raises(WaveformError, match="not settled"):
        iq.main([])
    out = capsys.readouterr().out
    assert "last 4 codes: 47 46 46 45" in out and "last 4 decisions: 1 1 1 1" in out
    assert "trim_code" not in out and "phase_error_deg" not in out


def test_the_integrator_is_named_from_the_run_folder():
    # ngspice lowers the case of sim_args, so a whole path with capitals would not be found.
    lines = iq.cosim_code_lines(Path("/Work/Run_A/iq_cosim.vvp"))
    assert [line for line in lines if "sim_args" in line] == [
        '.model integrator d_cosim simulation="ivlng" sim_args=["./iq_cosim.vvp"]']


# A TRIM RUN OF MISMATCH SAMPLE 1
# Bits and comparator output written by ngspice in a trim run of mismatch sample 1 at typ, with
# the bench's schedule and integrator, on a 0.5 ns grid.
SAMPLE1_CODES = [96, 64, 80, 64, 72, 68, 66, 65, 65, 66, 66, 65, 65, 66]
SAMPLE1_DECISIONS = [0, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 1, 0, 0]


def sample1_columns():
    return waveform.read_wrdata(Path(__file__).resolve().parent / "cases" / "iq_trim_sample1.txt")


def test_a_trim_run_gives_its_codes_decisions_and_trimmed_code():
    columns = sample1_columns()
    codes = iq.code_trace(columns["time"], trim_bits(columns), VDD, iq.decision_times())
    decisions = iq.decision_signs(columns["time"], columns["v(d)"], VDD, iq.sign_times())
    assert codes == SAMPLE1_CODES and decisions == SAMPLE1_DECISIONS
    assert iq.trimmed_code(codes, decisions) == 66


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
