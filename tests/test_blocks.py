import math
from types import SimpleNamespace

import numpy as np
import pytest

from model import blocks, loop, spice
from model.spice import SpiceError
from model.waveform import WaveformError

COUNT = blocks.COUNT_HZ


# SEARCH

def linear_bank(f_zero, step):
    return lambda code: f_zero - step * code


def test_search_keeps_a_bit_while_the_frequency_is_still_high():
    # 9.1 GHz at code 0 and 20 MHz a code: 32 is 12 MHz high, 33 is 8 MHz low
    assert blocks.search(linear_bank(9.1e9, 20e6)) == 33


def test_search_takes_k_when_it_is_nearer():
    # 32 is 4 MHz high, 33 is 16 MHz low
    assert blocks.search(linear_bank(9.092e9, 20e6)) == 32


def test_search_follows_an_uneven_bank():
    table = {code: 9.3e9 - 25e6 * code - (40e6 if code >= 16 else 0.0) for code in range(64)}
    expected = min(range(64), key=lambda code: abs(table[code] - blocks.F_TARGET))
    assert blocks.search(table.__getitem__) == expected == 32


def test_search_measures_only_the_trials_and_k_plus_1():
    seen = []

    def bank(code):
        seen.append(code)
        return 9.1e9 - 20e6 * code

    blocks.search(bank)
    assert seen == [32, 48, 40, 36, 34, 33, 33, 32]


# GAIN CALIBRATION

def test_count_truncates_as_a_counter_does():
    assert blocks.count(COUNT * (1 - 1e-9), 16384) == 16383
    assert blocks.count(COUNT * (1 + 0.9 / 16384), 16384) == 16384
    assert blocks.count(blocks.F_TARGET + 2.3 * COUNT / 65536, 65536) == 65538


def linear_tuning(k_vco, v_lock):
    return lambda v: blocks.F_TARGET + k_vco * (v - v_lock)


def test_calibration_with_quantised_counts():
    # 10.3 counts high at the preset: e = 10, v_est = 0.575 - 10 * 0.5156 / 170 = 0.5447 V, level -1
    f_preset = blocks.F_TARGET + 10.3 * COUNT / 16384
    result = blocks.calibrate(f_preset, linear_tuning(150e6, 0.5447))
    assert result.error == 10
    assert result.v_estimate == pytest.approx(0.575 - 10 * 0.515625e6 / 170e6)
    assert result.centre == -1
    assert (result.v_low, result.v_high) == pytest.approx((0.5, 0.6))
    assert result.count_high - result.count_low in (116, 117)  # 15 MHz over 0.12891 MHz a count
    assert result.k_measured == pytest.approx(150e6, abs=1.3e6)
    # (170 MHz/V 500 uA / 150 MHz/V - 150 uA) / 50 uA = 8.33
    assert result.pump_code == 8
    assert not result.failed


def test_calibration_uses_the_counts_and_not_the_exact_gain():
    # 116.4 counts over the span is 150.05 MHz/V exactly, but the counters see 116 or 117
    tuning = linear_tuning(116.4 * COUNT / 65536 / 0.1, 0.575)
    result = blocks.calibrate(blocks.F_TARGET, tuning)
    assert result.count_high - result.count_low in (116, 117)
    assert result.k_measured == pytest.approx((result.count_high - result.count_low) * COUNT / 65536 / 0.1, rel=1e-12)
    assert result.k_measured != pytest.approx(116.4 * COUNT / 65536 / 0.1, rel=1e-3)


def test_calibration_centre_follows_the_sign_of_the_error():
    low = blocks.calibrate(blocks.F_TARGET + 20.5 * COUNT / 16384, linear_tuning(170e6, 0.5))
    high = blocks.calibrate(blocks.F_TARGET - 19.5 * COUNT / 16384, linear_tuning(170e6, 0.65))
    assert (low.error, low.centre) == (20, -2)
    assert (high.error, high.centre) == (-20, 2)


def test_calibration_clips_the_centre_level():
    far = blocks.calibrate(blocks.F_TARGET - 3.9 * COUNT / 2048, linear_tuning(170e6, 0.7))
    assert far.centre == 3
    assert (far.v_low, far.v_high) == pytest.approx((0.6, 0.7))


