import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "iq_integrator_tb.sv", ROOT / "rtl" / "iq_integrator.sv"]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iq_integrator")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "tb.vvp"), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    return folder


def play(folder, steps):
    """Run the testbench on (enable, decision) pairs and return the code after reset and after each cycle."""
    (folder / "stimulus.mem").write_text("".join(f"{int(enable)}{int(decision)}\n" for enable, decision in steps))
    result = subprocess.run(["vvp", "-n", "tb.vvp", f"+cycles={len(steps)}"], cwd=folder,
                            check=True, capture_output=True, text=True)
    reset, codes = None, []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["reset"]:
            reset = words[1]
        elif words[:1] == ["code"]:
            assert int(words[1]) == len(codes)
            codes.append(words[2])
    assert reset is not None and len(codes) == len(steps), result.stdout
    return reset, codes


def as_numbers(codes):
    assert all(set(code) <= {"0", "1"} for code in codes), codes
    return [int(code, 2) for code in codes]


def reference(steps):
    """Gear-shift integrator written from its description: steps of 16, 8, 4, 2, 1, halving at
    each change of sign, then one LSB for every four decisions of one sign. High lowers the code."""
    code, gear, previous, run, codes = 64, 0, None, 0, []
    for enable, decision in steps:
        if enable:
            turned = previous is not None and decision != previous
            if turned and gear < 5:
                gear += 1
            if gear < 5:
                step = 16 >> gear
            else:
                run = 1 if turned else run + 1
                step = 1 if run == 4 else 0
                run %= 4
            code = min(127, max(0, code - step if decision else code + step))
            previous = decision
        codes.append(code)
    return codes


def test_reset_code_is_mid_and_known(build):
    reset, _ = play(build, [(0, 0)] * 3)
    assert reset == "1000000"


def test_low_decisions_raise_the_code_to_its_top(build):
    _, codes = play(build, [(1, 0)] * 6)
    assert as_numbers(codes) == [80, 96, 112, 127, 127, 127]


def test_high_decisions_lower_the_code_to_zero(build):
    _, codes = play(build, [(1, 1)] * 6)
    assert as_numbers(codes) == [48, 32, 16, 0, 0, 0]


def test_gears_halve_at_each_turn_then_count_four(build):
    decisions = [0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    expected = [80, 96, 88, 80, 84, 82, 83, 83, 83, 83, 82, 82, 82, 82, 82, 83]
    _, codes = play(build, [(1, decision) for decision in decisions])
    assert as_numbers(codes) == expected
    assert reference([(1, decision) for decision in decisions]) == expected


def test_code_holds_while_disabled(build):
    steps = [(0, 1)] * 4 + [(1, 1), (0, 0), (0, 0), (1, 0)]
    _, codes = play(build, steps)
    assert as_numbers(codes) == [64, 64, 64, 64, 48, 48, 48, 56]


def test_random_decisions_match_the_reference(build):
    generator = random.Random(20261220)
    steps = []
    for _ in range(60):
        bias = generator.random()
        steps += [(int(generator.random() > 0.1), int(generator.random() < bias))
                  for _ in range(generator.randint(5, 40))]
    _, codes = play(build, steps)
    assert as_numbers(codes) == reference(steps)


def test_cosim_wrapper_builds(tmp_path):
    sources = [ROOT / "rtl" / "iq_cosim.sv", ROOT / "rtl" / "iq_integrator.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "cosim.vvp"), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr, built.stderr
