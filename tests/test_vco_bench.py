import re
import subprocess
from pathlib import Path

import pytest

import decks

from model import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "vco.sp"
FAULT = ROOT / "tests" / "faults" / "vco_bank_drains_to_vdda.patch"

# STAND-IN OSCILLATOR
# Ideal sources on the nodes that the bench's control section reads. The frequency
# follows the bank code, tuning voltage and supply step through the parameters the
# bench alters, so every figure has a known answer. The tail dips to 0.4 V, the tank
# peaks 0.5 V higher and a bank drain jumps to 3 V at 0.5 ns, before the settle
# window, and none of it may count.
STAND_IN = """vco bench known answer
.param vtune_set=0.575 code=32 supply_step=0 vdda=2.5 vdd=1.2
.param lock={lock} step={step} offset={offset} k1={k1} k2={k2} push={push}

vosc vdda_osc 0 {{vdda+supply_step}}
rload vdda_osc 0 500
vbn_source vbn 0 sin(1.05 0.1 {{2*(8448e6+offset)}})
vbank0 bank0 0 {bank0}
vbank1 bank1 0 1.2
vbank2 bank2 0 1.2
vbank3 bank3 0 1.2
vbank4 bank4 0 1.2
vbank5 bank5 0 {bank5}
xdut tank_p tank_n vdda_osc stand_in

.subckt stand_in tank_p tank_n supply
vring_p ring_p supply sin(0 {amp_p} {{8448e6 + offset + step*(lock-code) + k1*(vtune_set-0.575)
+ + k2*(vtune_set-0.575)*(vtune_set-0.575) + push*supply_step}})
vkick_p tank_p ring_p pwl(0 0 0.4n 0 0.5n 0.5 0.6n 0)
vtank_n tank_n supply sin(0 -{amp_n} {{8448e6 + offset + step*(lock-code) + k1*(vtune_set-0.575)
+ + k2*(vtune_set-0.575)*(vtune_set-0.575) + push*supply_step}})
vtail tail 0 pwl(0 1.0 0.4n 1.0 0.5n 0.4 0.6n 1.0)
ebase_p base_p_follow 0 tank_n 0 {gain}
vbase_p base_p base_p_follow {base_offset}
ebase_n base_n_follow 0 tank_p 0 {gain}
vbase_n base_n base_n_follow {base_offset}
vgate_low_p gate_low_p 0 sin({gate_low} 0.2 1e9)
vgate_low_n gate_low_n 0 0.5
vgate_high_p gate_high_p 0 0.5
vgate_high_n gate_high_n 0 sin({gate_high} 0.2 1e9)
vchannel channel 0 {channel}
vreplica_low replica_low 0 {replica}
vreplica_source replica_source 0 {replica_source}
vbase_bias supply base_bias sin({pmos} 0.05 3e9)
vdrain0 bank0_p 0 {drain0}
vsource0 bank0_n 0 {source0}
vdrain1 bank1_p 0 0
vsource1 bank1_n 0 0
vdrain2 bank2_p 0 pwl(0 0 0.4n 0 0.5n 3 0.6n 0)
vsource2 bank2_n 0 0
vdrain3 bank3_p 0 0
vsource3 bank3_n 0 0
vdrain4 bank4_p 0 0
vsource4 bank4_n 0 0
vdrain5 bank5_p 0 {drain5}
vsource5 bank5_n 0 0
.ends
"""

CASES = {
    # lock code above 32, tank_n swings more; the high varactor half peaks highest
    # against its bulk, and bit 5, off, takes a planted 1.7 V spike on its drain
    "high": dict(lock=37, step=18.5e6, offset=3e6, k1=160e6, k2=200e6, push=40e6, amp_p=0.3, amp_n=0.32,
                 gain=0.9, base_offset=-0.55, gate_low=1.0, gate_high=1.2, channel=0.45, replica=1.0,
                 replica_source=0.45, pmos=0.45, bank0=1.2, drain0=0, source0=0, bank5=0,
                 drain5="pwl(0 0 3.1n 0 3.2n 1.7 3.3n 0)", varactor_peak=1.2 + 0.2, switch_peak=1.7),
    # lock code below 32 with a step of 25 MHz, so the nominal 19 MHz misses it by
    # four codes; tank_p swings more; the low half peaks highest against the
    # channel, which dips to -0.4 V at 3 ns, and bit 0, off, sees 1.5 V from drain
    # to source
    "low": dict(lock=20, step=25e6, offset=-4e6, k1=150e6, k2=-160e6, push=-30e6, amp_p=0.3, amp_n=0.28,
                gain=0.9, base_offset=-0.55, gate_low=1.25, gate_high=0.9,
                channel="pwl(0 0.3 2.9n 0.3 3.0n -0.4 3.1n 0.3)", replica=0.95, replica_source=0.4,
                pmos=0.52, bank0=0, drain0="sin(0 0.75 2e9)", source0="sin(0 -0.75 2e9)", bank5=1.2, drain5=0,
                varactor_peak=1.25 + 0.4, switch_peak=1.5),
}


def deck(case, tmp_path):
    path = tmp_path / "known.sp"
    path.write_text(STAND_IN.format(**case) + ".tran 2.37p 3.65n 0 2.37p\n" + decks.control_section(BENCH) + ".end\n")
    return path


