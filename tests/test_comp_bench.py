import re
from pathlib import Path

import pytest

import decks

BENCH = Path(__file__).resolve().parents[1] / "benches" / "comp.sp"

# STAND-IN COMPARATOR
# Ideal switches sample the input while the clock is low and pass the decision to d
# while it is high, so d takes the sign of in_p - in_n - threshold at each rising
# edge and holds it for the cycle, with no offset of its own.
STAND_IN = """comp bench known answer
.param period=15.1515n vdd=1.2 threshold={threshold} polarity={polarity}
vsup vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} {{period/2}} 100p 100p {{period/2-100p}} {{period}})
rclk clk_src clk 100
vcm_n src_n 0 0.7
vcm_p cm_p 0 0.7
vdiff src_p cm_p pulse(0 0 {{period/2+1n}} 100p 100p 1u 2u)
rin_p src_p in_p 5k
rin_n src_n in_n 5k
cin_p in_p 0 1p
cin_n in_n 0 1p
rsupply vdd 0 100k

ediff difference 0 in_p in_n 1
eclock clock_low 0 vdd clk 1
ssample difference held clock_low 0 switch
chold held 0 10f
bdecide decided 0 v = polarity * (v(held) - threshold) > 0 ? {{vdd}} : 0
spass decided passed clk 0 switch
cpass passed 0 500f
ed {output} 0 passed 0 1
rd {output} 0 1meg
.model switch sw vt=0.6 vh=0.01 ron=100 roff=1e12
"""



def figures(tmp_path, threshold_mv, polarity=1, output="d"):
    path = tmp_path / "known.sp"
    netlist = STAND_IN.format(threshold=threshold_mv * 1e-3, polarity=polarity, output=output)
    path.write_text(netlist + decks.control_section(BENCH) + ".end\n")
    return decks.run_deck(path)


@pytest.mark.parametrize("threshold_mv", [2.7, -7.3])
def test_threshold_is_found_with_its_size_and_sign(threshold_mv, tmp_path):
    log, found = figures(tmp_path, threshold_mv)
    assert "threshold_mv" in found, log[-3000:]
    # ten halvings of 51.2 mV leave a bracket of 0.05 mV
    assert found["threshold_mv"] == pytest.approx(threshold_mv, abs=0.05)


def test_decisions_are_read_about_the_threshold(tmp_path):
    # 1 mV either side of a 7 mV threshold lies on the positive side of zero both times
    log, found = figures(tmp_path, 7.0)
    for tag, expected in (("m10", 0), ("m1", 0), ("p1", 1), ("p10", 1)):
        assert found[f"decision_{tag}"] == expected, tag
        assert found[f"decision_changes_{tag}"] == 0, tag
        # the pass switch charges 500 fF through 100 Ohm, about 35 ps to half swing
        assert 25 < found[f"clk_to_d_ps_{tag}"] < 45, tag
        # 1.2 V across 100 kOhm
        assert found[f"idd_ua_{tag}"] == pytest.approx(12, rel=1e-3), tag


@pytest.mark.parametrize("threshold_mv, polarity", [(40.0, 1), (-40.0, 1), (0.0, -1)])
def test_a_threshold_outside_the_bracket_or_a_swapped_input_fails(threshold_mv, polarity, tmp_path):
    log, found = figures(tmp_path, threshold_mv, polarity)
    assert "threshold_mv" not in found
    assert re.search(r"^Error: comp decides .* its threshold lies outside", log, re.M)


def test_a_missing_output_fails(tmp_path):
    log, found = figures(tmp_path, 2.7, output="d_elsewhere")
    assert "threshold_mv" not in found
    assert re.search(r"^Error", log, re.M)


def test_bench_without_control_section_fails(tmp_path):
    broken = tmp_path / "comp.sp"
    broken.write_text(BENCH.read_text().replace(".control", "* control"))
    with pytest.raises(ValueError):
        decks.control_section(broken)
