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


def test_settled_code_counts_the_decisions_to_the_final_band():
    codes = [80, 96, 88, 80, 84, 82, 83, 83, 83, 83, 82, 82, 82, 82, 82, 83]
    assert iq.settled_code(codes) == (82, 6)
    codes = [48, 32, 40, 48, 56, 64, 60, 62, 63, 63, 63, 63, 62, 62, 62, 62, 63, 63]
    assert iq.settled_code(codes, hold=8) == (63, 8)
    assert iq.settled_code(codes, hold=6) == (62, 8)


def test_settled_code_takes_the_latest_of_a_tie_in_either_order():
    assert iq.settled_code([70, 66, 63, 63, 63, 63, 64, 64, 64, 64], hold=8) == (64, 3)
    assert iq.settled_code([70, 66, 64, 64, 64, 64, 63, 63, 63, 63], hold=8) == (63, 3)
    assert iq.settled_code([64, 64, 64, 65, 65, 63, 64, 65], hold=8) == (64, 1)
    assert iq.settled_code([70, 66, 63, 63, 63, 64, 64, 64], hold=6) == (64, 3)
    assert iq.settled_code([70, 66, 64, 64, 64, 63, 63, 63], hold=6) == (63, 3)


def test_settled_code_refuses_a_drifting_short_or_empty_trace():
    with pytest.raises(WaveformError):
        iq.settled_code([64, 80, 96, 112, 127, 127, 127, 126, 125, 124, 123, 122])
    with pytest.raises(WaveformError):
        iq.settled_code([66, 65, 64, 63, 62, 62, 62, 62, 63], hold=8)
    with pytest.raises(WaveformError):
        iq.settled_code([66, 65, 64, 63, 62, 62, 62], hold=6)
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


def test_codes_are_read_between_a_decision_and_the_next_rising_edge():
    times = iq.decision_times()
    assert len(times) == iq.DECISIONS
    for index, sample in enumerate(times):
        decision = iq.FIRST_DECISION + index * iq.T_CTRL
        assert decision + 0.5e-9 < sample < decision + iq.T_CTRL / 2
    start, stop = iq.UNTRIMMED
    assert stop - start == pytest.approx(iq.T_CTRL) and start > 6e-9 and stop < iq.FIRST_DECISION


# CODE TRACE OF A TRIM RUN
# Bits written by ngspice in a trim run of mismatch sample 5 at typ, on a 0.5 ns grid.
SAMPLE5_CODES = [48, 56, 64, 60, 56, 58, 60, 62, 61, 60, 59, 59, 59, 59, 60, 60, 60, 60, 61, 61, 61, 61, 60, 60]


def trim_columns():
    return waveform.read_wrdata(Path(__file__).resolve().parent / "cases" / "iq_trim_sample5.txt")


def trim_bits(columns):
    return [columns[f"v(iq{bit})"] for bit in reversed(range(7))]


def test_a_trim_run_gives_its_code_trace_and_settled_code():
    columns = trim_columns()
    codes = iq.code_trace(columns["time"], trim_bits(columns), VDD, iq.decision_times(24))
    assert codes == SAMPLE5_CODES
    assert iq.settled_code(codes, hold=8) == (60, 15)


def test_the_bench_reads_the_same_band_from_fewer_decisions():
    columns = trim_columns()
    codes = iq.code_trace(columns["time"], trim_bits(columns), VDD, iq.decision_times())
    assert codes == SAMPLE5_CODES[:iq.DECISIONS]
    assert iq.settled_code(codes) == (61, 15)


def test_a_trace_read_before_each_decision_lags_by_one():
    columns = trim_columns()
    before = iq.decision_times(24) - (iq.T_CTRL / 2 - 1e-9) - 1e-9
    codes = iq.code_trace(columns["time"], trim_bits(columns), VDD, before)
    assert codes == [64] + SAMPLE5_CODES[:-1]


def test_a_trace_with_a_bit_missing_or_garbled_fails():
    columns = trim_columns()
    with pytest.raises(WaveformError):
        iq.code_trace(columns["time"], trim_bits(columns)[1:], VDD, iq.decision_times())
    bits = trim_bits(columns)
    bits[0] = np.where(columns["time"] > 100e-9, 0.5 * VDD, bits[0])
    with pytest.raises(WaveformError):
        iq.code_trace(columns["time"], bits, VDD, iq.decision_times())


# CORNER AND SAMPLE RUNS
def fake_runs(monkeypatch, tmp_path, sample):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in iq.REQUIRED))
    setting = SimpleNamespace(netlist=netlist, netlist_text=netlist.read_text(), sample=sample, vdd=VDD)
    planted = []
    monkeypatch.setattr(iq.spice, "Setting", lambda: setting)
    monkeypatch.setattr(iq, "range_run", lambda setting, steps: (-13.1, 13.0, 140.0))
    monkeypatch.setattr(iq, "trim_run", lambda setting, plant: planted.append(plant) or (3.2, 45, 11, [48, 45], 1100.0))
    monkeypatch.setattr(iq, "measure_run", lambda setting, code, steps, plant: planted.append(plant) or (-0.16, 50.0, 0.017, 5e-5, 80.0))
    return planted


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_a_corner_run_carries_the_plant_and_the_range(monkeypatch, tmp_path, capsys):
    planted = fake_runs(monkeypatch, tmp_path, None)
    iq.main([])
    figures = printed(capsys)
    assert planted == [True, True]
    assert float(figures["skew_low_deg"]) == -13.1 and float(figures["skew_high_deg"]) == 13.0
    assert float(figures["planted_error_deg"]) == float(figures["phase_error_deg"]) == 0.16
    assert float(figures["skew_untrimmed_deg"]) == 3.2 and int(figures["trim_code"]) == 45
    assert "cpu_s" in figures


def test_a_sample_run_has_no_plant_range_or_planted_figure(monkeypatch, tmp_path, capsys):
    planted = fake_runs(monkeypatch, tmp_path, 3)
    iq.main([])
    figures = printed(capsys)
    assert planted == [False, False]
    assert not {"skew_low_deg", "skew_high_deg", "planted_error_deg"} & figures.keys()
    assert float(figures["phase_error_deg"]) == 0.16 and "cpu_s" in figures


def test_the_integrator_is_named_from_the_run_folder():
    # ngspice lowers the case of sim_args, so a whole path with capitals would not be found.
    lines = iq.cosim_code_lines(Path("/Work/Run_A/iq_cosim.vvp"))
    assert [line for line in lines if "sim_args" in line] == [
        '.model integrator d_cosim simulation="ivlng" sim_args=["./iq_cosim.vvp"]']
