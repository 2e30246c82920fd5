import importlib.util
import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("iq_bench", ROOT / "benches" / "iq.py")
iq = importlib.util.module_from_spec(SPEC)
sys.dont_write_bytecode = True  # benches/ is no package
SPEC.loader.exec_module(iq)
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


APPROXIMATION = (32, 32, 16, 8, 4, 4, 2, 1, 1)


def reference(steps):
    """The integrator written from its description. From mid code, one approximation step a
    decision (32, 32, 16, 8, 4, 4, 2, 1, 1), restarted from mid code by an enable while unfinished,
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


def test_approximation_takes_its_steps_in_order(build):
    decisions = [0, 1, 1, 0, 1, 0, 0, 1, 0]
    expected = [96, 64, 48, 56, 52, 56, 58, 57, 58]
    _, codes = play(build, [(1, decision) for decision in decisions])
    assert as_numbers(codes) == expected
    assert reference([(1, decision) for decision in decisions]) == expected


@pytest.mark.parametrize("decisions, expected", [
    # The first decision saw a detector that had not settled from the start and went the wrong way.
    ([1, 0, 0, 1, 1, 0, 1, 0, 0], [32, 64, 80, 72, 68, 72, 70, 71, 72]),
    # The decision after the first 4 LSB step saw part of the 8 LSB step and went the wrong way.
    ([0, 1, 0, 1, 0, 1, 1, 0, 1], [96, 64, 80, 72, 76, 72, 70, 71, 70]),
    # The decision after the 2 LSB step saw part of it, and the second 1 LSB step undoes the first.
    ([1, 0, 1, 1, 0, 0, 1, 0, 1], [32, 64, 48, 40, 44, 48, 46, 47, 46])])
def test_a_repeated_step_undoes_the_decision_before(build, decisions, expected):
    _, codes = play(build, [(1, decision) for decision in decisions])
    assert as_numbers(codes) == expected
    assert reference([(1, decision) for decision in decisions]) == expected


def test_tracking_steps_once_for_every_two_decisions_of_one_sign(build):
    decisions = [0] * 9 + [1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 0]
    expected = [96] + [127] * 8 + [127, 126, 126, 126, 126, 125, 125, 126, 126, 127, 127]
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
    assert abs(codes[8] - target) < 1 and abs(codes[-1] - target) < 1


def test_code_holds_while_disabled(build):
    steps = [(0, 1)] * 4 + [(1, 1), (0, 0), (0, 0)]
    _, codes = play(build, steps)
    assert as_numbers(codes) == [64, 64, 64, 64, 32, 32, 32]


@pytest.mark.parametrize("dropped_after", range(1, 9))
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
    assert abs(codes[dropped_after + 3 + 8] - target) < 1 and abs(codes[-1] - target) < 1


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
    steps = [(1, 0)] * 9 + [(1, 1), (0, 1), (1, 1), (1, 1)]
    _, codes = play(build, steps)
    assert as_numbers(codes) == [96] + [127] * 11 + [126]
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


# THE TRIM AGAINST A DETECTOR THAT SETTLES
# The detector is taken as two equal poles behind 1 ns of corrector delay, fitted so that a code
# step leaves `residual` of itself at the next decision, 7.58 ns after the update. The iqdet bench
# measures that share (step_residual_pct), and its row allows 5 %. A negative share is an
# overshoot, as at fast.
T_CTRL = 1 / 66e6
TARGETS = np.arange(0.305, 126.7, 0.01)   # never on a code, where an ideal detector has no sign


def left_of_step(residual, delay=1e-9):
    """Share of a code step that the detector has yet to show, as a function of the time since the update."""
    if residual == 0:
        return lambda time: 0.0
    def left(time, tau):
        x = max(time - delay, 0.0) / tau
        return math.exp(-x) * (1 + x)
    low, high = 1e-12, 1e-7
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if left(T_CTRL / 2, middle) < abs(residual) else (low, middle)
    return lambda time: math.copysign(left(time, low), residual)


def trim(targets, decisions, residual, start_error=0.0):
    """Codes and decisions of the reference integrator closed around the detector, for every
    target at once. start_error (LSB) is what the detector still carries from the start at the
    first decision."""
    left = left_of_step(residual)
    code = np.full(targets.size, 64)
    taken, pending, previous = 0, np.zeros(targets.size, bool), np.zeros(targets.size, int)
    steps, codes, signs = [], [], []
    for index in range(decisions):
        seen = code + (start_error if index == 0 else 0.0)
        for when, moved in steps:
            seen = seen - moved * left(index * T_CTRL - when)
        decision = (seen > targets).astype(int)
        if taken < len(APPROXIMATION):
            new = np.clip(np.where(decision == 1, code - APPROXIMATION[taken], code + APPROXIMATION[taken]), 0, 127)
            taken += 1
        else:
            advance = pending & (decision == previous)
            new = np.where(advance, np.clip(np.where(decision == 1, code - 1, code + 1), 0, 127), code)
            pending, previous = ~advance, decision
        steps.append((index * T_CTRL + T_CTRL / 2, new - code))
        code = new
        codes.append(code)
        signs.append(decision)
    return np.array(codes).T, np.array(signs).T


def misses(targets, codes, signs):
    """Targets whose trace the bench would not judge: not settled, one code held at the end, or
    the last code 1 LSB or more from the target."""
    missed = []
    for target, trace, decided in zip(targets, codes.tolist(), signs.tolist()):
        try:
            last = iq.trimmed_code(trace, decided)
        except WaveformError:
            missed.append(target)
            continue
        if abs(last - target) >= 1 or len(iq.held_windows(trace)) != 2:
            missed.append(target)
    return missed


def test_the_vector_trim_is_the_reference():
    generator = random.Random(20261221)
    targets = np.array([generator.uniform(0.3, 126.7) for _ in range(40)])
    codes, signs = trim(targets, 20, 0.0)
    for target, trace, decided in zip(targets, codes.tolist(), signs.tolist()):
        assert trace == reference([(1, decision) for decision in decided])
        assert decided == [int(code > target) for code in [64] + trace[:-1]]


@pytest.mark.parametrize("residual", [-0.05, -0.012, 0.0, 0.007, 0.027, 0.05])
def test_every_target_is_trimmed_within_the_bench_decisions(residual):
    codes, signs = trim(TARGETS, iq.DECISIONS, residual)
    assert misses(TARGETS, codes, signs) == []


@pytest.mark.parametrize("start_error", [-16.0, 16.0])
def test_a_detector_not_settled_from_the_start_is_undone(start_error):
    codes, signs = trim(TARGETS, iq.DECISIONS, 0.05, start_error)
    assert misses(TARGETS, codes, signs) == []


def test_a_detector_too_slow_for_the_trim_is_seen():
    # With a fifth of each step left at the decision, the trim ends on one code or walks.
    codes, signs = trim(TARGETS, iq.DECISIONS, 0.2)
    assert len(misses(TARGETS, codes, signs)) > 100