@pytest.mark.parametrize("k_vco, code", [(70e6, 15), (1000e6, 0), (400e6, 1), (170e6, 7), (100e6, 14)])
def test_calibration_clips_and_rounds_the_pump_code(k_vco, code):
    assert blocks.calibrate(blocks.F_TARGET, linear_tuning(k_vco, 0.575)).pump_code == code


def test_calibration_fails_on_a_large_residual_and_keeps_the_reset_code():
    result = blocks.calibrate(blocks.F_TARGET + 5.2 * COUNT / 2048, linear_tuning(100e6, 0.5))
    assert result.residual == 5
    assert result.failed
    assert result.pump_code == blocks.ICP_RESET


def test_falling_counts_ask_for_the_most_current():
    assert blocks.calibrate(blocks.F_TARGET, linear_tuning(-50e6, 0.575)).pump_code == 15


# TUNING CURVE

def test_tuning_curve_gives_the_slope_and_the_inverse():
    v = np.linspace(0.4, 0.75, 40)
    f = 8.3e9 + 200e6 * (v - 0.4) - 120e6 * (v - 0.4) ** 2
    curve = blocks.TuningCurve(v, f)
    assert curve.slope(0.6) == pytest.approx(200e6 - 240e6 * 0.2, rel=1e-6)
    assert curve.voltage(curve(0.61)) == pytest.approx(0.61, abs=1e-9)
    with pytest.raises(ValueError):
        curve.voltage(9e9)


def test_tuning_curve_goes_on_along_its_end_tangents():
    v = np.linspace(0.4, 0.75, 40)
    curve = blocks.TuningCurve(v, 8.3e9 + 200e6 * (v - 0.4) - 120e6 * (v - 0.4) ** 2)
    assert curve(1.0) == pytest.approx(curve(0.75) + curve.slope(0.75) * 0.25, rel=1e-12)
    assert curve(0.0) == pytest.approx(curve(0.4) - 200e6 * 0.4, rel=1e-9)
    assert curve.slope(1.2) == pytest.approx(curve.slope(0.75))


def test_tuning_curve_needs_points():
    with pytest.raises(ValueError):
        blocks.TuningCurve([0.4, 0.5, 0.6], [1, 2, 3])


def test_curve_points_follow_a_ramp():
    step = 1e-12
    time = np.arange(0, 12e-9, step)
    bias = 0.4 + 0.35 * time / 12e-9
    frequency = 8.3e9 + 170e6 * (bias - 0.4)
    tank = np.sin(2 * np.pi * np.cumsum(frequency) * step)
    v, f = blocks.curve_points(time, tank, bias, after=1e-9)
    assert f == pytest.approx(8.3e9 + 170e6 * (v - 0.4), abs=0.3e6)
    assert v[0] < 0.45 and v[-1] > 0.7


VCO_TEXT = """.subckt vco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda vss
xm1 channel gate_low_p channel vss sg13_lv_nmos w=8.28u l=0.5u ng=3 rfmode=1
xm2 channel gate_low_n channel vss sg13_lv_nmos w=8.28u l=0.5u ng=3 rfmode=1
xm3 channel gate_high_p channel vss sg13_lv_nmos w=7u l=0.5u ng=3 rfmode=1
xm4 channel gate_high_n channel vss sg13_lv_nmos w=7u l=0.5u ng=3 rfmode=1
xr7 vtune channel vss rppd w=0.5u l=19u
xr8 replica_low gate_low_p vss rppd w=0.5u l=9.5u
xr9 replica_low gate_low_n vss rppd w=0.5u l=9.5u
xr10 replica_high gate_high_p vss rppd w=0.5u l=9.5u
xr11 gate_high_n replica_high vss rppd w=0.5u l=9.5u
xmb0 bank0_p bank0 bank0_n vss sg13_lv_nmos w=4u l=0.13u ng=1
.ends
"""


