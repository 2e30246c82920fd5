import importlib.util
import json
import os
import resource
import shutil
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
def test_a_known_log_gives_the_cpu_line_not_the_elapsed_time():
    # The comp bench under signoff at typ: 1.58 s of CPU while the elapsed time read 1.886 s.
    text = (CASES / "ngspice_cpu.log").read_text()
    assert "Total elapsed time (seconds) = 1.886" in text
    assert cpu.deck_seconds(text) == pytest.approx(1.58, abs=0.005)


def test_a_log_with_two_runs_gives_the_whole_process():
    # The CPU time is cumulative over a reset: 1.85 s after the first run, 3.66 s after the second,
    # while the elapsed time read 2.247 and 4.264 s.
    assert cpu.deck_seconds((CASES / "ngspice_two_runs.log").read_text()) == pytest.approx(3.66, abs=0.005)


def test_a_log_with_elapsed_time_alone_fails():
    # A log from before the decks printed their CPU holds "Total elapsed time" and no CPU line.
    text = (CASES / "ngspice_rusage.log").read_text()
    assert "Total elapsed time (seconds) = 25.604" in text
    with pytest.raises(cpu.CpuError):
        cpu.deck_seconds(text)
    with pytest.raises(cpu.CpuError):
        cpu.deck_seconds("")


@pytest.mark.parametrize("garbled", ["3.6x", "", "nan", "-3.0"])
def test_a_garbled_number_fails(garbled):
    text = (CASES / "ngspice_two_runs.log").read_text().replace("= 3.66", f"= {garbled}")
    with pytest.raises(cpu.CpuError):
        cpu.deck_seconds(text)


def test_cpu_times_that_go_back_fail():
    text = (CASES / "ngspice_two_runs.log").read_text().replace("= 3.66", "= 1.00")
    with pytest.raises(cpu.CpuError):
        cpu.deck_seconds(text)


def test_post_prints_cpu_s_or_exits_non_zero(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "ngspice_two_runs.log").read_text())
    done = post(tmp_path)
    assert done.returncode == 0
    assert done.stdout.strip() == "cpu_s = 3.66"
    (tmp_path / "run.log").write_text((CASES / "ngspice_rusage.log").read_text())
    assert post(tmp_path).returncode != 0
    (tmp_path / "run.log").unlink()
    assert post(tmp_path).returncode != 0


# NGSPICE PROCESS
def stat(pid, name, parent, user, system, children=(0, 0)):
    """One /proc/PID/stat line, with the fields before utime filled in."""
    return (f"{pid} ({name}) S {parent} {pid} {pid} 0 -1 4194304 10 0 0 0 {user} {system} {children[0]} "
            f"{children[1]} 20 0 1 0 100 1000 100\n")


def process_tree(folder, rows):
    for row in rows:
        (folder / str(row[0])).mkdir(parents=True)
        (folder / str(row[0]) / "stat").write_text(stat(*row))
    return folder


def test_the_nearest_ngspice_above_is_read(tmp_path):
    # python3 under sh under ngspice: 981 user and 196 system ticks at 100 a second are 11.77 s.
    # The shell's ticks, ngspice's children and the ngspice above it must not count.
    proc = process_tree(tmp_path, [(40, "bash", 1, 5000, 700), (90, "ngspice", 40, 3000, 100),
                                   (100, "ngspice", 90, 981, 196, (450, 30)), (200, "sh", 100, 7, 3),
                                   (300, "python3", 200, 4, 2)])
    assert cpu.ngspice_seconds(300, proc, ticks=100) == pytest.approx(11.77)
    assert cpu.ngspice_seconds(100, proc, ticks=100) == pytest.approx(11.77)
    assert cpu.ngspice_seconds(300, proc, ticks=250) == pytest.approx(4.708)


def test_a_name_with_spaces_and_parentheses_is_read(tmp_path):
    proc = process_tree(tmp_path, [(100, "ngspice", 1, 500, 20), (200, "odd) name (x", 100, 9, 9)])
    assert cpu.ngspice_seconds(200, proc, ticks=100) == pytest.approx(5.20)


def test_no_ngspice_above_fails(tmp_path):
    proc = process_tree(tmp_path, [(100, "bash", 1, 500, 20), (200, "sh", 100, 9, 9)])
    with pytest.raises(cpu.CpuError):
        cpu.ngspice_seconds(200, proc, ticks=100)


def test_a_missing_or_garbled_process_fails(tmp_path):
    proc = process_tree(tmp_path, [(200, "sh", 100, 9, 9)])
    with pytest.raises(cpu.CpuError):
        cpu.ngspice_seconds(200, proc, ticks=100)
    (tmp_path / "100").mkdir()
    (tmp_path / "100" / "stat").write_text("100 (ngspice) S 1 100\n")
    with pytest.raises(cpu.CpuError):
        cpu.ngspice_seconds(200, proc, ticks=100)
    (tmp_path / "100" / "stat").write_text("100 ngspice S 1 100 100 0 -1 0 0 0 0 0 5 5 0 0\n")
    with pytest.raises(cpu.CpuError):
        cpu.ngspice_seconds(200, proc, ticks=100)


def test_outside_ngspice_the_script_fails():
    done = subprocess.run([sys.executable, str(SCRIPT), "--ngspice"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "CPU time" not in done.stdout


def test_a_deck_prints_its_own_cpu_time(tmp_path):
    # About a second of transient, against the CPU that the ngspice run and its shell line cost
    # as this process sees its children.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "probe.sp"
    deck.write_text(f"""cpu probe
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.tran 5n 1m
.control
set num_threads=1
run
shell {sys.executable} {SCRIPT} --ngspice
.endc
.end
""")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    seconds = cpu.deck_seconds(done.stdout)
    assert spent > 0.3, done.stdout[-2000:]
    assert 0.8 * spent - 0.1 <= seconds <= spent + 0.02, (seconds, spent)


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
    log = (CASES / "ngspice_cpu.log").read_text()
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
