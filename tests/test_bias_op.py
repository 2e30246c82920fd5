
import pytest

from model import spice

# DECKS WITHOUT HINTS
# The pump-current deck at fast and the bias block alone at fast stopped at a fold of
# the gmin path near 4.9 uS while the start-up was weak. They must now find their
# operating point by plain Newton or dynamic gmin stepping, with no source stepping,
# no transient operating point and no .nodeset.
PUMP = """pump {side} current at code 8
.include "{header}"
.include "{netlist}"
vsup_a vdda 0 {{vdda}}
vsup_d vdd 0 {{vdd}}
xbias vbn iref vdda vdd 0 bias
vup up_src 0 {up}
rup up_src up 100
vdn dn_src 0 {dn}
rdn dn_src dn 100
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 0
vicp3 icp3 0 {vdd}
ven en 0 {vdd}
xcp up dn out icp0 icp1 icp2 icp3 en iref vdd 0 cp
vout out 0 0.556
.control
set num_threads=1
op
echo "vbn_v = $&v(vbn)"
echo "i_out = $&i(vout)"
.endc
.end
"""

BIAS = """bias block into the pump's reference diode
.include "{header}"
.include "{netlist}"
vsup_a vdda 0 {{vdda}}
vsup_d vdd 0 {{vdd}}
xbias vbn iref vdda vdd 0 bias
xpump iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4
.control
set num_threads=1
op
echo "vbn_v = $&v(vbn)"
echo "iref_v = $&v(iref)"
.endc
.end
"""

FALLBACKS = ("Starting source stepping", "Transient op started", "could not be simulated", "nan")


def solve(setting, name, deck):
    log, _ = spice.run(setting, name, deck)
    fallbacks = [word for word in FALLBACKS if word in log]
    assert not fallbacks, f"{name}: {fallbacks}"
    return spice.values(log)


@pytest.mark.usefixtures("kit")
@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_bias_block_alone(corner, tmp_path):
    setting = spice.Setting(by_hand=corner, folder=tmp_path)
    found = solve(setting, "bias_op", BIAS.format(header=setting.header, netlist=setting.netlist))
    assert 0.9 < found["vbn_v"] < 1.15


@pytest.mark.usefixtures("kit")
@pytest.mark.parametrize("side", ["up", "dn"])
def test_pump_current_at_fast(side, tmp_path):
    setting = spice.Setting(by_hand="fast", folder=tmp_path)
    up, dn = (setting.vdd, 0) if side == "up" else (0, setting.vdd)
    deck = PUMP.format(side=side, header=setting.header, netlist=setting.netlist, up=up, dn=dn, vdd=setting.vdd)
    found = solve(setting, f"pump_{side}", deck)
    current = found["i_out"] if side == "up" else -found["i_out"]
    assert 400e-6 < current < 800e-6
