import re
from pathlib import Path

import pytest

import decks

BENCHES = Path(__file__).resolve().parents[1] / "benches"

needs_ngspice = pytest.mark.usefixtures("ngspice")



def figures(tmp_path, stand_in, bench, drop=None):
    text = stand_in
    if drop:
        text = re.sub(rf"(?m)^{drop} .*\n", "", text)
    path = tmp_path / bench.name
    path.write_text(text + decks.control_section(bench) + ".end\n")
    return decks.run_deck(path)


# PRESET AND RELEASE
# Sources on the nets that the lpf bench reads. The probes sit the given resistance times
# 100 uA above their levels. Each C2 node is off its level by the given settle at 100 ns.
# The switch gates rise at 1 ns and fall through a tenth of vdda at 123.9, 125.9 and
# 127.9 ns, and each C2 node and tuning voltage steps to its offset only 2 ns before it
# is read, 100 ns after that, so a read at another time gives zero.
PRESET = """lpf bench known answer
vdda vdda 0 2.5
vprobe_low xprobe_low.nz 0 {{0.40 + 100u*{r_low}}}
vprobe_high xprobe_high.nz 0 {{0.75 + 100u*{r_high}}}
vpre vpre 0 0.575
vpre_bare vpre_bare 0 0.575
vpre_up vpre_up 0 0.75
vpre_down vpre_down 0 0.40
vnz xlpf.nz 0 pwl(0 0.95 100n {mid_c2} 110n 0.575)
vtune vtune 0 pwl(0 0.575 130n 0.575 131n {pull_tune})
vgate_bare xlpf_bare.gate 0 pwl(0 0 1n 2.5 123n 2.5 124n 0)
vnz_bare xlpf_bare.nz 0 pwl(0 0.575 222n 0.575 223n {bare_c2})
vtune_bare vtune_bare 0 pwl(0 0.575 222n 0.575 223n {bare_tune})
vgate_up xlpf_up.gate 0 pwl(0 0 1n 2.5 125n 2.5 126n 0)
vnz_up xlpf_up.nz 0 pwl(0 0 100n {up_settle} 110n 0.75 224n 0.75 225n {up_c2})
vtune_up vtune_up 0 pwl(0 0.75 224n 0.75 225n {up_tune})
vgate_down xlpf_down.gate 0 pwl(0 0 1n 2.5 127n 2.5 128n 0)
vnz_down xlpf_down.nz 0 pwl(0 0.95 100n {down_settle} 110n 0.40 226n 0.40 227n {down_c2})
vtune_down vtune_down 0 pwl(0 0.40 226n 0.40 227n {down_tune})
"""

# Settles, offsets and steps in mV for bare (mid for the settle), up and down, and the pull.
PRESET_CASES = {
    "worst last": dict(r_low=30, r_high=45, settle=(0.7, -0.9, 0.2), offset=(0.3, -0.4, 0.6),
                       step=(0.2, 0.1, -0.5), pull=0.4),
    "worst first": dict(r_low=50, r_high=45, settle=(-1.0, 0.2, 0.3), offset=(-0.8, 0.2, 0.1),
                        step=(-0.7, 0.3, 0.1), pull=-0.3),
}


def preset_deck(case):
    settle, offset, step = case["settle"], case["offset"], case["step"]
    return PRESET.format(r_low=case["r_low"], r_high=case["r_high"], mid_c2=0.575 + settle[0] / 1000,
                         up_settle=0.75 + settle[1] / 1000, down_settle=0.40 + settle[2] / 1000,
                         bare_c2=0.575 + offset[0] / 1000, up_c2=0.75 + offset[1] / 1000,
                         down_c2=0.40 + offset[2] / 1000, bare_tune=0.575 + step[0] / 1000,
                         up_tune=0.75 + step[1] / 1000, down_tune=0.40 + step[2] / 1000,
                         pull_tune=0.575 + case["pull"] / 1000)