def test_varactor_nodes_come_from_the_vco_by_replica():
    assert blocks.varactor_nodes(VCO_TEXT) == ("channel", [["gate_high_n", "gate_high_p"], ["gate_low_n", "gate_low_p"]])
    one = VCO_TEXT.replace("replica_high", "replica_low")
    assert blocks.varactor_nodes(one) == ("channel", [["gate_high_n", "gate_high_p", "gate_low_n", "gate_low_p"]])
    with pytest.raises(SpiceError):
        blocks.varactor_nodes(VCO_TEXT.replace("rfmode=1", ""))
    with pytest.raises(SpiceError):
        blocks.varactor_nodes(VCO_TEXT.replace("xm3 channel", "xm3 other"))


def test_best_curve_finds_the_share_of_two_gate_groups():
    # the frequency follows the channel less 0.3 of one group's shift and 0.7 of the other's
    step = 1e-12
    time = np.arange(0, 15e-9, step)
    channel = 0.35 + 0.45 * np.clip((time - 3e-9) / 12e-9, 0, 1)
    first, second = 0.1 * channel - 0.035, 0.05 * np.sin(time / 3e-9)
    bias = channel - 0.3 * first - 0.7 * second
    tank = np.sin(2 * np.pi * np.cumsum(8.3e9 + 170e6 * (bias - 0.4) - 80e6 * (bias - 0.4) ** 2) * step)
    curve = blocks.best_curve(time, tank, channel, [first, second])
    assert curve(0.6) == pytest.approx(8.3e9 + 170e6 * 0.2 - 80e6 * 0.04, abs=0.3e6)
    assert curve.residual < 0.2e6


# PUMP CHARGE GAIN

def test_pump_gains_of_an_ideal_pump_are_one():
    # 500 uA up and 520 uA down, 2 fC in phase, 47.5 ps either way
    up, dn = blocks.pump_gains(2e-15 + 500e-6 * 47.5e-12, 2e-15, 2e-15 - 520e-6 * 47.5e-12, 500e-6, 520e-6, 47.5e-12)
    assert up == pytest.approx(1.0, rel=1e-9)
    assert dn == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("late, early, up, dn", [
    (21.0e-15, -19.0e-15, 0.84, 0.76), (19.0e-15, -21.0e-15, 0.76, 0.84), (26.0e-15, -24.0e-15, 1.04, 0.96)])
def test_pump_gains_keep_each_side_apart(late, early, up, dn):
    # 500 uA both ways at 50 ps is 25 fC, with 1 fC in phase
    gains = blocks.pump_gains(late + 1e-15, 1e-15, early + 1e-15, 500e-6, 500e-6, 50e-12)
    assert gains == pytest.approx((up, dn), rel=1e-9)


@pytest.mark.parametrize("late, early", [(-25e-15, 25e-15), (50e-15, -50e-15), (5e-15, -5e-15)])
def test_pump_gains_refuse_a_swapped_sign_or_a_factor_of_two(late, early):
    with pytest.raises(ValueError):
        blocks.pump_gains(late, 0.0, early, 250e-6, 250e-6, 50e-12)


def test_pump_gains_need_an_error_and_currents():
    with pytest.raises(ValueError):
        blocks.pump_gains(25e-15, 0.0, -25e-15, 500e-6, 500e-6, 0.0)
    with pytest.raises(ValueError):
        blocks.pump_gains(25e-15, 0.0, -25e-15, 0.0, 500e-6, 50e-12)


# FILTER NODE LOADS

@pytest.mark.parametrize("load_in, load_vtune", [(210e-15, 400e-15), (400e-15, 210e-15), (0.0, 0.0)])
def test_filter_node_loads_come_back_from_the_admittances(load_in, load_vtune):
    omega = 2 * math.pi * 10e6
    y_in, y_vtune = blocks.filter_admittances(loop.NOMINAL, omega, load_in, load_vtune)
    loads = blocks.filter_node_loads(y_in, y_vtune, omega, loop.NOMINAL)
    assert loads == pytest.approx((load_in, load_vtune), abs=0.5e-15)


def test_filter_node_load_at_in_is_what_a_capacitor_there_adds():
    # 0.3 pF more at in alone is the same network as C1 + 0.3 pF
    omega = 2 * math.pi * 10e6
    values = loop.NOMINAL._replace(c1=loop.C1 + 0.3e-12)
    y_in, y_vtune = blocks.filter_admittances(values, omega)
    assert blocks.filter_node_loads(y_in, y_vtune, omega, loop.NOMINAL) == pytest.approx((0.3e-12, 0.0), abs=0.5e-15)


