import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.loop import F_LOCK, F_REF, N_DIV, settle  # noqa: E402

V_MID = 0.575
RAIL_LOW, RAIL_HIGH = 0.40, 0.75         # pump compliance
VMON_LOW, VMON_HIGH = 0.45, 0.70
K_NOM = 170e6
TAU_PRESET = 20e-9                       # switches and filter, so 100 ns is five time constants
TAU_RAIL = 0.3e-6                        # slewing into a rail
TAU_TAIL = 0.44e-6                       # slow pole of the filter, after the modelled cycles
SETTLE_CYCLES = 264


def preset_step(psel):
    """Signed level of the 4-bit select, with 1000 read as the middle."""
    return 0 if psel == 8 else psel - 16 if psel & 8 else psel


def preset_level(psel):
    return V_MID + 0.025 * preset_step(psel)


def pump_current(icp):
    return 150e-6 + 50e-6 * icp


@dataclass(frozen=True)
class Corner:
    name: str
    f_code0: float      # Hz at code 0 and 0.575 V
    band_step: float    # Hz a code
    gains: tuple        # (V, MHz/V) knots of the oscillator gain
    span: tuple         # lock voltages the search can leave at the searched code

    def k_vco(self, v):
        """Oscillator gain in Hz/V, linear between the knots and flat beyond the end ones."""
        knots = self.gains
        if v <= knots[0][0]:
            return knots[0][1] * 1e6
        for (v_low, k_low), (v_high, k_high) in zip(knots, knots[1:]):
            if v <= v_high:
                return 1e6 * (k_low + (k_high - k_low) * (v - v_low) / (v_high - v_low))
        return knots[-1][1] * 1e6

    def gained(self, v):
        """Integral of k_vco from the first knot to v."""
        first, last = self.gains[0][0], self.gains[-1][0]
        if v <= first:
            return self.k_vco(v) * (v - first)
        total = 0.0
        for (v_low, _), (v_high, _) in zip(self.gains, self.gains[1:]):
            top = min(v, v_high)
            total += 0.5 * (self.k_vco(v_low) + self.k_vco(top)) * (top - v_low)
            if v <= v_high:
                return total
        return total + self.k_vco(v) * (v - last)

    def tuning(self, v):
        """Frequency gained from 0.575 V to v."""
        return self.gained(v) - self.gained(V_MID)


# OSCILLATOR GAIN
# Tangents of the model bench's tuning curve at the searched code (signoff sim, schematic, model bench
# at each corner, circuits of commit abde268), read from its degree 5 fit every 25 mV. The fit ends
# where the curve's points do, near 0.66 V, and the model goes on along the end tangent beyond it, as
# k_vco does here. The span is the bench's span_low_v and span_high_v.
GAINS = {
    "typ": ((0.375, 173.3), (0.400, 180.0), (0.425, 181.8), (0.450, 180.7), (0.475, 178.1), (0.500, 175.0),
            (0.525, 171.5), (0.550, 167.5), (0.575, 162.0), (0.600, 153.4), (0.625, 139.8), (0.650, 118.3),
            (0.6605, 106.3)),
    "slow": ((0.375, 189.9), (0.400, 186.8), (0.425, 183.2), (0.450, 179.7), (0.475, 176.6), (0.500, 173.9),
             (0.525, 171.2), (0.550, 167.7), (0.575, 162.3), (0.600, 153.7), (0.625, 139.9), (0.650, 118.9),
             (0.6628, 104.4)),
    "fast": ((0.375, 172.2), (0.400, 176.0), (0.425, 174.8), (0.450, 171.0), (0.475, 166.4), (0.500, 162.0),
             (0.525, 158.4), (0.550, 155.1), (0.575, 151.4), (0.600, 145.7), (0.625, 135.6), (0.650, 118.5),
             (0.6612, 107.5)),
}

CORNERS = {
    "typ": Corner("typ", 9.100e9, 20.3e6, GAINS["typ"], (0.4930, 0.6605)),
    "slow": Corner("slow", 8.800e9, 19.5e6, GAINS["slow"], (0.5002, 0.6628)),
    "fast": Corner("fast", 9.550e9, 21.0e6, GAINS["fast"], (0.5101, 0.6473)),
}


