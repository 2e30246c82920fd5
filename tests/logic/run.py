#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "logic"
RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("mahiq_logic", "clock_reset", "fb_counter", "freq_counter", "lock_detector", "sequencer", "registers",
        "iq_integrator")]
CASES = ["cold_start", "search_sweep", "lock_point_levels", "lock_span_ends", "calibration", "railed_drift", "relock",
         "stopped_fb", "unreachable", "reset_mid_run", "registers_while_locked"]


class BenchError(Exception):
    pass


def read_checks(path):
    """Checks written by the cases, one JSON object a line."""
    if not path.is_file():
        raise BenchError(f"no checks file {path}")
    checks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            check = json.loads(line)
            if not isinstance(check, dict):
                raise ValueError("not an object")
            checks.append((str(check["case"]), str(check["check"]), check["passed"], check.get("detail", "")))
        except (ValueError, KeyError) as error:
            raise BenchError(f"{path}:{number}: unreadable check ({error})") from error
        if not isinstance(checks[-1][2], bool):
            raise BenchError(f"{path}:{number}: passed is not true or false")
    return checks


def read_results(path):
    """Pass or fail of each case from cocotb's results file."""
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from error
    results = {}
    for testcase in tree.iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        results[testcase.get("name")] = not failed
    return results


def count_failures(checks, results, cases=CASES):
    """Failed checks, plus one for each case that failed without a failed check or never ran."""
    failures = sum(1 for _, _, passed, _ in checks if not passed)
    failed_cases = {case for case, _, passed, _ in checks if not passed}
    for case in cases:
        if case not in results:
            failures += 1
        elif not results[case] and case not in failed_cases:
            failures += 1
    return failures


def reset_figure(log, name):
    """A figure that the reset test prints, which must be there exactly once."""
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed no single {name} line")
    return int(found[0])


def run_cases(folder, testcase=None):
    from cocotb_tools.runner import get_runner

    checks = folder / "checks.jsonl"
    checks.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[HERE / "harness.sv", *RTL], hdl_toplevel="harness", build_dir=folder / "sim",
                 timescale=("1ps", "1fs"), always=True, log_file=folder / "build.log")
    results = runner.test(test_module="cases", hdl_toplevel="harness", build_dir=folder / "sim", test_dir=folder,
                          extra_env={"LOGIC_CHECKS": str(checks), "PYTHONPATH": str(HERE)}, seed=20261220,
                          testcase=testcase, results_xml=str(folder / "results.xml"), log_file=folder / "cases.log")
    return read_checks(checks), read_results(Path(results))


def run_reset_test(folder):
    image = folder / "reset.vvp"
    sources = [str(HERE / "reset_tb.sv"), *map(str, RTL)]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(result.stdout)
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    status = 0

    try:
        checks, results = run_cases(folder, arguments.case)
        for case, label, passed, detail in checks:
            if not passed:
                print(f"failed: {case}: {label} ({detail})")
        failures = count_failures(checks, results, arguments.case or CASES)
        print(f"cases = {len(results)}")
        print(f"checks = {len(checks)}")
        print(f"failures = {failures}")
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"cocotb bench did not run: {error}", file=sys.stderr)
        status = 1

    try:
        log = run_reset_test(folder)
        for line in log.splitlines():
            if line.startswith(("unknown output ", "reset value wrong")):
                print(line)
        print(f"unknown_outputs = {reset_figure(log, 'unknown_outputs')}")
        print(f"reset_value_errors = {reset_figure(log, 'reset_value_errors')}")
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"reset test did not run: {error}", file=sys.stderr)
        status = 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {time.process_time() - start + children.ru_utime + children.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
