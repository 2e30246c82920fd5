import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "cpu.py"
SPEC = importlib.util.spec_from_file_location("cpu_bench", SCRIPT)
cpu = importlib.util.module_from_spec(SPEC)
sys.dont_write_bytecode = True  # benches/ is no package
SPEC.loader.exec_module(cpu)


def post(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env=os.environ | {"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


# ONE DECK
def test_a_known_log_gives_its_elapsed_time():
    # 25.22 s of analysis, 0.38 s of load and parse, 25.604 s in all
    assert cpu.deck_seconds((CASES / "ngspice_rusage.log").read_text()) == pytest.approx(25.604, abs=0.001)


def test_a_log_with_two_runs_gives_the_whole_process():
    # The elapsed time is cumulative over a reset: 2.204 s after the first run, 3.471 s after the second.
    assert cpu.deck_seconds((CASES / "ngspice_two_runs.log").read_text()) == pytest.approx(3.471, abs=0.001)


def test_a_log_without_the_line_fails():
    text = (CASES / "ngspice_rusage.log").read_text().replace("Total elapsed time", "Total CPU time")
    with pytest.raises(cpu.CpuError):
        cpu.deck_seconds(text)
    with pytest.raises(cpu.CpuError):
        cpu.deck_seconds("")


@pytest.mark.parametrize("garbled", ["25.6x", "", "nan", "-3.0"])
def test_a_garbled_number_fails(garbled):
    text = (CASES / "ngspice_rusage.log").read_text().replace("= 25.604", f"= {garbled}")
    with pytest.raises(cpu.CpuError):
        cpu.deck_seconds(text)


def test_elapsed_times_that_go_back_fail():
    text = (CASES / "ngspice_two_runs.log").read_text().replace("= 3.471", "= 1.000")
    with pytest.raises(cpu.CpuError):
        cpu.deck_seconds(text)


def test_post_prints_cpu_s_or_exits_non_zero(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ngspice_rusage.log").read_text())
    done = post(tmp_path)
    assert done.returncode == 0
    assert done.stdout.strip() == "cpu_s = 25.60"
    (tmp_path / "run.log").write_text("No. of Data Rows : 44783\nswitch_on_vgs = 0.822372\n")
    assert post(tmp_path).returncode != 0
    (tmp_path / "run.log").unlink()
    assert post(tmp_path).returncode != 0


# SUM OVER SIGNOFF RUNS
def signoff_out(folder, runs):
    """A signoff output folder with one run folder a (bench, point) and the text of its logs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"name": "mahiq", "verdict": "OPEN", "figures": {}}))
    for (bench, point), logs in runs.items():
        place = folder / "spec" / bench / point
        place.mkdir(parents=True)
        for name, text in logs.items():
            (place / name).write_text(text)
    return folder


def test_sum_adds_every_run_of_every_bench(tmp_path):
    out = signoff_out(tmp_path, {
        ("iq", "typ"): {"command.log": "skew_low_deg = -6.5\ncpu_s_trim = 400.0\ncpu_s = 600.0\n"},
        ("iq", "typ_sample_3"): {"command.log": "cpu_s = 300.0\n"},
        ("obuf_load", "fast"): {"run.log": "x\n", "post.log": "cpu_s = 20.0\n"},
    })
    by_bench, missing = cpu.signoff_total(out)
    assert missing == []
    assert by_bench == {"iq": pytest.approx(900.0), "obuf_load": pytest.approx(20.0)}


def test_sum_names_a_run_without_cpu_s(tmp_path):
    out = signoff_out(tmp_path, {
        ("iq", "typ"): {"command.log": "cpu_s = 600.0\n"},
        ("vco", "typ"): {"run.log": "freq_ghz = 8.4\n"},
        ("cp", "slow"): {"run.log": "x\n", "post.log": "cpu: no line\n"},
        ("lpf", "typ"): {"run.log": "x\n", "post.log": "cpu_s = 1.0\ncpu_s = 2.0\n"},
    })
    by_bench, missing = cpu.signoff_total(out)
    assert by_bench == {"iq": pytest.approx(600.0)}
    assert len(missing) == 3
    assert any("vco" in text for text in missing) and any("cp" in text for text in missing)


def test_sum_reads_a_failed_deck_from_its_own_log(tmp_path):
    log = (CASES / "ngspice_rusage.log").read_text()
    out = signoff_out(tmp_path, {("iqdet", "fast"): {"run.log": log}})
    by_bench, missing = cpu.signoff_total(out)
    assert missing == []
    assert by_bench["iqdet"] == pytest.approx(cpu.deck_seconds(log))


def test_sum_fails_without_a_report_or_runs(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.signoff_total(tmp_path)
    assert cpu.main(["--sum", str(tmp_path)]) == 1
    assert cpu.signoff_total(signoff_out(tmp_path / "empty", {}))[1]


def test_sum_prints_the_total_in_minutes(tmp_path, capsys):
    out = signoff_out(tmp_path, {("iq", "typ"): {"command.log": "cpu_s = 600.0\n"},
                                 ("iq", "slow"): {"command.log": "cpu_s = 300.0\n"}})
    assert cpu.main(["--sum", str(out)]) == 0
    assert "signoff CPU: 15.0 CPU-minutes" in capsys.readouterr().out
