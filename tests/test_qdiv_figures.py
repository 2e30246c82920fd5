import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "qdiv_figures.py"
DECK = ROOT / "benches" / "qdiv.sp"
sys.dont_write_bytecode = True  # benches/ is no package
SPEC = importlib.util.spec_from_file_location("qdiv_figures", SCRIPT)
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)
cpu = sys.modules["cpu"]

F_I = 4.224e9
SPAN = 3e-9 + 4.5 / F_I
STEP = 1e-12

# KNOWN WAVES
# Levels of every saved node, typ-like. Tails then sit at V_CE 0.8 V and V_BC +0.02 V,
# cascodes at 0.9 V and -0.06 V.
LEVELS = {"vbn": 1.03, "tail_bias": 0.87, "reference": 1.2, "degen_reference": 0.21,
          "cascode_bias": 1.69, "cascode_diode": 0.85, "degen_cascode": 0.05}
for branch in figures.BRANCHES:
    LEVELS.update({branch: 1.75, f"tail_{branch}": 0.85, f"degen_{branch}": 0.05})


def pair(time, amplitude, lag_deg, offset=0.0, common=0.0):
    """p and n of a differential sine at F_I, lag_deg behind I's phase. common adds the same
    wave to both sides, a quarter period away, so that a single-ended reading moves."""
    phase = 2 * np.pi * F_I * time - np.radians(lag_deg)
    wobble = common * np.sin(phase + 1.0)
    difference = amplitude * (np.sin(phase) + offset)
    return 2.4 + wobble + difference / 2, 2.4 + wobble - difference / 2


def bump(time, at, height, width=20e-12):
    return height * np.exp(-0.5 * ((time - at) / width) ** 2)


def waves(skew, pin_skew, duty_offset=0.0, supply=5e-3, dips=None):
    """Columns of one code's wave file. dips maps a node to (time, height) bumps."""
    time = np.arange(0.0, SPAN, STEP)
    columns = {"time": time}
    columns["v(i_p)"], columns["v(i_n)"] = pair(time, 0.3, 0.0, duty_offset, common=0.05)
    columns["v(q_p)"], columns["v(q_n)"] = pair(time, 0.25, 90.0 + skew, common=0.04)
    columns["v(pin_ip)"], columns["v(pin_in)"] = pair(time, 1.6, 35.0)
    columns["v(pin_qp)"], columns["v(pin_qn)"] = pair(time, 1.5, 125.0 + pin_skew)
    columns[figures.SUPPLY] = supply + 0.4e-3 * np.sin(4 * np.pi * F_I * time)
    for name, level in LEVELS.items():
        value = np.full_like(time, level)
        for at, height in (dips or {}).get(name, []):
            value = value + bump(time, at, height)
        columns[figures.node(name)] = value
    return columns


def write(folder, code, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(folder / f"qdiv_code{code}.txt", "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, data, fmt="%.10e")


# Every code carries a deep dip before the window, which must not count.
EARLY = {"master_track": [(1e-9, -0.8)], "tail_slave_hold": [(1.5e-9, -0.7)], "slave_hold": [(2e-9, 1.0)]}


def merged(*groups):
    result = {}
    for group in groups:
        for name, bumps in group.items():
            result.setdefault(name, []).extend(bumps)
    return result


def write_run(folder, low=None, high=None, mid=None, low_skew=-10.0, high_skew=8.0, mid_skew=0.2):
    write(folder, 0, waves(low_skew, -13.0, supply=5.5e-3, dips=merged(EARLY, low or {})))
    write(folder, 127, waves(high_skew, 12.5, supply=5.5e-3, dips=merged(EARLY, high or {})))
    # mid code: I high for 52 % of each period, pins with their own skew
    write(folder, 64, waves(mid_skew, -0.25, duty_offset=math.sin(0.02 * math.pi), supply=4.5e-3,
                            dips=merged(EARLY, mid or {})))
    (folder / "run.log").write_text((CASES / "ngspice_cpu.log").read_text())


def post(folder, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)} | (environment or {}))


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# KNOWN ANSWERS
def test_known_skews_duty_and_supply(tmp_path):
    write_run(tmp_path)
    found = figures.figures(tmp_path)
    assert found["skew_low_deg"] == pytest.approx(-10.0, abs=0.01)
    assert found["skew_high_deg"] == pytest.approx(8.0, abs=0.01)
    assert found["skew_range_deg"] == pytest.approx(8.0, abs=0.01)
    assert found["pin_skew_low_deg"] == pytest.approx(-13.0, abs=0.01)
    assert found["pin_skew_high_deg"] == pytest.approx(12.5, abs=0.01)
    assert found["skew_mid_deg"] == pytest.approx(0.2, abs=0.01)
    # the duty offset moves the I edges, so rising and falling part, but not their midpoint
    assert found["skew_mid_rising_deg"] > 1.0 and found["skew_mid_falling_deg"] < -0.5
    assert found["skew_mid_edges_deg"] == pytest.approx(0.2, abs=0.02)
    assert found["duty_pct"] == pytest.approx(52.0, abs=0.02)
    assert found["i_qdiv_ma"] == pytest.approx(4.5, abs=0.01)


