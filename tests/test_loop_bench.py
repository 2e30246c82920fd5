import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from model import blocks, loop, spice, waveform
from model.spice import SpiceError
from model.waveform import WaveformError
from tests.test_blocks import LPF_TEXT, VCO_TEXT, VPRE_TEXT, fake_setting

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
lb = importlib.util.module_from_spec(SPEC)
sys.dont_write_bytecode = True  # benches/ is no package
SPEC.loader.exec_module(lb)

T_REF = blocks.T_REF


class Folder:
    def __init__(self, path, vdd=1.2):
        self.folder, self.vdd, self.vdda = path, vdd, 2.5
        self.header, self.netlist = path / "header.spice", path / "cells.spice"
        self.netlist_text, self.standins, self.corner = "", [], "typ"


TOP_PORTS = ("vdda vdd vss ref_clk ctrl_clk bank0 bank1 bank2 bank3 bank4 bank5 icp0 icp1 icp2 icp3 iq0 iq1 iq2 iq3 "
             "iq4 iq5 iq6 cp_en preset psel0 psel1 psel2 psel3 fb iq_d above below lo_ip lo_in lo_qp lo_qn").split()


# TOP DECK

def test_filter_start_on_c2_alone_or_on_every_capacitor():
    assert lb.filter_start(0.6, "xtop.") == ".ic v(xtop.xlpf.nz)=0.600000"
    expected = ".ic v(cp_out)=0.612000 v(xlpf.nz)=0.603000 v(vtune)=0.609000"
    assert lb.filter_start(np.array([0.612, 0.603, 0.609])) == expected
    with pytest.raises(ValueError):
        lb.filter_start([0.6, 0.6])


def test_top_deck_starts_every_capacitor_with_the_preset_released(tmp_path):
    deck = lb.top_deck(Folder(tmp_path), "top", 32, 7, np.array([0.61, 0.6, 0.605]), 1e-9, cp_en_at=2e-9,
                       ports=TOP_PORTS)
    lines = deck.split("\n")
    assert ".ic v(xtop.cp_out)=0.610000 v(xtop.xlpf.nz)=0.600000 v(xtop.vtune)=0.605000" in lines
    assert "vpreset preset_src 0 0.0" in lines
    assert all(f"vpsel{bit} psel{bit}_src 0 0.0" in lines for bit in range(4))
    assert "vcp_en cp_en_src 0 pwl(0 0 2.000000e-09 0 2.050000e-09 1.2)" in lines


def test_top_deck_runs_the_given_commands_and_keeps_one_transient(tmp_path):
    deck = lb.top_deck(Folder(tmp_path), "top", 32, 7, 0.6, 60e-9, ports=TOP_PORTS, reference="vref ref_src 0 0",
                       commands=lb.closing_commands(1.2))
    lines = deck.split("\n")
    assert lines.count("vref ref_src 0 0") == 1 and lines.count("run") == 1 and lines.count("resume") == 1
    assert lines.index("run") < lines.index("resume") < lines.index(next(x for x in lines if x.startswith("wrdata")))
    assert lb.with_step(deck, 3e-12).count(".tran ") == 1


# REFERENCE PLACED AT A STOP
# The control lines of the closed run act on a stand-in for the top: a divided clock from a
# pulse source and the run's own reference and pump enable sources, each through a resistor.