class Oscillator:
    def __init__(self, corner, offset=0.0):
        self.corner = corner
        self.offset = offset    # Hz added to every band, for sweeps and drift

    def frequency(self, code, v):
        return self.corner.f_code0 - self.corner.band_step * code + self.offset + self.corner.tuning(v)

    def lock_voltage(self, code, f_target=F_LOCK, low=0.30, high=0.90):
        """Tuning voltage that puts the code on f_target, clipped to where the varactor model holds."""
        if self.frequency(code, low) >= f_target:
            return low
        if self.frequency(code, high) <= f_target:
            return high
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(code, middle) < f_target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def nearest_code(self, v=V_MID):
        return min(range(64), key=lambda code: abs(self.frequency(code, v) - F_LOCK))


class Plant:
    """Tuning voltage and feedback frequency of the analog side, advanced in time by the bench.

    Presets settle first-order with TAU_PRESET. A closed loop whose lock point lies inside the
    pump's range follows model.loop.settle() for SETTLE_CYCLES reference cycles and then the
    filter's slow pole. Outside that range the loop slews into the rail.
    """

    def __init__(self, corner="typ", offset=0.0):
        self.oscillator = Oscillator(CORNERS[corner], offset)
        self.v = V_MID
        self.t = 0.0
        self.slip_hz = 0.0           # fb offset the loop does not see, as from divider slips
        self.running = True
        self.settings = (32, 7, 1, 0, 0)
        self.vmon_v = None           # voltage shown to vmon in place of the tuning voltage
        self.closed_from = None      # (start time, trajectory or None, target)
        self.cache = {}

    def set_offset(self, offset, track=False):
        """Moves every band. With track, a closed loop follows first-order, as for a slow drift."""
        self.oscillator.offset = offset
        if track and self.closed_from is not None:
            bank, icp = self.settings[:2]
            target = min(max(self.oscillator.lock_voltage(bank), RAIL_LOW), RAIL_HIGH)
            self.closed_from = (self.t, None, target)
        else:
            self.closed_from = None

    def step_ns(self):
        """Time step for the bench: short while a preset or the closed loop moves."""
        bank, icp, preset, psel, cp_en = self.settings
        if preset:
            return 10 if abs(self.v - preset_level(psel)) > 0.5e-3 else 250
        if cp_en and (self.closed_from is None or self.t - self.closed_from[0] < 5e-6):
            return 25
        return 100

    def trajectory(self, code, icp, v_start, v_lock):
        key = (code, icp, round(v_start, 4), round(v_lock, 4), self.oscillator.corner.name)
        if key not in self.cache:
            vco = lambda v: self.oscillator.frequency(code, v)  # noqa: E731
            k_vco = self.oscillator.corner.k_vco(v_lock)
            _, _, v_tune = settle(v_start, 0.0, pump_current(icp), k_vco, v_lock, SETTLE_CYCLES, vco=vco, pieces=8)
            self.cache[key] = [min(max(v, RAIL_LOW), RAIL_HIGH) for v in v_tune]
        return self.cache[key]

    def apply(self, settings):
        """Takes the logic's outputs (bank, icp, preset, psel, cp_en) from the present time on."""
        if settings != self.settings:
            self.settings = settings
            self.closed_from = None

    def advance(self, t):
        """Moves the plant to time t (s) under the settings held since the last call."""
        dt = max(0.0, t - self.t)
        bank, icp, preset, psel, cp_en = self.settings
        if preset:
            level = preset_level(psel)
            self.v = level + (self.v - level) * math.exp(-dt / TAU_PRESET)
        elif cp_en:
            if self.closed_from is None:
                self.close(bank, icp)
            start, path, target = self.closed_from
            elapsed = t - start
            if path is None:
                self.v = target + (self.v - target) * math.exp(-dt / TAU_RAIL)
            else:
                cycle = int(elapsed * F_REF)
                if cycle < len(path):
                    self.v = path[cycle]
                else:
                    tail = elapsed - len(path) / F_REF
                    self.v = target + (path[-1] - target) * math.exp(-tail / TAU_TAIL)
        self.t = t
        return self.v

    def close(self, bank, icp):
        v_lock = self.oscillator.lock_voltage(bank)
        if RAIL_LOW <= v_lock <= RAIL_HIGH:
            self.closed_from = (self.t, self.trajectory(bank, icp, self.v, v_lock), v_lock)
        else:
            self.closed_from = (self.t, None, min(max(v_lock, RAIL_LOW), RAIL_HIGH))

    def fb_hz(self, bank):
        if not self.running:
            return 0.0
        return self.oscillator.frequency(bank, self.v) / N_DIV + self.slip_hz
