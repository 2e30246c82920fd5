import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import plant  # noqa: E402
import run  # noqa: E402
import synth  # noqa: E402


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^([a-z_]+) = ([-0-9.]+)$", text, re.MULTILINE)}


def write_checks(path, rows):
    path.write_text("".join(json.dumps(row) + "\n" for row in rows))
    return path


def check(case, passed, label="a check"):
    return {"case": case, "check": label, "passed": passed, "detail": ""}


def results_file(path, outcomes):
    cases = "".join(f'<testcase name="{name}" classname="cases">{"" if passed else "<failure/>"}</testcase>'
                    for name, passed in outcomes.items())
    path.write_text(f'<testsuites><testsuite name="all">{cases}</testsuite></testsuites>')
    return path


# THE BENCH ITSELF
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder = tmp_path_factory.mktemp("logic")
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "logic" / "run.py")], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    return result


def test_bench_runs_every_case_without_a_failed_check(bench):
    assert bench.returncode == 0, bench.stdout + bench.stderr
    found = figures(bench.stdout)
    assert found["cases"] == len(run.CASES), bench.stdout
    assert found["checks"] > 150, bench.stdout
    assert found["failures"] == 0, bench.stdout


def test_reset_test_finds_no_unknown_output_and_the_reset_levels(bench):
    found = figures(bench.stdout)
    assert found["unknown_outputs"] == 0, bench.stdout
    assert found["reset_value_errors"] == 0, bench.stdout
    assert found["cpu_s"] > 1.0


# COUNTING
def test_each_failed_check_counts_once(tmp_path):
    checks = run.read_checks(write_checks(tmp_path / "checks.jsonl", [
        check("relock", True), check("relock", False, "one"), check("relock", False, "two"),
        check("cold_start", True)]))
    results = {"relock": False, "cold_start": True}
    assert run.count_failures(checks, results, ["relock", "cold_start"]) == 2


def test_a_case_that_failed_without_a_failed_check_counts(tmp_path):
    rows = [check("relock", True), check("cold_start", True)]
    checks = run.read_checks(write_checks(tmp_path / "checks.jsonl", rows))
    assert run.count_failures(checks, {"relock": False, "cold_start": True}, ["relock", "cold_start"]) == 1
    assert run.count_failures(checks, {"relock": True, "cold_start": False}, ["relock", "cold_start"]) == 1


def test_a_case_missing_from_the_results_counts(tmp_path):
    checks = run.read_checks(write_checks(tmp_path / "checks.jsonl", [check("relock", True)]))
    assert run.count_failures(checks, {"relock": True}, ["relock", "cold_start"]) == 1


def test_results_are_read_from_the_cocotb_file(tmp_path):
    results = run.read_results(results_file(tmp_path / "results.xml", {"relock": True, "cold_start": False}))
    assert results == {"relock": True, "cold_start": False}


@pytest.mark.parametrize("text", ['{"case": "relock", "check": "x"}\n', "not json\n",
                                  '{"case": "relock", "check": "x", "passed": "yes"}\n', "[1, 2]\n"])
def test_a_garbled_check_line_fails(tmp_path, text):
    path = tmp_path / "checks.jsonl"
    path.write_text(text)
    with pytest.raises(run.BenchError):
        run.read_checks(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(run.BenchError):
        run.read_checks(tmp_path / "none.jsonl")
    with pytest.raises(run.BenchError):
        run.read_results(tmp_path / "none.xml")
    (tmp_path / "bad.xml").write_text("<testsuites>")
    with pytest.raises(run.BenchError):
        run.read_results(tmp_path / "bad.xml")


def test_reset_figures_must_be_printed_once():
    assert run.reset_figure("unknown_outputs = 3\nreset_value_errors = 0\n", "unknown_outputs") == 3
    with pytest.raises(run.BenchError):
        run.reset_figure("reset_value_errors = 0\n", "unknown_outputs")
    with pytest.raises(run.BenchError):
        run.reset_figure("unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs")


# RESET TEST AND SYNTHESIS
def test_reset_test_flags_a_register_left_without_reset(tmp_path):
    for source in run.RTL:
        shutil.copy(source, tmp_path / source.name)
    top = tmp_path / "mahiq_logic.sv"
    text = top.read_text()
    assert "      bank <= 6'd32;" in text
    top.write_text(text.replace("      bank <= 6'd32;", "      bank <= bank;"))
    original = run.RTL
    try:
        run.RTL = [tmp_path / source.name for source in original]
        log = run.run_reset_test(tmp_path)
    finally:
        run.RTL = original
    assert "unknown output bank" in log
    assert run.reset_figure(log, "unknown_outputs") >= 1


def test_logic_synthesises_without_a_latch(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    code, log = synth.synthesise(run.RTL, synth.TOP, tmp_path)
    assert code == 0, log[-2000:]


@pytest.mark.parametrize("body", ["always_comb if (enable) q = d;", "always_latch if (enable) q <= d;"])
def test_synthesis_check_stops_on_a_latch(tmp_path, body):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    (tmp_path / "latch.sv").write_text(
        f"module latchy (input logic enable, input logic d, output logic q);\n  {body}\nendmodule\n")
    code, _ = synth.synthesise([tmp_path / "latch.sv"], "latchy", tmp_path)
    assert code != 0


# PLANT
def test_gain_follows_the_knots_and_stays_flat_beyond_them():
    typ = plant.CORNERS["typ"]
    assert typ.k_vco(0.575) == pytest.approx(162.0e6)
    assert typ.k_vco(0.5875) == pytest.approx(0.5 * (162.0e6 + 153.4e6))
    assert typ.k_vco(0.30) == pytest.approx(173.3e6)
    assert typ.k_vco(0.75) == pytest.approx(106.3e6)
    # The measured gain falls toward 0.70 V at every corner.
    for corner in plant.CORNERS.values():
        assert corner.k_vco(0.70) < 0.75 * corner.k_vco(0.575) < corner.k_vco(0.45)


def test_tuning_is_the_integral_of_the_gain():
    typ = plant.CORNERS["typ"]
    assert typ.tuning(plant.V_MID) == 0.0
    assert typ.tuning(0.600) == pytest.approx(0.5 * (162.0e6 + 153.4e6) * 0.025)
    assert typ.tuning(0.550) == pytest.approx(-0.5 * (167.5e6 + 162.0e6) * 0.025)
    assert typ.tuning(0.70) - typ.tuning(0.6605) == pytest.approx(106.3e6 * 0.0395)
    assert typ.tuning(0.30) - typ.tuning(0.375) == pytest.approx(-173.3e6 * 0.075)
    for v in (0.33, 0.41, 0.5875, 0.655, 0.72):
        slope = (typ.tuning(v + 1e-6) - typ.tuning(v - 1e-6)) / 2e-6
        assert slope == pytest.approx(typ.k_vco(v), rel=1e-4)


def test_oscillator_locks_where_the_tuning_puts_the_carrier():
    for name, corner in plant.CORNERS.items():
        for v_lock in corner.span:
            probe = plant.Oscillator(corner)
            oscillator = plant.Oscillator(corner, plant.F_LOCK - probe.frequency(32, v_lock))
            assert oscillator.lock_voltage(32) == pytest.approx(v_lock, abs=1e-6), name
            assert oscillator.frequency(32, v_lock + 0.01) > plant.F_LOCK > oscillator.frequency(32, v_lock - 0.01)
