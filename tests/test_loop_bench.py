import shutil
from pathlib import Path

import numpy as np
import pytest

from model import characterise as ch
from model import loop, spice
from model.spice import SpiceError

T_REF = 1 / loop.F_REF
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


class Folder:
    def __init__(self, path, vdd=1.2):
        self.folder, self.vdd, self.vdda = path, vdd, 2.5
        self.header, self.netlist = path / "header.spice", path / "cells.spice"
        self.netlist_text, self.standins, self.corner = "", [], "typ"


TOP_PORTS = ("vdda vdd vss ref_clk ctrl_clk bank0 bank1 bank2 bank3 bank4 bank5 icp0 icp1 icp2 icp3 iq0 iq1 iq2 iq3 "
             "iq4 iq5 iq6 cp_en preset psel0 psel1 psel2 psel3 fb iq_d above below lo_ip lo_in lo_qp lo_qn").split()


# PRESET LEVEL

@pytest.mark.parametrize("v_lock, level", [(0.587, 0), (0.645, 3), (0.556, -1), (0.5625, 0), (0.5624, -1),
                                           (0.700, 5), (0.45, -5), (0.40, -7), (0.20, -7), (0.95, 7)])
def test_preset_level_is_the_nearest_signed_step(v_lock, level):
    assert ch.preset_level(v_lock) == level


@pytest.mark.parametrize("level, selects", [(0, "0000"), (3, "1100"), (-1, "1111"), (-8, "0001"), (7, "1110")])
def test_top_deck_sets_the_signed_preset_select(tmp_path, level, selects):
    deck = ch.top_deck(Folder(tmp_path), "top", 32, 7, 0.6, 1e-9, ports=TOP_PORTS, preset_level=level)
    for bit, held in enumerate(selects):
        assert f"vpsel{bit} psel{bit}_src 0 {int(held) * 1.2}" in deck


@pytest.mark.parametrize("level", [8, -9])
def test_top_deck_refuses_a_level_outside_the_selects(tmp_path, level):
    with pytest.raises(SpiceError):
        ch.top_deck(Folder(tmp_path), "top", 32, 7, 0.6, 1e-9, ports=TOP_PORTS, preset_level=level)


def test_top_deck_runs_the_given_commands_and_keeps_one_transient(tmp_path):
    deck = ch.top_deck(Folder(tmp_path), "top", 32, 7, 0.6, 60e-9, ports=TOP_PORTS, reference="vref ref_src 0 0",
                       commands=ch.closing_commands(1.2))
    lines = deck.split("\n")
    assert lines.count("vref ref_src 0 0") == 1 and lines.count("run") == 1 and lines.count("resume") == 1
    assert lines.index("run") < lines.index("resume") < lines.index(next(x for x in lines if x.startswith("wrdata")))
    assert ch.with_step(deck, 3e-12).count(".tran ") == 1


# REFERENCE PLACED AT A STOP
# The control lines of the closed run act on a stand-in for the top: a divided clock from a
# pulse source and the run's own reference and preset sources, each through a resistor.

def stand_in(divided_start, divided_period, stop=80e-9):
    return "\n".join([
        "reference placed at a stop",
        f"vfb fb_src 0 pulse(0 1.2 {divided_start:.6e} 50p 50p {divided_period / 2 - 50e-12:.6e} {divided_period:.6e})",
        "rfb fb_src fb 100", "cfb fb 0 5f",
        f"vref ref_src 0 pulse(0 1.2 {2 * stop:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
        "rref ref_src ref_clk 50", "cref ref_clk 0 5f",
        f"vpreset preset_src 0 pwl(0 1.2 {2 * stop:.6e} 1.2 {2 * stop + 50e-12:.6e} 0)",
        "rpreset preset_src preset 1k", "cpreset preset 0 5f",
        f".tran 2p {stop:.6e} 0 3p", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        *ch.closing_commands(1.2), "wrdata waves.txt v(fb) v(ref_clk) v(preset)", ".endc", ".end"]) + "\n"


