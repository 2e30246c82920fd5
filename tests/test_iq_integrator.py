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


APPROXIMATION = (32, 32, 16, 16, 8, 4, 2, 1)


def reference(steps):
    """The integrator written from its description. From mid code, one approximation step a
    decision (32, 32, 16, 16, 8, 4, 2, 1), restarted from mid code by an enable while unfinished,
    then one LSB for every two decisions of one sign. High lowers the code."""
    code, taken, done, pending, previous, codes = 64, 0, False, False, None, []
    for enable, decision in steps:
        if not enable:
            taken = taken if done else 0
            pending = False
        elif not done:
            base = 64 if taken == 0 else code
            step = APPROXIMATION[taken]
            code = min(127, max(0, base - step if decision else base + step))
            taken += 1
            done = taken == len(APPROXIMATION)
        else:
            if pending and decision == previous:
                code = min(127, max(0, code - 1 if decision else code + 1))
                pending = False
            else:
                pending, previous = True, decision
        codes.append(code)
    return codes


def closed_loop(target, enables):
    """Codes of the reference closed around an ideal detector with the given target."""
    code, pairs = 64, []
    for enable in enables:
        pairs.append((enable, int(code > target)))
        code = reference(pairs)[-1]
    return pairs


def test_reset_code_is_mid_and_known(build):
    reset, _ = play(build, [(0, 0)] * 3)
    assert reset == "1000000"


def test_low_decisions_raise_the_code_to_its_top(build):
    _, codes = play(build, [(1, 0)] * 10)
    assert as_numbers(codes) == [96, 127, 127, 127, 127, 127, 127, 127, 127, 127]


def test_high_decisions_lower_the_code_to_zero(build):
    _, codes = play(build, [(1, 1)] * 10)
    assert as_numbers(codes) == [32, 0, 0, 0, 0, 0, 0, 0, 0, 0]


def test_approximation_takes_the_large_steps_twice(build):
    decisions = [0, 1, 1, 0, 1, 0, 0, 1]
    expected = [96, 64, 48, 64, 56, 60, 62, 61]
    _, codes = play(build, [(1, decision) for decision in decisions])
    assert as_numbers(codes) == expected
    assert reference([(1, decision) for decision in decisions]) == expected


def test_a_second_large_step_undoes_the_first(build):
    # The first decision saw a detector that had not settled and went the wrong way.
    decisions = [1, 0, 0, 1, 1, 0, 1, 0]
    expected = [32, 64, 80, 64, 56, 60, 58, 59]
    _, codes = play(build, [(1, decision) for decision in decisions])
    assert as_numbers(codes) == expected


def test_tracking_steps_once_for_every_two_decisions_of_one_sign(build):
    decisions = [0, 0, 0, 0, 0, 0, 0, 0] + [1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 0]
    expected = [96, 127, 127, 127, 127, 127, 127, 127] + [127, 126, 126, 126, 126, 125, 125, 126, 126, 127, 127]
    _, codes = play(build, [(1, decision) for decision in decisions])
    assert as_numbers(codes) == expected
    assert reference([(1, decision) for decision in decisions]) == expected


def test_tracking_saturates_at_zero(build):
    _, codes = play(build, [(1, 1)] * 14)
    assert as_numbers(codes) == [32] + [0] * 13


@pytest.mark.parametrize("target", [0.4, 17.5, 48.6, 63.5, 64.5, 101.2, 126.6])
def test_an_ideal_detector_is_reached_within_one_lsb(build, target):
    pairs = closed_loop(target, [1] * 14)
    _, codes = play(build, pairs)
    codes = as_numbers(codes)
    assert codes == reference(pairs)
    assert abs(codes[7] - target) < 1 and abs(codes[-1] - target) < 1


def test_code_holds_while_disabled(build):
    steps = [(0, 1)] * 4 + [(1, 1), (0, 0), (0, 0)]
    _, codes = play(build, steps)
    assert as_numbers(codes) == [64, 64, 64, 64, 32, 32, 32]


@pytest.mark.parametrize("dropped_after", range(1, 8))
def test_a_drop_during_the_approximation_restarts_it_from_mid(build, dropped_after):
    # Target 66: the first decision takes the code to 96, so resuming from where the
    # approximation stopped would need many tracking steps.
    target = 66.4
    enables = [1] * dropped_after + [0] * 3 + [1] * 20
    pairs = closed_loop(target, enables)
    _, codes = play(build, pairs)
    codes = as_numbers(codes)
    assert codes == reference(pairs)
    held = codes[dropped_after - 1]
    assert codes[dropped_after:dropped_after + 3] == [held] * 3
    restart = codes[dropped_after + 3]
    assert restart in (32, 96)
    assert abs(codes[dropped_after + 3 + 7] - target) < 1 and abs(codes[-1] - target) < 1


def test_an_enable_after_the_approximation_resumes_tracking(build):
    target = 40.3
    enables = [1] * 12 + [0] * 4 + [1] * 6
    pairs = closed_loop(target, enables)
    _, codes = play(build, pairs)
    codes = as_numbers(codes)
    assert codes == reference(pairs)
    assert codes[11:16] == [codes[11]] * 5
    assert all(abs(code - target) < 1.5 for code in codes[8:])


def test_resumed_tracking_counts_two_decisions_afresh(build):
    # One high decision before the drop and one after it are not two of one sign.
    steps = [(1, 0)] * 8 + [(1, 1), (0, 1), (1, 1), (1, 1)]
    _, codes = play(build, steps)
    assert as_numbers(codes) == [96, 127, 127, 127, 127, 127, 127, 127, 127, 127, 127, 126]
    assert reference(steps) == as_numbers(codes)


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
