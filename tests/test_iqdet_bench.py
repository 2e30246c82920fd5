import re
from pathlib import Path

import pytest

import decks

BENCH = Path(__file__).resolve().parents[1] / "benches" / "iqdet.sp"

# STAND-IN DETECTOR
# I and Q are sine waves at 4.224 GHz with Q late by 90 deg plus the skew, which
# steps by 10 deg at 17.25 ns as the bench's does. The output is the detector's
# answer to that skew, gain times (skew - null), with a known share of the step
# left at the second decision and an 8.448 GHz ripple on top.
STAND_IN = """iqdet bench known answer
.param period=236.742p gain={gain} null={null} skew={skew} residual={residual} ripple={ripple}
.param before={{gain*(skew-5-null)}} after={{gain*(skew+5-null)}}
.param next={{after-residual*(after-before)}}
vsup_a vdda 0 2.5
vi_det vdda vdda_detector 0
idetector vdda_detector 0 {current}

vskew skew_now 0 pwl(0 {{skew-5}} 17.25n {{skew-5}} 17.29n {{skew+5}})
bi_p {i_p} 0 v = 2.2 + 0.2 * sin(2 * pi * time / period)
bi_n i_n 0 v = 2.2 - 0.2 * sin(2 * pi * time / period)
bq_p q_p 0 v = 2.2 + 0.2 * sin(2 * pi * time / period - pi / 180 * (90 + v(skew_now)))
bq_n q_n 0 v = 2.2 - 0.2 * sin(2 * pi * time / period - pi / 180 * (90 + v(skew_now)))
vlevel level 0 pwl(0 {{before}} 17.25n {{before}} 24.8115n {{next}} 30n {{after}})
bout_p out_p 0 v = 0.7 + (v(level) + ripple * sin(4 * pi * time / period)) / 2
bout_n out_n 0 v = 0.7 - (v(level) + ripple * sin(4 * pi * time / period)) / 2
.tran 4.7348p 40.1n 0 4.7348p
"""

CASE = dict(gain=14e-3, null=-0.12, skew=0.3, residual=0.03, ripple=1e-3, current=0.8e-3)



def figures(tmp_path, i_p="i_p", **changes):
    path = tmp_path / "known.sp"
    path.write_text(STAND_IN.format(i_p=i_p, **dict(CASE, **changes)) + decks.control_section(BENCH) + ".end\n")
    return decks.run_deck(path)


@pytest.mark.parametrize("skew, null", [(0.3, -0.12), (-0.6, 0.25)])
def test_known_answer(skew, null, tmp_path):
    log, found = figures(tmp_path, skew=skew, null=null)
    gain = CASE["gain"]
    before, after = gain * (skew - 5 - null), gain * (skew + 5 - null)
    expected = {
        "gain_mv_per_deg": 14.0,
        "offset_deg": (after + before) / 2 / gain,
        "input_skew_deg": skew,
        "input_step_deg": 10.0,
        # the null is where the output crosses zero; the offset carries the opposite sign
        "detector_offset_deg": -null,
        "step_residual_pct": 3.0,
        "ripple_mv": 2.0,
        "out_cm_v": 0.7,
        "iqdet_ma": 0.8,
    }
    for figure, value in expected.items():
        assert figure in found, f"{figure} missing\n{log[-3000:]}"
        tolerance = {"detector_offset_deg": 0.01, "input_skew_deg": 0.01, "offset_deg": 0.01,
                     "step_residual_pct": 0.1, "ripple_mv": 0.01}.get(figure, 1e-3)
        assert found[figure] == pytest.approx(value, rel=2e-3, abs=tolerance), figure


def test_a_missing_input_fails(tmp_path):
    log, found = figures(tmp_path, i_p="i_p_elsewhere")
    assert re.search(r"^Error", log, re.M)
    assert "detector_offset_deg" not in found


def test_bench_without_control_section_fails(tmp_path):
    broken = tmp_path / "iqdet.sp"
    broken.write_text(BENCH.read_text().replace(".control", "* control"))
    with pytest.raises(ValueError):
        decks.control_section(broken)