@needs_ngspice
@pytest.mark.parametrize("divided_start, divided_period", [(1.3e-9, T_REF + 6e-12), (3.2e-9, T_REF - 6e-12), (4.5e-9, T_REF)])
def test_reference_is_placed_ahead_of_the_divided_clock(tmp_path, divided_start, divided_period):
    setting = Folder(tmp_path)
    log, _ = spice.run(setting, "placed", stand_in(divided_start, divided_period))
    printed = spice.values(log)
    waves = ch.waveform.read_wrdata(tmp_path / "waves.txt")
    time = waves["time"]
    reference = ch.waveform.crossings(time, waves["v(ref_clk)"], 0.6, "rise")
    divided = ch.waveform.crossings(time, waves["v(fb)"], 0.6, "rise")
    release = ch.waveform.crossings(time, waves["v(preset)"], 0.6, "fall")

    # First reference edge just after the stop, ahead of a divided edge by the probe error
    assert ch.DIVIDED_SEEN < reference[0] < ch.DIVIDED_SEEN + divided_period + 0.3e-9
    lead = divided[np.argmin(np.abs(divided - reference[0]))] - reference[0]
    assert lead == pytest.approx(ch.PROBE_ERROR, abs=1.5e-12)

    # Preset released mid-cycle after its edges, run stopped ten cycles on
    assert release.size == 1 and reference[ch.PRESET_EDGES - 1] < release[0] < reference[ch.PRESET_EDGES]
    # The preset's 50 ps edge and its 5 ps source delay put the crossing 30 ps after its start.
    assert release[0] - reference[ch.PRESET_EDGES - 1] == pytest.approx(T_REF / 2 + 30e-12, abs=3e-12)
    assert printed["release"] == pytest.approx(release[0] - 30e-12, abs=3e-12)
    counted = reference[reference > printed["release"]]
    assert counted.size == ch.PROBE_CYCLES
    assert time[-1] == pytest.approx(counted[0] + ch.PROBE_CYCLES * T_REF, abs=2e-12)
    assert printed["finish"] == pytest.approx(time[-1], abs=1e-12)


@needs_ngspice
def test_a_divided_clock_that_never_rises_stops_the_run(tmp_path):
    with pytest.raises(SpiceError):
        spice.run(Folder(tmp_path), "quiet", stand_in(20e-9, T_REF))


# TRANSISTOR RUN

def test_transistor_run_fails_when_the_run_prints_no_release(tmp_path, monkeypatch):
    def run(setting, name, deck):
        if name.startswith("preset_"):
            return preset_runs(0.0)(setting, name, deck)
        assert "stop when time" in deck and "alter @vref[pulse]" in deck
        return "reference_start = 1.2e-08\nfinish = 6e-08\n", 0.0

    monkeypatch.setattr(ch.spice, "run", run)
    monkeypatch.setattr(ch, "top_ports", lambda text=None: list(TOP_PORTS))
    v = np.linspace(0.35, 0.8, 40)
    curve = ch.TuningCurve(v, 8.37e9 + 220e6 * (v - 0.35))
    found = {"code": 30, "calibration": ch.calibrate(curve(ch.V_PRESET), curve), "v_lock": 0.59, "k_vco": 220e6,
             "values": loop.NOMINAL, "curve": curve}
    setting = Folder(tmp_path)
    setting.netlist_text = VPRE_PORTS
    corner = ch.Corner(setting)
    with pytest.raises(SpiceError, match="release"):
        ch.transistor_run(corner, found)


# LOCK VOLTAGE AT THE RUN'S STEP

def test_trapezoidal_ratio_of_a_tank():
    # 2 atan(w h / 2) / h is the frequency that the trapezoidal rule gives a lossless tank.
    assert ch.trapezoidal_ratio(40) == pytest.approx(0.9979514, abs=2e-7)
    assert ch.trapezoidal_ratio(50) == pytest.approx(0.9986872, abs=2e-7)
    assert ch.trapezoidal_ratio(1000) == pytest.approx(1 - np.pi ** 2 / 3e6, abs=1e-9)
    with pytest.raises(ValueError):
        ch.trapezoidal_ratio(2)


