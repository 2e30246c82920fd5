import re
from pathlib import Path

import pytest

import decks

BENCH = Path(__file__).resolve().parents[1] / "benches" / "vmon.sp"

# STAND-IN MONITOR
# A 72 kOhm ladder gives taps at 0.70 and 0.45 V from 1.2 V. vtune reaches each comparator
# through one RC of time constant tau. Ideal switches sample the input difference
# while the clock is low and pass the decision to the output while it is high, so
# each output takes the sign of its input at every rising edge and holds it.
STAND_IN = """vmon bench known answer
.param period=15.1515n vdd=1.2 tau={tau} shift_low={shift_low} polarity={polarity}
vsup vdd 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} {{period/2}} 100p 100p {{period/2-100p}} {{period}})
rclk clk_src clk 300
vtune tune_src 0 pwl(0 0.575 1 0.575)
r3 tune_src vtune 1k
c3 vtune 0 1p
xdut vtune clk {above} {below} vdd 0 vmon
c_wa {above} 0 5f
c_wb {below} 0 5f

.subckt vmon vtune clk above below vdd vss
r1 vdd ref_high 30k
r2 ref_high ref_low 15k
r3 ref_low vss 27k
rsense vtune sense 1meg
bkick vtune vss i = (v(clk) > 0.6 ? 1 : 0) * (time < 10u ? {kick_early} : {kick_late})
csense sense vss {{tau/1meg}}
eclock clock_low vss vdd clk 1
bhigh high_in vss v = polarity * (v(sense) - v(ref_high))
blow low_in vss v = polarity * (v(ref_low) + shift_low - v(sense))
shigh high_in high_held clock_low vss switch
slow low_in low_held clock_low vss switch
chigh high_held vss 10f
clow low_held vss 10f
bhigh_decide high_decided vss v = v(high_held) > 0 ? v(vdd) : 0
blow_decide low_decided vss v = v(low_held) > 0 ? v(vdd) : 0
shigh_pass high_decided high_passed clk vss switch
slow_pass low_decided low_passed clk vss switch
chigh_pass high_passed vss 500f
clow_pass low_passed vss 500f
eabove above vss high_passed vss 1
ebelow below vss {low_output} vss 1
.model switch sw vt=0.6 vh=0.01 ron=100 roff=1e12
.ends
"""


def figures(tmp_path, tau=3e-6, shift_low=0.0, polarity=1, above="above", below="below",
            low_output="low_passed", kick=(0.0, 0.0), ladder_low="ref_low"):
    path = tmp_path / "known.sp"
    netlist = STAND_IN.format(tau=tau, shift_low=shift_low, polarity=polarity, above=above, below=below,
                              low_output=low_output, kick_early=kick[0], kick_late=kick[1])
    netlist = netlist.replace("ref_low", ladder_low)
    path.write_text(netlist + decks.control_section(BENCH) + ".end\n")
    return decks.run_deck(path)


@pytest.mark.parametrize("tau", [1e-6, 5e-6])
def test_an_ideal_monitor_decides_every_level(tau, tmp_path):
    log, found = figures(tmp_path, tau=tau)
    assert found.get("vmon_wrong_decisions") == 0, log[-3000:]
    assert found["ref_high_v"] == pytest.approx(0.70, abs=1e-4)
    assert found["ref_low_v"] == pytest.approx(0.45, abs=1e-4)


def test_a_stuck_low_output_misses_the_two_levels_under_its_tap(tmp_path):
    # below never leaves 0, so 0.40 V and the level under the low tap each miss four reads
    log, found = figures(tmp_path, low_output="vss")
    assert found.get("vmon_wrong_decisions") == 8, log[-3000:]


def test_swapped_outputs_miss_every_read_where_they_differ(tmp_path):
    # above and below differ at four of the seven levels, two bits wrong at each of four reads
    log, found = figures(tmp_path, above="below", below="above")
    assert found.get("vmon_wrong_decisions") == 32, log[-3000:]


def test_a_low_threshold_40_mv_high_misses_the_two_levels_over_its_tap(tmp_path):
    # 0.575 V is read as soon as the inputs have passed the low tap by 5 mV, so with a
    # threshold at 0.49 V it misses as the level 15 mV over the tap does
    log, found = figures(tmp_path, shift_low=0.040)
    assert found.get("vmon_wrong_decisions") == 8, log[-3000:]


@pytest.mark.parametrize("kick", [(4e-6, 4e-6), (4e-6, 1e-6), (1e-6, 4e-6)])
def test_the_largest_kick_is_read_on_vtune(kick, tmp_path):
    # Current for half of each cycle into 1 kOhm, whose 1 pF settles in 1 ns. The first
    # step ends before 10 us and the others after it, so the largest kick is read
    # whichever part of the run carries it. Its 2 mV mean pull stays inside the
    # bench's 5 mV margin.
    log, found = figures(tmp_path, kick=kick)
    assert found.get("vtune_kick_mv_pp") == pytest.approx(max(kick) * 1e6, rel=0.05), log[-3000:]
    assert found.get("vmon_wrong_decisions") == 0


def test_an_inverted_monitor_misses_every_read(tmp_path):
    # at each of the seven levels both outputs are wrong at each of four reads
    log, found = figures(tmp_path, polarity=-1)
    assert found.get("vmon_wrong_decisions") == 56, log[-3000:]


def test_a_monitor_slower_than_the_held_levels_misses(tmp_path):
    log, found = figures(tmp_path, tau=12e-6)
    assert found.get("vmon_wrong_decisions", 0) > 0, log[-3000:]


def test_a_missing_output_fails(tmp_path):
    log, found = figures(tmp_path, below="below_elsewhere")
    assert "vmon_wrong_decisions" not in found
    assert re.search(r"^Error", log, re.M)


def test_a_missing_ladder_fails(tmp_path):
    log, found = figures(tmp_path, ladder_low="tap_low")
    assert "vmon_wrong_decisions" not in found
    assert re.search(r"^Error: vmon's taps", log, re.M)