@pytest.mark.parametrize("mid_skew", [0.35, -0.35])
def test_mid_skew_of_either_sign(tmp_path, mid_skew):
    write_run(tmp_path, mid_skew=mid_skew)
    assert figures.figures(tmp_path)["skew_mid_deg"] == pytest.approx(mid_skew, abs=0.01)


@pytest.mark.parametrize("low_skew, high_skew, reach", [(-10.0, 8.0, 8.0), (-7.0, 9.0, 7.0)])
def test_range_is_the_smaller_reach(tmp_path, low_skew, high_skew, reach):
    write_run(tmp_path, low_skew=low_skew, high_skew=high_skew)
    assert figures.figures(tmp_path)["skew_range_deg"] == pytest.approx(reach, abs=0.01)


def test_range_of_a_code_end_with_the_wrong_sign_is_negative(tmp_path):
    write_run(tmp_path, low_skew=4.0, high_skew=9.0)
    assert figures.figures(tmp_path)["skew_range_deg"] == pytest.approx(-4.0, abs=0.01)


# HEADROOM
# The worst dip sits in each code in turn, with a milder one in another code and another device.
@pytest.mark.parametrize("worst", ["low", "high", "mid"])
def test_worst_device_and_code(tmp_path, worst):
    others = [case for case in ("low", "high", "mid") if case != worst]
    # cascode collector 0.35 V down: cascode V_CE 0.55 V, V_BC +0.29 V
    # tail collector 0.2 V down: tail V_CE 0.6 V, V_BC +0.22 V, and its cascode's V_CE 0.2 V up
    # slave track node 0.4 V up: that cascode's V_CE 1.3 V
    dips = {worst: {"master_hold": [(3.5e-9, -0.35)]},
            others[0]: {"tail_slave_track": [(3.6e-9, -0.2)]},
            others[1]: {"slave_track": [(3.4e-9, 0.4)]}}
    write_run(tmp_path, **dips)
    found = figures.figures(tmp_path)
    assert found["tail_vce_min_v"] == pytest.approx(0.55, abs=2e-3)
    assert found["vbc_max_v"] == pytest.approx(0.29, abs=2e-3)
    assert found["tail_vce_max_v"] == pytest.approx(1.3, abs=2e-3)
    assert found["tails_vce_min_v"] == pytest.approx(0.6, abs=2e-3)
    assert found["tails_vbc_max_v"] == pytest.approx(0.22, abs=2e-3)
    assert found["cascodes_vce_min_v"] == pytest.approx(0.55, abs=2e-3)
    assert found["cascodes_vbc_max_v"] == pytest.approx(0.29, abs=2e-3)


def test_tail_worse_than_cascode(tmp_path):
    write_run(tmp_path, high={"tail_master_track": [(3.5e-9, -0.45)]}, low={"master_hold": [(3.5e-9, -0.1)]})
    found = figures.figures(tmp_path)
    assert found["tail_vce_min_v"] == pytest.approx(0.35, abs=2e-3)
    assert found["vbc_max_v"] == pytest.approx(0.47, abs=2e-3)