@needs_ngspice
@pytest.mark.parametrize("name", sorted(PRESET_CASES))
def test_preset_known_answers(name, tmp_path):
    case = PRESET_CASES[name]
    log, found = figures(tmp_path, preset_deck(case), BENCHES / "lpf.sp")
    want = {
        "ron_040_ohm": case["r_low"], "ron_075_ohm": case["r_high"],
        "preset_ron_ohm": max(case["r_low"], case["r_high"]),
        "settle_mid_mv": case["settle"][0], "settle_up_mv": case["settle"][1],
        "settle_down_mv": case["settle"][2], "preset_settle_mv": max(map(abs, case["settle"])),
        "c2_offset_mv_bare": case["offset"][0], "c2_offset_mv_up": case["offset"][1],
        "c2_offset_mv_down": case["offset"][2], "c2_offset_mv": max(map(abs, case["offset"])),
        "release_step_mv_bare": case["step"][0], "release_step_mv_up": case["step"][1],
        "release_step_mv_down": case["step"][2], "release_step_mv": max(map(abs, case["step"])),
        "gate_delay_ns_bare": 2.6, "gate_delay_ns_up": 4.6, "gate_delay_ns_down": 6.6,
        "vmon_pull_mv": abs(case["pull"]),
    }
    for figure, value in want.items():
        assert figure in found, f"{figure} missing\n{log[-3000:]}"
        assert found[figure] == pytest.approx(value, abs=0.01), figure


@needs_ngspice
def test_preset_missing_net_fails(tmp_path):
    log, _ = figures(tmp_path, preset_deck(PRESET_CASES["worst last"]), BENCHES / "lpf.sp", drop="vgate_up")
    assert re.search(r"(?im)^error.*xlpf_up\.gate", log)


# POWER-UP
# The first gate carries a bump of gate_bump at 1.5 us, while vdd is still absent, and
# then the preset's full swing from 3 us, which must not count. Each C2 node is off its
# vpre by the given mV just before 4.99 us.
POWER = """lpf power-up known answer
vgate xlpf_first.gate 0 pwl(0 0 1.4u 0 1.5u {gate_bump} 1.6u 0 3u 0 3.1u 2.5)
vpre_first vpre_first 0 0.575
vnz_first xlpf_first.nz 0 pwl(0 0 4u 0.575 4.5u {first_c2})
vpre_second vpre_second 0 0.575
vnz_second xlpf_second.nz 0 pwl(0 0 4u 0.575 4.5u {second_c2})
"""


@needs_ngspice
@pytest.mark.parametrize("gate_bump, first_mv, second_mv", [(0.12, 0.3, -0.8), (0.05, -0.9, 0.2)])
def test_power_up_known_answers(tmp_path, gate_bump, first_mv, second_mv):
    deck = POWER.format(gate_bump=gate_bump, first_c2=0.575 + first_mv / 1000, second_c2=0.575 + second_mv / 1000)
    log, found = figures(tmp_path, deck, BENCHES / "lpf_power.sp")
    want = {"gate_without_vdd_v": gate_bump, "vdda_first_mv": abs(first_mv), "vdd_first_mv": abs(second_mv),
            "power_preset_mv": max(abs(first_mv), abs(second_mv))}
    for figure, value in want.items():
        assert figure in found, f"{figure} missing\n{log[-3000:]}"
        assert found[figure] == pytest.approx(value, abs=1e-3), figure


@needs_ngspice
def test_power_up_missing_net_fails(tmp_path):
    deck = POWER.format(gate_bump=0.1, first_c2=0.575, second_c2=0.575)
    log, _ = figures(tmp_path, deck, BENCHES / "lpf_power.sp", drop="vnz_second")
    assert re.search(r"(?im)^error.*xlpf_second\.nz", log)


def test_a_bench_without_control_section_fails(tmp_path):
    broken = tmp_path / "lpf.sp"
    broken.write_text((BENCHES / "lpf.sp").read_text().replace(".control", "* control"))
    with pytest.raises(ValueError):
        decks.control_section(broken)