def test_filter_node_loads_refuse_admittances_of_a_smaller_filter():
    omega = 2 * math.pi * 10e6
    y_in, y_vtune = blocks.filter_admittances(loop.NOMINAL._replace(c1=0.5 * loop.C1), omega)
    with pytest.raises(ValueError):
        blocks.filter_node_loads(y_in, y_vtune, omega, loop.NOMINAL)


def test_filter_loads_read_both_decks(tmp_path, monkeypatch):
    y_in, y_vtune = blocks.filter_admittances(loop.NOMINAL, 2 * math.pi * 10e6, 200e-15, 380e-15)
    decks = {}

    def run(setting, name, deck):
        decks[name] = deck
        y = y_in if name == "load_cp_out" else y_vtune
        return f"y_real = {y.real!r}\ny_imag = {y.imag!r}\n", 0.0

    monkeypatch.setattr(spice, "run", run)
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    loads = blocks.Corner(setting).filter_loads(33, 8, 0.58, loop.NOMINAL)
    assert loads == pytest.approx((200e-15, 380e-15), abs=0.5e-15)
    assert "vdrive cp_out 0 dc 0.58 ac 1" in decks["load_cp_out"]
    assert "vdrive vtune 0 dc 0.58 ac 1" in decks["load_vtune"]


def test_filter_loads_fail_without_an_admittance(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda setting, name, deck: ("y_real = 1e-4\n", 0.0))
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    with pytest.raises(SpiceError):
        blocks.Corner(setting).filter_loads(33, 8, 0.58, loop.NOMINAL)


def pump_runs(charges, currents=(500e-6, -520e-6)):
    """A fake ngspice that answers the pump's current and charge decks."""
    def run(setting, name, deck):
        if deck.startswith("pump held currents at codes"):
            codes = deck.split("\n")[0].split()[5:]
            return "".join(f"i_up_{code} = {currents[0]}\ni_dn_{code} = {currents[1]}\n" for code in codes), 0.0
        divided = next(line for line in deck.split("\n") if line.startswith("vfb"))
        late = float(divided.split()[5]) - 1e-9
        return "" if charges is None else f"q_cycle = {charges(late)}\n", 0.0
    return run


