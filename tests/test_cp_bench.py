import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "cp.sp"

needs_ngspice = pytest.mark.usefixtures("ngspice")

# STAND-IN PUMP
# The bench's own sources stay. The pump is two ideal currents into vout and sources on
# the switch nodes at 0.6 V, so every switch spans a known voltage. upb rises by up_bump
# in the top-code up sweep only, and dnb falls by dn_bump in the bottom-code down sweep
# only. With no bump the worst is the up switch, vdd 1.2 V against vout at 0.40 V.
STAND_IN = """
.param vdd=1.2 up_bump={up_bump} dn_bump={dn_bump}
iup vdd vout {{500u*up_on}}
idn vout 0 {{500u*dn_on}}
vupb xdut.upb 0 {{0.6 + up_bump*top_bit*up_on}}
vupd xdut.upd 0 0.6
vuo xdut.uo 0 0.6
vdummy xdut.dummy 0 0.6
vdnd xdut.dnd 0 0.6
vdnb xdut.dnb 0 {{0.6 - dn_bump*(1 - low_bits)*dn_on}}
vdo xdut.do 0 0.6
"""


def deck(tmp_path, up_bump, dn_bump, drop=None):
    text = BENCH.read_text()
    text = text.replace(".include ../circuits/cp.spice\n", "")
    text = re.sub(r"(?m)^xdut .*\n", STAND_IN.format(up_bump=up_bump, dn_bump=dn_bump), text)
    if drop:
        text = re.sub(rf"(?m)^{drop} .*\n", "", text)
    path = tmp_path / "cp.sp"
    path.write_text(text)
    return path


def run(path):
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent,
                            timeout=120)
    log = result.stdout + result.stderr
    found = re.findall(r"^switch_peak_v = (\S+)$", log, re.M)
    return log, float(found[0]) if found else None


@needs_ngspice
def test_the_bench_replaces_the_pump(tmp_path):
    text = deck(tmp_path, 0, 0).read_text()
    assert "xdut " not in text and "vupb xdut.upb" in text


@needs_ngspice
@pytest.mark.parametrize("up_bump, dn_bump, answer", [
    (0.0, 0.0, 0.8),    # no bump: vdd against the lowest vout
    (1.0, 0.9, 1.2),    # up gate at 1.6 V against vout 0.40 V, in the third sweep
    (0.4, 1.0, 1.0),    # dummy-side down gate at -0.4 V against its 0.6 V drain, in the sixth
])
def test_known_answers(tmp_path, up_bump, dn_bump, answer):
    log, value = run(deck(tmp_path, up_bump, dn_bump))
    assert value == pytest.approx(answer, abs=1e-3), log[-2000:]


@needs_ngspice
def test_a_missing_switch_node_fails(tmp_path):
    log, _ = run(deck(tmp_path, 0, 0, drop="vdo"))
    assert re.search(r"(?im)^error.*xdut\.do", log)