def test_top_lock_voltage_rises_by_the_slower_tank():
    v = np.linspace(0.35, 0.8, 40)
    curve = ch.TuningCurve(v, ch.F_TARGET + 160e6 * (v - 0.6))
    shift = ch.F_TARGET * (1 - ch.trapezoidal_ratio(40) / ch.trapezoidal_ratio(50)) / 160e6
    assert shift == pytest.approx(0.0389, abs=2e-4)
    assert ch.top_lock_voltage(curve) == pytest.approx(0.6 + shift, abs=1e-4)
    assert ch.top_lock_voltage(curve, step=ch.STEP) == pytest.approx(0.6, abs=1e-5)


# FIGURES OF THE TEN CYCLES

def clock(edges, time, vdd=1.2, high=0.5 * T_REF, edge=20e-12):
    value = np.zeros_like(time)
    for start in edges:
        value += vdd * (np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - high) / edge + 0.5, 0, 1))
    return value


def ten_cycle_waves(late=30e-12, divided_ppm=0.0, rise_mv=10.0, step=2e-12, first=0):
    """Reference edges from 2 ns (the first `first` of them left out), preset released mid-way
    after the third, divided edges `late` at the first counted edge and `divided_ppm` fast,
    vtune rising by rise_mv over the cycles."""
    reference = 2e-9 + np.arange(14) * T_REF
    release = reference[2] + T_REF / 2
    stop = reference[3] + 10 * T_REF
    time = np.arange(0, stop + step / 2, step)
    divided = reference[3] + late + (np.arange(-3, 11)) * T_REF / (1 + divided_ppm * 1e-6)
    omega = np.pi * ch.F_TARGET
    ramp = np.clip((time - reference[3]) / (stop - reference[3]), 0, 1)
    waves = {"time": time, "v(ref_clk)": clock(reference[first:], time), "v(fb)": clock(divided, time),
             "v(xtop.cp_out)": 0.6 + 1e-3 * rise_mv * ramp, "v(xtop.xlpf.nz)": 0.6 + 1e-3 * rise_mv * ramp,
             "v(xtop.vtune)": 0.6 + 1e-3 * rise_mv * ramp,
             "v(lo_ip)": 0.6 + 0.4 * np.sin(omega * time), "v(lo_in)": 0.6 - 0.4 * np.sin(omega * time),
             "v(lo_qp)": 0.6 - 0.4 * np.cos(omega * time), "v(lo_qn)": 0.6 + 0.4 * np.cos(omega * time),
             "i(vsup_a)": np.full_like(time, -20e-3), "i(vsup_d)": np.full_like(time, -3e-3)}
    return waves, release, stop


FOUND = {"values": loop.FilterValues(2e-12, 8e3, 60e-12, 1e3, 1.4e-12), "k_vco": 160e6, "v_lock": 0.59}


@pytest.mark.parametrize("late, divided_ppm, sign", [(30e-12, 0.0, 1), (-30e-12, 0.0, -1), (30e-12, 200.0, 1),
                                                     (30e-12, -200.0, 1)])
def test_ten_cycle_figures(late, divided_ppm, sign):
    waves, release, stop = ten_cycle_waves(late, divided_ppm)
    figures = ch.transistor_figures(waves, Folder(Path(".")), FOUND, release, stop, v_lock=0.595)
    assert figures["count_error"] == 0
    assert figures["probe_error_ps"] == pytest.approx(late * 1e12, abs=0.5)
    assert figures["correction_sign"] == sign
    assert figures["correction_fc"] == pytest.approx(63.4 * 10 * 1e-3 * 1e3, rel=0.01)
    assert figures["start_ppm"] == pytest.approx(divided_ppm, abs=2.0)
    assert figures["v_release_offset_mv"] == pytest.approx(5.0, abs=0.01)
    assert figures["swing_vpp"] == pytest.approx(1.6, abs=0.01)
    assert figures["power_mw"] == pytest.approx(2.5 * 20 + 1.2 * 3, rel=1e-6)