def test_pump_current_carries_the_measured_gains(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", pump_runs(lambda late: 1e-15 + (0.9 * 500e-6 if late > 0 else 1.1 * 520e-6) * late))
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    corner = blocks.Corner(setting)
    assert corner.pump_current(0.575, 8) == pytest.approx((500e-6, 520e-6))
    i_up, i_dn = corner.pump_dc(0.575, 8)
    gains, in_phase = corner.pump_gain(0.575, 8, i_up, i_dn)
    assert gains == pytest.approx((0.9, 1.1), rel=1e-4)
    assert in_phase == pytest.approx(1e-15)
    assert corner.pump_current(0.575, 8) == pytest.approx((450e-6, 572e-6), rel=1e-4)


def test_pump_gain_fails_without_a_charge(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", pump_runs(None))
    setting = fake_setting(tmp_path)
    setting.netlist_text = LPF_TEXT + VPRE_TEXT
    corner = blocks.Corner(setting)
    with pytest.raises(SpiceError):
        corner.pump_gain(0.575, 8, 500e-6, 520e-6)
    assert corner.pump_gains == (1.0, 1.0)


# GLUE AROUND NGSPICE

def fake_setting(tmp_path):
    return SimpleNamespace(folder=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                           vdd=1.2, vdda=2.5, corner="typ", standins=[], netlist_text=LPF_TEXT)


def writes_tank(frequencies, step=2e-12):
    """A fake ngspice run that writes a tank wave stepping through the frequencies at the deck's switch times."""
    def run(setting, name, deck):
        span = float(next(line for line in deck.split("\n") if line.startswith(".tran")).split()[2])
        switches = sorted({float(word) for line in deck.split("\n") if line.startswith("vbank")
                           for word in line.replace("pwl(", " ").replace(")", " ").split()[3::2]} - {0.0})
        time = np.arange(0, span, step)
        index = np.searchsorted(np.array(switches[::2]), time, side="right")
        f = np.array(frequencies)[np.minimum(index, len(frequencies) - 1)]
        tank = np.sin(2 * np.pi * np.cumsum(f) * step)
        rows = "\n".join(f"{t:.6e} {x:.6e} 0" for t, x in zip(time, tank))
        (setting.folder / "waves.txt").write_text(" time v(tank_p) v(tank_n)\n" + rows + "\n")
        return "", 0.0
    return run


def test_bank_sweep_reads_each_code_in_its_window(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", writes_tank([8.50e9, 8.47e9, 8.44e9]))
    corner = blocks.Corner(fake_setting(tmp_path))
    found = corner.bank_sweep("sweep", [30, 31, 32], 0.4)
    assert found[30] == pytest.approx(8.50e9, rel=2e-4)
    assert found[31] == pytest.approx(8.47e9, rel=2e-4)
    assert found[32] == pytest.approx(8.44e9, rel=2e-4)


@pytest.mark.parametrize("text", [None, "", " time v(tank_p) v(tank_n)\n 0 0.1 0\n 1e-12 x 0\n"])
def test_a_missing_or_garbled_waves_file_fails(tmp_path, monkeypatch, text):
    def run(setting, name, deck):
        if text is not None:
            (setting.folder / "waves.txt").write_text(text)
        return "", 0.0

    monkeypatch.setattr(spice, "run", run)
    corner = blocks.Corner(fake_setting(tmp_path))
    with pytest.raises(WaveformError):
        corner.bank_sweep("sweep", [30], 0.4)


VPRE_TEXT = """.subckt vpre sel0 sel1 sel2 sel3 vbn out vdd vss
.ends
"""


LPF_TEXT = """.subckt lpf in vtune preset vpre vdd vdda vss
xc1 in vss cap_cmim w=32u l=32.4u                      $ 1.56 pF
xr2 in nz vss rppd w=1u l=30.87u                        $ 8 kOhm
xc2 nz vss cap_cmim w=204u l=204.1u
xr3 in vtune vss rppd w=1u l=3.62u
xc3 vtune vss cap_cmim w=25.8u l=25.75u
xswitch1 in gate vpre vss sg13_hv_nmos w=10u l=0.45u
xswitch2 nz gate vpre vss sg13_hv_nmos w=120u l=0.45u ng=12         $ 44 Ohm
.ends
"""


def test_filter_values_come_from_the_netlist_and_reach_the_model(tmp_path, monkeypatch):
    decks = []

    def run(setting, name, deck):
        decks.append(deck)
        return "r2 = 8.8e3\nr3 = 1.05e3\nr_preset = 40\nc1 = 1.5e-12\nc2 = 6e-11\nc3 = 0.95e-12\n", 0.0

    monkeypatch.setattr(spice, "run", run)
    values, r_preset = blocks.Corner(fake_setting(tmp_path)).filter_values()
    assert values == loop.FilterValues(1.5e-12, 8.8e3, 6e-11, 1.05e3, 0.95e-12)
    assert r_preset == 40
    assert "xr2 xr2_a 0 0 rppd w=1u l=30.87u" in decks[0]
    assert "xc2 xc2_a 0 cap_cmim w=204u l=204.1u" in decks[0]
    assert "xswitch2 probe vdda level 0 sg13_hv_nmos w=120u l=0.45u ng=12" in decks[0]

    # 10 % on R2 moves the bandwidth
    nominal, _ = loop.bandwidth_and_peaking(500e-6, 170e6, values=loop.NOMINAL)
    higher, _ = loop.bandwidth_and_peaking(500e-6, 170e6, values=loop.filter_values(r2=1.1 * loop.R2))
    assert higher / nominal > 1.05


def test_filter_values_fail_on_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda setting, name, deck: ("r2 = 8e3\nc1 = 1.5e-12\n", 0.0))
    with pytest.raises(SpiceError):
        blocks.Corner(fake_setting(tmp_path)).filter_values()


def test_filter_elements_must_all_be_there():
    with pytest.raises(SpiceError):
        blocks.lpf_elements(LPF_TEXT.replace("xr3 in vtune", "* xr3 in vtune"))