def figures(path):
    return decks.run_deck(path)


def expected(case):
    d = 0.125
    f_mid = 8448e6 + case["offset"]
    k_mid = case["k1"]
    k_low = case["k1"] - case["k2"] * d
    k_high = case["k1"] + case["k2"] * d
    amp_p, amp_n = case["amp_p"], case["amp_n"]
    supply_high = 2.525
    supply_low = 2.475
    return {
        "lock_code": case["lock"],
        "f_mid_ghz": f_mid / 1e9,
        "k_vco_mhz_per_v": k_mid / 1e6,
        "k_vco_low_mhz_per_v": k_low / 1e6,
        "k_vco_high_mhz_per_v": k_high / 1e6,
        "k_vco_spread_pct": 100 * max(abs(k_low / k_mid - 1), abs(k_high / k_mid - 1)),
        "pushing_mhz_per_v": case["push"] / 1e6,
        "pushing_magnitude_mhz_per_v": abs(case["push"]) / 1e6,
        "vtune_lock_v": 0.575 - case["offset"] / k_mid,
        # tail held at 1.0 V after start-up, vbn peaks at 1.15 V
        "pair_vce_peak_v": supply_high + max(amp_p, amp_n) - 1.0,
        "tail_vbc_max_v": 0.15,
        # each base is gain times the far side plus the offset, in antiphase with its collector
        "pair_vcb_peak_v": (1 - case["gain"]) * supply_high - case["base_offset"]
        + max(amp_p + case["gain"] * amp_n, amp_n + case["gain"] * amp_p),
        "pair_vbc_max_v": (case["gain"] - 1) * supply_low + case["base_offset"]
        + max(amp_p + case["gain"] * amp_n, amp_n + case["gain"] * amp_p),
        "varactor_peak_v": case["varactor_peak"],
        "bank_switch_peak_v": case["switch_peak"],
        "base_pmos_peak_v": case["pmos"] + 0.05,
        "i_vco_ma": 2.5 / 500 * 1e3,
    }


@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answer(name, tmp_path):
    case = CASES[name]
    log, found = figures(deck(case, tmp_path))
    for figure, value in expected(case).items():
        assert figure in found, f"{figure} missing\n{log[-3000:]}"
        # The spread is a difference of secants, so it takes an absolute tolerance. The
        # crossings are interpolated on the 2.37 ps grid, up to about 2 fs off, which
        # leaves about 0.2 MHz/V of error in a pushing taken over 50 mV.
        tolerance = {"k_vco_spread_pct": 0.1, "pushing_mhz_per_v": 0.3, "pushing_magnitude_mhz_per_v": 0.3}.get(figure, 2e-3)
        assert found[figure] == pytest.approx(value, rel=2e-3, abs=tolerance), figure


def test_dead_tank_fails(tmp_path):
    # A still tank has no crossings. ngspice goes on after the failed measure and
    # prints figures, so signoff voids the run on its error lines.
    log, found = figures(deck(dict(CASES["high"], amp_p=0, amp_n=0), tmp_path))
    assert re.search(r"^Error: .*period", log, re.M)


def test_missing_node_fails(tmp_path):
    path = deck(CASES["high"], tmp_path)
    path.write_text(path.read_text().replace("vtail tail 0", "vtail tail_elsewhere 0"))
    log, found = figures(path)
    assert re.search(r"^Error: .*xdut\.tail", log, re.M)


def test_missing_bank_node_fails(tmp_path):
    path = deck(CASES["low"], tmp_path)
    path.write_text(path.read_text().replace("vdrain3 bank3_p 0", "vdrain3 bank3_elsewhere 0"))
    log, found = figures(path)
    assert re.search(r"^Error: .*bank3_p", log, re.M)


# PLANTED OVER-VOLTAGE
# The whole bench on the kit at typ, with a copy of the oscillator carrying the
# planted bug. Only its bank row may trip. Without ngspice or the kit it fails.
def planted_netlist(setting, folder):
    original = (ROOT / "circuits" / "vco.spice").read_text()
    copy = folder / "vco.spice"
    copy.write_text(original)
    subprocess.run(["patch", "-s", str(copy), str(FAULT)], check=True, capture_output=True, text=True)
    patched = copy.read_text()
    assert patched != original
    netlist = folder / "planted_cells.spice"
    netlist.write_text(setting.netlist_text.replace(original, patched))
    return netlist


def test_planted_bank_over_voltage(tmp_path):
    setting = spice.Setting(by_hand="typ", folder=tmp_path)
    netlist = planted_netlist(setting, tmp_path)
    lines = BENCH.read_text().split("\n")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:] if not line.startswith(".include ../circuits/")]
    deck = "\n".join([lines[0], f'.include "{setting.header}"', f'.include "{netlist}"'] + body)
    log, _ = spice.run(setting, "vco_planted", deck)
    found = spice.values(log)
    assert found["bank_switch_peak_v"] > 2.0
    assert found["varactor_peak_v"] < 1.5
    assert found["base_pmos_peak_v"] < 1.5


def test_bench_without_control_section_fails(tmp_path):
    broken = tmp_path / "vco.sp"
    broken.write_text(BENCH.read_text().replace(".control", "* control"))
    with pytest.raises(ValueError):
        decks.control_section(broken)