def stand_in(divided_start, divided_period, stop=80e-9):
    return "\n".join([
        "reference placed at a stop",
        f"vfb fb_src 0 pulse(0 1.2 {divided_start:.6e} 50p 50p {divided_period / 2 - 50e-12:.6e} {divided_period:.6e})",
        "rfb fb_src fb 100", "cfb fb 0 5f",
        f"vref ref_src 0 pulse(0 1.2 {2 * stop:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
        "rref ref_src ref_clk 50", "cref ref_clk 0 5f",
        f"vcp_en cp_en_src 0 pwl(0 0 {2 * stop:.6e} 0 {2 * stop + 50e-12:.6e} 1.2)",
        "rcp_en cp_en_src cp_en 1k", "ccp_en cp_en 0 5f",
        f".tran 2p {stop:.6e} 0 3p", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        *lb.closing_commands(1.2), "wrdata waves.txt v(fb) v(ref_clk) v(cp_en)", ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("divided_start, divided_period", [(1.3e-9, T_REF * (1 + 100e-6)),
                                                           (3.2e-9, T_REF * (1 - 100e-6)), (4.5e-9, T_REF),
                                                           (0.3e-9, T_REF)])
def test_reference_is_placed_ahead_of_the_divided_clock(tmp_path, divided_start, divided_period):
    setting = Folder(tmp_path)
    log, _ = spice.run(setting, "placed", stand_in(divided_start, divided_period))
    printed = spice.values(log)
    waves = waveform.read_wrdata(tmp_path / "waves.txt")
    time = waves["time"]
    reference = waveform.crossings(time, waves["v(ref_clk)"], 0.6, "rise")
    divided = waveform.crossings(time, waves["v(fb)"], 0.6, "rise")
    enable = waveform.crossings(time, waves["v(cp_en)"], 0.6, "rise")

    # First reference edge just after the stop, ahead of a divided edge by the probe error
    assert lb.DIVIDED_SEEN < reference[0] < lb.DIVIDED_SEEN + T_REF + 0.3e-9
    lead = divided[np.argmin(np.abs(divided - reference[0]))] - reference[0]
    assert lead == pytest.approx(lb.PROBE_ERROR, abs=2e-12)

    # Pump enabled mid-cycle after the quiet edges, run stopped ten cycles on
    assert enable.size == 1 and reference[lb.QUIET_EDGES - 1] < enable[0] < reference[lb.QUIET_EDGES]
    # The enable's 50 ps edge and its 5 ps source delay put the crossing 30 ps after its start.
    assert enable[0] - reference[lb.QUIET_EDGES - 1] == pytest.approx(T_REF / 2 + 30e-12, abs=3e-12)
    assert printed["enable"] == pytest.approx(enable[0] - 30e-12, abs=3e-12)
    counted = reference[reference > printed["enable"]]
    assert counted.size == lb.PROBE_CYCLES
    assert time[-1] == pytest.approx(counted[0] + lb.PROBE_CYCLES * T_REF, abs=2e-12)
    assert printed["finish"] == pytest.approx(time[-1], abs=1e-12)


def test_a_divided_clock_that_never_rises_stops_the_run(tmp_path):
    with pytest.raises(SpiceError):
        spice.run(Folder(tmp_path), "quiet", stand_in(20e-9, T_REF))


# TRANSISTOR RUN

def transistor_found():
    v = np.linspace(0.35, 0.8, 40)
    curve = blocks.TuningCurve(v, 8.37e9 + 220e6 * (v - 0.35))
    return {"code": 30, "calibration": blocks.calibrate(curve(blocks.V_PRESET), curve),
            "v_lock": curve.voltage(lb.F_TARGET), "k_vco": 220e6, "values": loop.NOMINAL, "curve": curve}


def tank_at(frequency, step=1e-12, early=None):
    """A fake ngspice run of the held oscillator that writes a tank wave at one frequency over
    the deck's span, or at `early` before the held window."""
    def run(setting, name, deck):
        span = float(next(line for line in deck.split("\n") if line.startswith(".tran")).split()[2])
        time = np.arange(0, span, step)
        f = np.where(time < lb.HELD_WINDOW[0], frequency if early is None else early, frequency)
        tank = np.sin(2 * np.pi * np.cumsum(f) * step)
        rows = "\n".join(f"{t:.6e} {x:.6e} 0" for t, x in zip(time, tank))
        (setting.folder / "waves.txt").write_text(" time v(tank_p) v(tank_n)\n" + rows + "\n")
        return "", 0.0
    return run


def test_transistor_run_starts_from_the_end_state_moved_to_the_top_lock_voltage(tmp_path, monkeypatch):
    found = transistor_found()
    ratio = lb.trapezoidal_ratio(40) / lb.trapezoidal_ratio(50)
    v_held = lb.top_lock_voltage(found["curve"])
    assert v_held - found["v_lock"] == pytest.approx(737e-6 * lb.F_TARGET / 220e6, rel=0.01)

    # The top runs 330 MHz/V from its point at the searched lock voltage, not the curve's 220.
    f_held = lb.F_TARGET * ratio + 330e6 * (v_held - found["v_lock"])
    shift = lb.F_TARGET * (1 - ratio) / 330e6
    decks = {}

    def run(setting, name, deck):
        decks[name] = deck
        if name.startswith("top_held"):
            return tank_at(f_held)(setting, name, deck)
        return "reference_start = 1.2e-08\nfinish = 6e-08\n", 0.0

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(lb, "top_ports", lambda text=None: list(TOP_PORTS))
    with pytest.raises(SpiceError, match="enable"):
        lb.transistor_run(blocks.Corner(Folder(tmp_path)), found, np.array([0.612, 0.603, 0.609]))
    assert f".tran {lb.TOP_STEP:.4e} " in decks["top_held_30"] and f"vtune tune_src 0 {v_held}" in decks["top_held_30"]
    expected = ".ic " + " ".join(f"v(xtop.{node})={v + shift:.6f}" for node, v in
                                 (("cp_out", 0.612), ("xlpf.nz", 0.603), ("vtune", 0.609)))
    assert expected in decks["transistor"].split("\n")
    assert "stop when time" in decks["transistor"] and "alter @vcp_en[pwl]" in decks["transistor"]


@pytest.mark.parametrize("early", [None, 8.452e9, 8.444e9])
def test_held_run_reads_the_oscillator_in_its_window(tmp_path, monkeypatch, early):
    monkeypatch.setattr(spice, "run", tank_at(8.4485e9, early=early))
    assert lb.held_frequency(blocks.Corner(Folder(tmp_path)), 30, 0.63) == pytest.approx(8.4485e9, rel=3e-6)


@pytest.mark.parametrize("text", [None, " time v(tank_p) v(tank_n)\n 0 0.1 0\n 1e-12 x 0\n"])
def test_held_run_fails_without_its_waves(tmp_path, monkeypatch, text):
    def run(setting, name, deck):
        if text is not None:
            (setting.folder / "waves.txt").write_text(text)
        return "", 0.0

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(WaveformError):
        lb.held_frequency(blocks.Corner(Folder(tmp_path)), 30, 0.63)


@pytest.mark.parametrize("slope", [110e6, 160e6, 330e6])
def test_secant_lock_voltage_of_a_straight_tuning_line(slope):
    ratio = 0.99926
    g_lock = lb.F_TARGET * ratio
    for v_held in (0.64, 0.70):
        v_top = lb.secant_lock_voltage(0.6, v_held, g_lock + slope * (v_held - 0.6), ratio)
        assert v_top == pytest.approx(0.6 + lb.F_TARGET * (1 - ratio) / slope, abs=1e-9)


@pytest.mark.parametrize("f_held", [8.448e9 * 0.99926, 8.448e9 * 0.99926 - 1e6])
def test_secant_lock_voltage_refuses_a_flat_or_falling_oscillator(f_held):
    with pytest.raises(ValueError):
        lb.secant_lock_voltage(0.6, 0.64, f_held, 0.99926)


# END STATE OF THE SETTLING RUN

def test_end_state_is_the_mean_over_the_last_whole_periods():
    step = 1e-12
    time = np.arange(0, 40 * T_REF, step)
    edges = 1e-9 + np.arange(39) * T_REF
    start = edges[-9]
    ramp = np.clip((time - start) / (edges[-1] - start), 0, 1)
    sawtooth = np.mod(time - edges[0], T_REF) / T_REF
    waves = {"time": time, "v(ref_clk)": clock(edges, time), "v(cp_out)": 0.61 + 0.008 * ramp - 0.002 * sawtooth,
             "v(xlpf.nz)": np.full_like(time, 0.603), "v(vtune)": 0.609 - 0.004 * ramp}
    assert lb.end_state(waves, 1.2) == pytest.approx([0.61 + 0.004 - 0.001, 0.603, 0.609 - 0.002], abs=2e-6)


def test_end_state_needs_the_edges():
    time = np.arange(0, 10 * T_REF, 2e-12)
    waves = {"time": time, "v(ref_clk)": clock(1e-9 + np.arange(8) * T_REF, time),
             "v(cp_out)": time * 0, "v(xlpf.nz)": time * 0, "v(vtune)": time * 0}
    with pytest.raises(WaveformError):
        lb.end_state(waves, 1.2)


# LOCK VOLTAGE AT THE RUN'S STEP

def test_trapezoidal_ratio_of_a_tank():
    # 2 atan(w h / 2) / h is the frequency that the trapezoidal rule gives a lossless tank.
    assert lb.trapezoidal_ratio(40) == pytest.approx(0.9979514, abs=2e-7)
    assert lb.trapezoidal_ratio(50) == pytest.approx(0.9986872, abs=2e-7)
    assert lb.trapezoidal_ratio(1000) == pytest.approx(1 - np.pi ** 2 / 3e6, abs=1e-9)
    with pytest.raises(ValueError):
        lb.trapezoidal_ratio(2)


def test_top_lock_voltage_rises_by_the_slower_tank():
    v = np.linspace(0.35, 0.8, 40)
    curve = blocks.TuningCurve(v, blocks.F_TARGET + 160e6 * (v - 0.6))
    shift = blocks.F_TARGET * (1 - lb.trapezoidal_ratio(40) / lb.trapezoidal_ratio(50)) / 160e6
    assert shift == pytest.approx(0.0389, abs=2e-4)
    assert lb.top_lock_voltage(curve) == pytest.approx(0.6 + shift, abs=1e-4)
    assert lb.top_lock_voltage(curve, step=blocks.STEP) == pytest.approx(0.6, abs=1e-5)


# FIGURES OF THE TEN CYCLES

def ten_cycle_waves(late=30e-12, divided_ppm=0.0, rise_mv=10.0, step=2e-12, first=0):
    """Reference edges from 10 ns (the first `first` of them left out), pump enabled mid-way after
    the quiet edges, divided edges from 2.4 ns, `late` at the first counted edge and `divided_ppm`
    fast, vtune rising by rise_mv over the counted cycles."""
    reference = 10e-9 + np.arange(lb.QUIET_EDGES + 11) * T_REF
    enable = reference[lb.QUIET_EDGES - 1] + T_REF / 2
    counted = reference[lb.QUIET_EDGES]
    stop = counted + 10 * T_REF
    time = np.arange(0, stop + step / 2, step)
    divided = counted + late + np.arange(-4, 11) * T_REF / (1 + divided_ppm * 1e-6)
    omega = np.pi * blocks.F_TARGET
    ramp = np.clip((time - counted) / (stop - counted), 0, 1)
    waves = {"time": time, "v(ref_clk)": clock(reference[first:], time), "v(fb)": clock(divided, time),
             "v(xtop.cp_out)": 0.6 + 1e-3 * rise_mv * ramp, "v(xtop.xlpf.nz)": 0.6 + 1e-3 * rise_mv * ramp,
             "v(xtop.vtune)": 0.6 + 1e-3 * rise_mv * ramp,
             "v(lo_ip)": 0.6 + 0.4 * np.sin(omega * time), "v(lo_in)": 0.6 - 0.4 * np.sin(omega * time),
             "v(lo_qp)": 0.6 - 0.4 * np.cos(omega * time), "v(lo_qn)": 0.6 + 0.4 * np.cos(omega * time),
             "i(vsup_a)": np.full_like(time, -20e-3), "i(vsup_d)": np.full_like(time, -3e-3)}
    return waves, enable, stop


FOUND = {"values": loop.FilterValues(2e-12, 8e3, 60e-12, 1e3, 1.4e-12), "k_vco": 160e6, "v_lock": 0.59}


@pytest.mark.parametrize("late, divided_ppm, sign", [(30e-12, 0.0, 1), (-30e-12, 0.0, -1), (30e-12, 200.0, 1),
                                                     (30e-12, -200.0, 1)])
def test_ten_cycle_figures(late, divided_ppm, sign):
    waves, enable, stop = ten_cycle_waves(late, divided_ppm)
    figures = lb.transistor_figures(waves, Folder(Path(".")), FOUND, enable, stop, 0.595)
    assert figures["count_error"] == 0
    assert figures["probe_error_ps"] == pytest.approx(late * 1e12, abs=0.5)
    assert figures["correction_sign"] == sign
    assert figures["correction_fc"] == pytest.approx(63.4 * 10 * 1e-3 * 1e3, rel=0.01)
    assert figures["start_ppm"] == pytest.approx(divided_ppm, abs=2.0)
    assert figures["enable_offset_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["swing_vpp"] == pytest.approx(1.6, abs=0.01)
    assert figures["power_mw"] == pytest.approx(2.5 * 20 + 1.2 * 3, rel=1e-6)


def test_ten_cycle_figures_fail_on_a_run_stopped_early():
    waves, enable, stop = ten_cycle_waves()
    kept = waves["time"] < stop - 2 * T_REF
    short = {name: wave[kept] for name, wave in waves.items()}
    with pytest.raises(waveform.WaveformError):
        lb.transistor_figures(short, Folder(Path(".")), FOUND, enable, stop, 0.595)


def test_top_lock_voltage_follows_the_end_tangent_inside_the_window():
    v = np.linspace(0.35, 0.66, 40)
    curve = blocks.TuningCurve(v, blocks.F_TARGET - 1e6 + 100e6 * (v - 0.65))
    assert lb.top_lock_voltage(curve) == pytest.approx(0.65 + (6.229e6 + 1e6) / 100e6, abs=5e-4)
    far = blocks.TuningCurve(v, blocks.F_TARGET - 12e6 + 100e6 * (v - 0.65))
    with pytest.raises(ValueError):
        lb.top_lock_voltage(far)


@pytest.mark.parametrize("before, after", [(300.0, 0.0), (-80.0, 40.0)])
def test_start_frequency_is_read_before_the_pump_is_enabled(before, after):
    waves, enable, stop = ten_cycle_waves(divided_ppm=before)
    late = ten_cycle_waves(divided_ppm=after)[0]
    held = waves["time"] < enable
    mixed = {name: np.where(held, waves[name], late[name]) for name in waves}
    figures = lb.transistor_figures(mixed, Folder(Path(".")), FOUND, enable, stop, 0.595)
    assert figures["start_ppm"] == pytest.approx(before, abs=2.0)


def test_ten_cycle_figures_need_a_reference_edge_before_the_enable():
    waves, enable, stop = ten_cycle_waves(first=lb.QUIET_EDGES)
    with pytest.raises(waveform.WaveformError):
        lb.transistor_figures(waves, Folder(Path(".")), FOUND, enable, stop, 0.595)


def test_start_frequency_needs_two_divided_edges_before_the_enable():
    waves, enable, stop = ten_cycle_waves()
    waves["v(fb)"] = np.where(waves["time"] < enable - 0.6 * T_REF, 0.0, waves["v(fb)"])
    with pytest.raises(waveform.WaveformError):
        lb.transistor_figures(waves, Folder(Path(".")), FOUND, enable, stop, 0.595)


# CLOSED LOOP FIGURES

def lock_figures(waves, vdd, span):
    return lb.settling_figures(waves, vdd) | lb.pin_figures(waves, span)


def clock(edges, time, vdd=1.2, high=0.5 * T_REF, edge=20e-12):
    """A clock wave on `time` rising at each edge time, crossing vdd / 2 at the edge."""
    value = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - high) / edge + 0.5, 0, 1)
        value += vdd * (rise - fall)
    return value


def closed_run(fb_error_ppm=0.0, drift=0.0, cycles=100, last_error_ppm=0.0, step=5e-12):
    """ref exact; fb with a frequency error in the fifth of the last eight windows (or the last) and a phase drift."""
    time = np.arange(0, (cycles + 1) * T_REF, step)
    ref = np.arange(1, cycles) * T_REF
    periods = np.full(cycles - 2, T_REF)
    periods[66:74] /= 1 + fb_error_ppm * 1e-6
    periods[-8:] /= 1 + last_error_ppm * 1e-6
    fb = T_REF + 10e-12 + np.concatenate([[0.0], np.cumsum(periods)])
    fb = fb + drift * np.clip((fb - fb[-65]) / (fb[-1] - fb[-65]), 0, 1)
    omega = 2 * np.pi * blocks.F_TARGET / 2
    waves = {"time": time, "v(ref_clk)": clock(ref, time), "v(fb)": clock(fb, time),
             "v(lo_ip)": 0.6 + 0.35 * np.sin(omega * time), "v(lo_in)": 0.6 - 0.35 * np.sin(omega * time),
             "v(lo_qp)": 0.6 - 0.35 * np.cos(omega * time), "v(lo_qn)": 0.6 + 0.35 * np.cos(omega * time)}
    return waves, time[-1]


def test_lock_is_read_on_the_divided_clock():
    waves, span = closed_run(fb_error_ppm=80.0)
    figures = lock_figures(waves, 1.2, span)
    assert figures["lock_ppm"] == pytest.approx(80.0, rel=0.05)


def test_lock_sees_the_last_window():
    waves, span = closed_run(last_error_ppm=-60.0)
    assert lock_figures(waves, 1.2, span)["lock_ppm"] == pytest.approx(60.0, rel=0.05)


def test_phase_drift_has_its_size_and_sign():
    waves, span = closed_run(drift=3e-12)
    assert lock_figures(waves, 1.2, span)["phase_drift_ps"] == pytest.approx(3.0, rel=0.05)
    reference = np.arange(80) * T_REF
    assert lb.phase_drift(reference, reference + 5e-12 + np.linspace(0, -2e-12, 80)) == pytest.approx(
        -2e-12 * 64 / 79, rel=1e-6)
    assert lb.phase_drift(reference, reference + 76e-12) == pytest.approx(0.0, abs=1e-18)


def test_phase_drift_looks_at_the_last_64_cycles_only():
    reference = np.arange(100) * T_REF
    divided = reference + np.where(np.arange(100) < 30, np.arange(100) * 1e-12, 29e-12)
    assert lb.phase_drift(reference, divided) == pytest.approx(0.0, abs=1e-18)


def test_swing_skew_and_duty_of_the_pins():
    waves, span = closed_run()
    figures = lock_figures(waves, 1.2, span)
    assert figures["swing_vpp"] == pytest.approx(1.4, rel=1e-3)
    assert figures["lo_skew_deg"] == pytest.approx(0.0, abs=0.1)
    assert figures["lo_duty_pct"] == pytest.approx(50.0, abs=0.1)


def test_lock_figures_fail_on_a_divider_that_stopped():
    waves, span = closed_run()
    waves["v(fb)"] = np.where(waves["time"] < 40 * T_REF, waves["v(fb)"], 0.0)
    with pytest.raises(WaveformError):
        lock_figures(waves, 1.2, span)


# MODEL AGREEMENT

def transistor_like(start, curve, i_cp, q_offset, values):
    """A 'transistor' run made by the event model from the anchor, sampled 20 ps before each edge."""
    v_tune = start.v_close[2]
    _, _, v = loop.settle(start.v_close, start.start_error, i_cp, curve.slope(v_tune), v_tune, start.enabled.size,
                          vco=lambda x: start.f_close + curve(x) - curve(v_tune), q_offset=q_offset, values=values)
    time = np.column_stack([start.enabled - 30e-12, start.enabled - 10e-12]).ravel()
    return {"time": time, "v(xtop.vtune)": np.repeat(v, 2)}


def agreement_case(q_offset):
    v = np.linspace(0.4, 0.75, 30)
    curve = blocks.TuningCurve(v, 8.34e9 + 190e6 * (v - 0.4) - 60e6 * (v - 0.4) ** 2)
    start = lb.Anchor(8.447e9, np.array([0.6, 0.601, 0.6]), 95e-12, np.arange(120) * T_REF)
    return start, curve, transistor_like(start, curve, 500e-6, q_offset, loop.NOMINAL)


def test_model_starts_from_the_anchor_with_the_offset_charge():
    start, curve, waves = agreement_case(25e-15)
    _, _, error = lb.model_agreement(waves, start, curve, 500e-6, 500e-6, 25e-15, loop.NOMINAL)
    assert error < 0.5


@pytest.mark.parametrize("wrong", [-25e-15, 50e-15])
def test_a_wrong_offset_charge_shows_in_the_agreement(wrong):
    start, curve, waves = agreement_case(25e-15)
    _, _, error = lb.model_agreement(waves, start, curve, 500e-6, 500e-6, wrong, loop.NOMINAL)
    assert error > 20


def test_offset_charge_lands_on_the_filter_with_its_sign():
    # No gain and no phase error: the only charge is the offset, 30 fC a cycle. After 399
    # cycles the filter holds 399 q, and the steady current q / T through R2 lifts vtune
    # above the mean by R2 C2^2 / C^2 of it.
    c1, r2, c2, _, c3 = loop.NOMINAL
    total = c1 + c2 + c3
    _, _, v = loop.settle(0.6, 0.0, 500e-6, 0.0, 0.6, 400, vco=lambda x: blocks.F_TARGET, q_offset=30e-15)
    expected = 0.6 + 399 * 30e-15 / total + 30e-15 / T_REF * r2 * (c2 / total) ** 2
    assert v[-1] == pytest.approx(expected, abs=0.01)


# COUNT AND CORRECTION OF THE TRANSISTOR RUN

def ten_cycles(late=30e-12):
    reference = 40e-9 + np.arange(12) * T_REF
    return reference, reference + late


@pytest.mark.parametrize("late", [30e-12, -30e-12])
def test_count_is_right_with_one_divided_edge_a_cycle(late):
    reference, divided = ten_cycles(late)
    assert lb.count_error(reference, divided) == 0


def test_count_sees_a_missed_edge():
    reference, divided = ten_cycles()
    assert lb.count_error(reference, np.delete(divided, 4)) == -1


def test_count_sees_an_extra_edge():
    reference, divided = ten_cycles()
    assert lb.count_error(reference, np.sort(np.append(divided, reference[6] + 0.3 * T_REF))) == 1


def test_count_looks_at_the_first_ten_cycles_only():
    reference, divided = ten_cycles()
    assert lb.count_error(reference, np.delete(divided, 11)) == 0
    assert lb.count_error(reference, np.delete(divided, 9)) == -1


def test_count_fails_on_a_short_run():
    reference, divided = ten_cycles()
    with pytest.raises(WaveformError):
        lb.count_error(reference[:9], divided)
    with pytest.raises(WaveformError):
        lb.count_error(reference, divided, end=reference[9])


@pytest.mark.parametrize("charge, late, gain, sign", [
    (12e-15, 30e-12, 170e6, 1), (-12e-15, -30e-12, 170e6, 1),
    (-12e-15, 30e-12, 170e6, -1), (12e-15, -30e-12, 170e6, -1),
    (-12e-15, 30e-12, -170e6, 1), (0.0, 30e-12, 170e6, -1)])
def test_correction_sign_in_both_orders(charge, late, gain, sign):
    assert lb.correction_sign(charge, late, gain) == sign


def test_correction_needs_a_phase_error():
    with pytest.raises(ValueError):
        lb.correction_sign(12e-15, 0.0, 170e6)


def test_filter_charge_sums_each_capacitor():
    time = np.linspace(0, 10e-9, 101)
    ramp = time / time[-1]
    waves = {"time": time, "c1": 0.6 + 0.010 * ramp, "c2": 0.6 + 0.002 * ramp, "c3": 0.6 - 0.001 * ramp}
    values = loop.FilterValues(1.5e-12, 8e3, 60e-12, 1e3, 1e-12)
    expected = 1.5e-12 * 0.010 + 60e-12 * 0.002 - 1e-12 * 0.001
    assert lb.filter_charge(waves, values, 0.0, 10e-9, ("c1", "c2", "c3")) == pytest.approx(expected, rel=1e-9)
    assert lb.filter_charge(waves, values, 0.0, 5e-9, ("c1", "c2", "c3")) == pytest.approx(expected / 2, rel=1e-9)
    with pytest.raises(WaveformError):
        lb.filter_charge(waves, values, 0.0, 11e-9, ("c1", "c2", "c3"))


# SETTLING RUN

def test_with_step_sets_both_steps_of_the_transient():
    deck = "title\nr1 a 0 1k\n.tran 2.3674e-12 6.5e-08 0 2.3674e-12\n.end\n"
    stepped = lb.with_step(deck, 2.9593e-12)
    assert ".tran 2.9593e-12 6.5e-08 0 2.9593e-12" in stepped
    assert stepped.replace(".tran 2.9593e-12 6.5e-08 0 2.9593e-12", "") == deck.replace(
        ".tran 2.3674e-12 6.5e-08 0 2.3674e-12", "")


@pytest.mark.parametrize("deck", ["title\n.end\n", "title\n.tran 1p 1n\n.end\n",
                                  "title\n.tran 1p 1n 0 1p\n.tran 1p 1n 0 1p\n.end\n"])
def test_with_step_refuses_a_deck_without_one_full_transient(deck):
    with pytest.raises(SpiceError):
        lb.with_step(deck, 3e-12)


def settling_found():
    v = np.linspace(0.35, 0.8, 40)
    curve = blocks.TuningCurve(v, 8.37e9 + 220e6 * (v - 0.35) - 60e6 * (v - 0.35) ** 2)
    calibration = blocks.calibrate(curve(blocks.V_PRESET), curve)
    return {"values": loop.NOMINAL, "code": 33, "curve": curve, "calibration": calibration,
            "v_lock": curve.voltage(blocks.F_TARGET), "k_vco": 170e6, "i_up": 500e-6, "i_dn": 500e-6}


def test_settling_deck_carries_the_fitted_curve(tmp_path):
    found = settling_found()
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VCO_TEXT + VPRE_TEXT
    deck = lb.settling_deck(setting, found, 120e-15, 100e-9, 1e-9)
    source = next(line for line in deck.split("\n") if line.startswith("bphase"))
    expression = source.split("i = ", 1)[1]
    for v in (0.3, 0.45, 0.6, 0.75, 0.85):
        value = eval(expression.replace("v(varactor)", repr(v)), {"min": min, "max": max})
        assert value == pytest.approx(1e-12 * (found["curve"](v) / 32 - loop.F_REF), abs=1e-12 * 1e3)
    assert "xr7_port vtune varactor 0 rppd w=0.5u l=19u" in deck
    assert "c_port varactor 0 1.200000e-13" in deck
    assert f"v(xlpf.nz)={found['v_lock']:.6f}" in deck
    code = found["calibration"].pump_code
    for n, level in enumerate(blocks.bits(code, 4)):
        assert f"vicp{n} icp{n}_src 0 {level * 1.2}" in deck
    assert "xpfd ref_clk fb up dn vdd 0 pfd" in deck
    assert "xvpre psel0 psel1 psel2 psel3 vbn vpre vdd 0 vpre" in deck


def test_settling_deck_needs_the_tuning_port_resistor(tmp_path):
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT + VCO_TEXT.replace("xr7 vtune channel", "xr7 vtune other")
    with pytest.raises(SpiceError):
        lb.settling_deck(setting, settling_found(), 120e-15, 100e-9, 1e-9)


@pytest.mark.parametrize("text", [None, " time v(fb)\n 0 0\n 1e-12 x\n"])
def test_settling_run_fails_without_its_waves(tmp_path, monkeypatch, text):
    def run(setting, name, deck):
        if name == "tuning_port":
            return "c_port = 1.2e-13\n", 0.0
        if text is not None:
            (setting.folder / "waves.txt").write_text(text)
        return "", 0.0

    monkeypatch.setattr(spice, "run", run)
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VCO_TEXT + VPRE_TEXT
    with pytest.raises(WaveformError):
        lb.settling_run(blocks.Corner(setting), settling_found(), 0.0, 100e-9)


TOP_TWO = """.subckt mahiq_top vdda vdd vss ref_clk ctrl_clk bank0 bank1 bank2 bank3 bank4 bank5
+ icp0 icp1 icp2 icp3 iq0 iq1 iq2 iq3 iq4 iq5 iq6 cp_en preset psel0 psel1
+ fb iq_d above below lo_ip lo_in lo_qp lo_qn
xbias vbn iref vdda vdd vss bias
.ends
"""


@pytest.mark.parametrize("bits", [2, 4])
def test_top_deck_holds_every_preset_select_bit_low(tmp_path, bits):
    text = TOP_TWO.replace("psel0 psel1", " ".join(f"psel{n}" for n in range(bits)))
    ports = lb.top_ports(text)
    assert ports[:3] == ["vdda", "vdd", "vss"] and ports[-1] == "lo_qn"
    deck = lb.top_deck(fake_setting(tmp_path), "top", 32, 7, 0.6, 1e-9, ports=ports)
    xtop = next(line for line in deck.split("\n") if line.startswith("xtop"))
    assert xtop.split()[1:4] == ["vdda", "vdd", "0"]
    assert len(xtop.split()) == len(ports) + 2
    for n in range(bits):
        assert f"vpsel{n} psel{n}_src 0 0" in deck
    assert "vicp0 icp0_src 0 1.2" in deck and "vicp3 icp3_src 0 0" in deck


def test_loop_bench_fails_on_a_failed_deck_and_still_reports_its_cpu(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text(LPF_TEXT)
    environment = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                   "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.14", "SIGNOFF_VDDA": "2.375"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))

    def run(setting, name, deck):
        raise SpiceError(f"ngspice exited 1 on {name}")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr("sys.argv", ["loop.py"])
    assert lb.main() == 1
    captured = capsys.readouterr()
    figures = [line for line in captured.out.split("\n") if " = " in line]
    assert len(figures) == 1 and figures[0].startswith("cpu_s = ")
    assert "error: ngspice exited 1 on filter" in captured.err


def test_loop_bench_fails_outside_signoff_without_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["loop.py"])
    assert lb.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
