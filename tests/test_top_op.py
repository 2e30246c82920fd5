import importlib.util
import re
import sys
from pathlib import Path

import pytest

from model import spice

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(SPEC)
sys.dont_write_bytecode = True  # benches/ is no package
SPEC.loader.exec_module(loop_bench)

# The first Newton steps from zero bias print NaN warnings in every top deck, also in
# those that converge, so a NaN counts only in the printed values.
FALLBACKS = ("Starting source stepping", "Transient op started", "could not be simulated")


def solve(setting, name, deck):
    log, _ = spice.run(setting, name, deck)
    fallbacks = [word for word in FALLBACKS if word in log]
    assert not fallbacks, f"{name}: {fallbacks}"
    return spice.values(log)


# PFD UNDER THE SOLVER'S SHUNTS
# The whole top folded in gmin stepping at 0.17 to 1.1 uS while up and dn sat at
# mid-rail, held only by the weak pull-ups of uy and dy. With the reference held low
# the PFD must rest in reset at a shunt well above those values, whatever fb does.
PFD = """pfd at a held gmin shunt, ref low, fb {fb}
.include "{header}"
.include "{netlist}"
.option gshunt=2u
vsup vdd 0 {{vdd}}
vref ref 0 0
vfb fb_src 0 {level}
rfb fb_src fb 100
xdut ref fb up dn vdd 0 pfd
cup up 0 20f
cdn dn 0 20f
.control
set num_threads=1
op
echo "up_v = $&v(up)"
echo "dn_v = $&v(dn)"
.endc
.end
"""


@pytest.mark.usefixtures("kit")
@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
@pytest.mark.parametrize("fb", ["low", "high"])
def test_pfd_rests_in_reset_under_shunts(corner, fb, tmp_path):
    setting = spice.Setting(by_hand=corner, folder=tmp_path)
    level = setting.vdd if fb == "high" else 0
    deck = PFD.format(fb=fb, level=level, header=setting.header, netlist=setting.netlist)
    found = solve(setting, f"pfd_{fb}", deck)
    assert found["up_v"] < 0.1 * setting.vdd
    assert found["dn_v"] < 0.1 * setting.vdd


# WHOLE TOP WITHOUT HINTS
# The plain operating point of the top, preset released, folded at slow and at typ.
# It must be found by plain Newton or dynamic gmin stepping alone.
def top_op_deck(setting):
    deck = loop_bench.top_deck(setting, f"whole top op at {setting.corner}", 32, 8, 0.575, 2e-9, cp_en_at=0.0)
    kept = [line for line in deck.split("\n")
            if not line.startswith((".ic", ".tran", ".save", "wrdata", "run", "set wr_"))]
    deck = "\n".join(kept)
    return deck.replace("rusage totcputime", 'op\necho "vbn_v = $&v(xtop.vbn)"\necho "up_v = $&v(xtop.up)"\n'
                        'echo "dn_v = $&v(xtop.dn)"\nrusage totcputime')


@pytest.mark.usefixtures("kit")
def test_top_op_deck_has_no_hints(tmp_path):
    setting = spice.Setting(by_hand="typ", folder=tmp_path)
    deck = top_op_deck(setting)
    assert not re.search(r"(?im)^\s*(\.ic|\.nodeset|\.option.*(noopiter|gshunt))", deck)
    assert deck.count("\nop\n") == 1


@pytest.mark.usefixtures("kit")
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_top_op(corner, tmp_path):
    setting = spice.Setting(by_hand=corner, folder=tmp_path)
    found = solve(setting, "top_op", top_op_deck(setting))
    assert 0.9 < found["vbn_v"] < 1.15
    assert found["up_v"] < 0.1 * setting.vdd
    assert found["dn_v"] < 0.1 * setting.vdd