def test_release_offset_defaults_to_the_searched_lock_voltage():
    waves, release, stop = ten_cycle_waves(rise_mv=0.0)
    figures = ch.transistor_figures(waves, Folder(Path(".")), FOUND, release, stop)
    assert figures["v_release_offset_mv"] == pytest.approx(10.0, abs=0.01)


def test_ten_cycle_figures_fail_on_a_run_stopped_early():
    waves, release, stop = ten_cycle_waves()
    kept = waves["time"] < stop - 2 * T_REF
    short = {name: wave[kept] for name, wave in waves.items()}
    with pytest.raises(ch.waveform.WaveformError):
        ch.transistor_figures(short, Folder(Path(".")), FOUND, release, stop)


def test_top_lock_voltage_follows_the_end_tangent_within_the_preset_levels():
    v = np.linspace(0.35, 0.66, 40)
    curve = ch.TuningCurve(v, ch.F_TARGET - 1e6 + 100e6 * (v - 0.65))
    assert ch.top_lock_voltage(curve) == pytest.approx(0.65 + (6.229e6 + 1e6) / 100e6, abs=5e-4)
    assert ch.preset_level(ch.top_lock_voltage(curve)) == 6
    far = ch.TuningCurve(v, ch.F_TARGET - 12e6 + 100e6 * (v - 0.65))
    with pytest.raises(ValueError):
        ch.top_lock_voltage(far)


def test_start_frequency_is_read_while_the_preset_holds():
    waves, release, stop = ten_cycle_waves(divided_ppm=300.0)
    late = ten_cycle_waves(divided_ppm=0.0)[0]
    held = waves["time"] < release
    mixed = {name: np.where(held, waves[name], late[name]) for name in waves}
    figures = ch.transistor_figures(mixed, Folder(Path(".")), FOUND, release, stop)
    assert figures["start_ppm"] == pytest.approx(300.0, abs=2.0)


def test_start_frequency_needs_the_reference_before_the_release():
    waves, release, stop = ten_cycle_waves(first=3)
    with pytest.raises(ch.waveform.WaveformError):
        ch.transistor_figures(waves, Folder(Path(".")), FOUND, release, stop)


# PRESET LEVEL HELD

VPRE_PORTS = ".subckt vpre sel0 sel1 sel2 sel3 vbn out vdd vss\n.ends\n"


def preset_runs(error, printed=True):
    """spice.run for the preset decks: vpre's output is the nominal level plus error."""
    def run(setting, name, deck):
        selects = [float(line.split()[-1]) > 0.6 for line in deck.split("\n") if line.startswith("vpsel")]
        code = sum(bit << n for n, bit in enumerate(selects))
        level = code - 16 if code >= 8 else code
        return (f"v_preset = {ch.level_voltage(level) + error:.6f}\n" if printed else "no value\n"), 0.0
    return run


@pytest.mark.parametrize("error, level", [(0.0, 1), (0.022, 0), (-0.022, 2), (0.008, 1)])
def test_held_level_is_the_nearest_output(tmp_path, monkeypatch, error, level):
    monkeypatch.setattr(ch.spice, "run", preset_runs(error))
    setting = Folder(tmp_path)
    setting.netlist_text = VPRE_PORTS
    held, output = ch.held_level(ch.Corner(setting), 0.597)
    assert held == level
    assert output == pytest.approx(ch.level_voltage(level) + error, abs=1e-6)


def test_held_level_stays_inside_the_selects(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.spice, "run", preset_runs(-0.03))
    setting = Folder(tmp_path)
    setting.netlist_text = VPRE_PORTS
    assert ch.held_level(ch.Corner(setting), 0.76) == (7, pytest.approx(0.72, abs=1e-6))


def test_held_level_fails_without_an_output(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.spice, "run", preset_runs(0.0, printed=False))
    setting = Folder(tmp_path)
    setting.netlist_text = VPRE_PORTS
    with pytest.raises(SpiceError):
        ch.held_level(ch.Corner(setting), 0.597)