def test_tail_bias_is_the_tails_base(tmp_path):
    # tail_bias 0.1 V up moves every tail's V_BC, vbn 0.15 V up only the reference copy's
    write_run(tmp_path, mid={"tail_bias": [(3.5e-9, 0.1)], "vbn": [(3.5e-9, 0.15)]})
    found = figures.figures(tmp_path)
    assert found["tails_vbc_max_v"] == pytest.approx(0.12, abs=2e-3)
    assert found["vbc_max_v"] == pytest.approx(0.12, abs=2e-3)


def test_reference_copy_counts(tmp_path):
    write_run(tmp_path, high={"reference": [(3.5e-9, -0.6)]})
    found = figures.figures(tmp_path)
    assert found["tail_vce_min_v"] == pytest.approx(0.39, abs=2e-3)
    assert found["vbc_max_v"] == pytest.approx(0.43, abs=2e-3)


# THE SCRIPT AS SIGNOFF RUNS IT
def test_post_prints_every_figure_and_cpu(tmp_path):
    write_run(tmp_path)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    for name in ("skew_low_deg", "skew_high_deg", "skew_range_deg", "pin_skew_low_deg", "pin_skew_high_deg",
                 "skew_mid_deg", "duty_pct", "tail_vce_min_v", "tail_vce_max_v", "vbc_max_v", "i_qdiv_ma"):
        assert name in found, name
    assert found["skew_mid_deg"] == pytest.approx(0.2, abs=0.01)
    seconds = cpu.deck_seconds((tmp_path / "run.log").read_text())
    assert found["cpu_s"] == pytest.approx(seconds, abs=0.01)
    assert done.stdout.count("cpu_s =") == 1


@pytest.mark.parametrize("code", [0, 127, 64])
def test_a_missing_wave_file_fails(tmp_path, code):
    write_run(tmp_path)
    (tmp_path / f"qdiv_code{code}.txt").unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert "skew" not in done.stdout and "cpu_s" not in done.stdout


def test_a_garbled_sample_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "qdiv_code64.txt"
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    assert post(tmp_path).returncode != 0


def test_a_missing_column_fails(tmp_path):
    write_run(tmp_path)
    columns = waves(0.2, -0.25)
    del columns["v(xqdiv.tail_master_hold)"]
    write(tmp_path, 64, columns)
    done = post(tmp_path)
    assert done.returncode != 0
    assert "tail_master_hold" in done.stderr


def test_a_run_that_ends_before_the_window_fails(tmp_path):
    write_run(tmp_path)
    columns = waves(0.2, -0.25)
    keep = columns["time"] < 2.5e-9
    write(tmp_path, 127, {name: value[keep] for name, value in columns.items()})
    assert post(tmp_path).returncode != 0


def test_a_dead_q_fails(tmp_path):
    write_run(tmp_path)
    columns = waves(0.2, -0.25)
    columns["v(q_n)"] = columns["v(q_p)"].copy()
    write(tmp_path, 0, columns)
    assert post(tmp_path).returncode != 0


def test_a_log_without_timing_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("no timing here\n")
    assert post(tmp_path).returncode != 0
    (tmp_path / "run.log").unlink()
    assert post(tmp_path).returncode != 0


def test_no_run_folder_fails(tmp_path):
    write_run(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"})
    assert done.returncode != 0


# THE DECK WRITES WHAT THE SCRIPT READS
def deck_columns(pattern):
    text = DECK.read_text().replace("\n+", " ").replace("\n  +", " ")
    lines = [line for line in text.split("\n") if re.match(pattern, line.strip())]
    return {word.lower() for line in lines for word in re.findall(r"[vi]\([^)]*\)", line)}


def test_deck_saves_and_writes_every_column():
    wanted = {*figures.DIVIDER, *figures.PINS, figures.SUPPLY}
    wanted |= {figures.node(name) for terminals in figures.DEVICES.values() for name in terminals}
    assert wanted <= deck_columns(r"^wrdata ")
    assert wanted <= deck_columns(r"^\.save ")


def test_deck_runs_the_three_codes_into_their_files():
    text = DECK.read_text()
    assert re.search(r"^foreach code 0 127 64$", text, re.M)
    assert re.search(r"^\s*wrdata qdiv_code\{\$code\}\.txt ", text, re.M)
    assert sorted(figures.CODES.values()) == [0, 64, 127]
