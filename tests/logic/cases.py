import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent))

from plant import (F_LOCK, F_REF, K_NOM, N_DIV, RAIL_HIGH, VMON_HIGH, VMON_LOW, V_MID,  # noqa: E402
                   Plant, preset_level, preset_step, pump_current)

CHECKS = Path(os.environ.get("LOGIC_CHECKS", "checks.jsonl"))

# REGISTER MAP
TABLE_INDEX, TABLE_ENTRY, CODE_OVR, CURRENT_OVR, TRIM_OVR, CONTROL = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
STATUS, CODE, TRIM, RELOCKS, PUMP, LEVEL, RESIDUAL, GAIN_COUNT, SEARCH_ERROR = (0x08, 0x09, 0x0A, 0x0B, 0x0C,
                                                                               0x0D, 0x0E, 0x0F, 0x10)

# SEQUENCER STATES
SEARCH, RECOUNT, CAL_LOW, CAL_HIGH, DIVIDE, LOCKED, FAILED = 1, 5, 6, 7, 8, 13, 14

COUNT_2048_HZ = F_REF * N_DIV / 2048      # 4.125 MHz at the oscillator
FB_COUNT_16384 = F_REF / 16384           # one count of the recount, at fb
FB_COUNT_65536 = F_REF / 65536           # one count of a calibration level, at fb
IQ_SKEW_MDEG = 3000
IQ_STEP_MDEG = 200
RELOCK_LIMIT = 20e-6

# Start, search, recount, two 65536-cycle levels and four lock windows add up to about 610 us.
COLD_START_LIMIT = 650e-6


def now():
    return get_sim_time("sec")


def signed8(value):
    return value - 256 if value & 0x80 else value


def centre_level(residual):
    """Centre level from a 16384-cycle residual: v_est = 0.575 V - e 0.5156 MHz / 170 MHz/V, rounded
    to 25 mV steps with halves away from 0.575 V, clipped to -3..+3."""
    v_est = V_MID - residual * FB_COUNT_16384 * N_DIV / K_NOM
    step = min(3, math.floor(abs(v_est - V_MID) / 0.025 + 0.5))
    return step if v_est > V_MID else -step


def pump_code(gain_count):
    """Pump code from a 65536-cycle count difference over 0.1 V, as the specification writes it."""
    k_meas = gain_count * F_REF * N_DIV / 65536 / 0.1
    return min(15, max(0, int((K_NOM * 500e-6 / k_meas - 150e-6) / 50e-6 + 0.5)))


class Case:
    """Checks of one case, each written to the checks file and counted on its own."""

    def __init__(self, name):
        self.name = name
        self.failed = 0

    def check(self, label, passed, detail=""):
        with CHECKS.open("a") as stream:
            record = {"case": self.name, "check": label, "passed": bool(passed), "detail": detail}
            stream.write(json.dumps(record) + "\n")
        if not passed:
            self.failed += 1
            cocotb.log.error("%s: %s failed (%s)", self.name, label, detail)

    def finish(self):
        assert self.failed == 0, f"{self.failed} checks failed in {self.name}"


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.plant = None
        self.epoch = 0
        self.violations = []
        self.windows = []
        self.tasks = []
        self.released = 0.0

    # PLANT
    def outputs(self):
        dut = self.dut
        try:
            return (int(dut.bank.value), int(dut.icp.value), int(dut.preset.value), int(dut.psel.value),
                    int(dut.cp_en.value))
        except ValueError:
            return (32, 7, 1, 0, 0)

    def drive(self):
        self.dut.fb_hz.value = max(0, round(self.plant.fb_hz(self.plant.settings[0])))
        shown = self.plant.v if self.plant.vmon_v is None else self.plant.vmon_v
        self.dut.vtune_uv.value = round(shown * 1e6)

    async def run_plant(self):
        dut = self.dut
        changes = [dut.bank, dut.icp, dut.preset, dut.psel, dut.cp_en]
        while True:
            await First(Timer(self.plant.step_ns(), "ns"), *(signal.value_change for signal in changes))
            self.plant.advance(now())
            self.plant.apply(self.outputs())
            self.drive()

    # MONITORS
    async def watch_presets(self):
        """Presets last 100 ns, no count opens sooner after a level change, levels stay in the vmon
        window, and the pump is never on under a preset."""
        dut = self.dut
        gate = dut.dut.counter.gate
        since, level, opened = now(), 0, False
        while True:
            await First(dut.preset.value_change, dut.psel.value_change, dut.cp_en.value_change, gate.value_change)
            await ReadOnly()
            t = now()
            if not (dut.preset.value.is_resolvable and dut.psel.value.is_resolvable and int(dut.rst_n.value)):
                since, level, opened = t, 0, False
                continue
            preset, psel, cp_en = int(dut.preset.value), int(dut.psel.value), int(dut.cp_en.value)
            opening = int(gate.value) == 1 and not opened
            opened = int(gate.value) == 1
            if preset and cp_en:
                self.violations.append(f"pump on under a preset at {1e6 * t:.3f} us")
            if preset:
                if since is None or psel != level:
                    since, level = t, psel
                    if psel == 8 or not VMON_LOW - 1e-9 <= preset_level(psel) <= VMON_HIGH + 1e-9:
                        self.violations.append(f"psel {psel:04b} outside 0.45 to 0.70 V")
                if opening and t - since < 100e-9 - 1e-12:
                    self.violations.append(f"count opened {1e9 * (t - since):.1f} ns after a level change")
            else:
                if since is not None and t - since < 100e-9 - 1e-12:
                    self.violations.append(f"preset released after {1e9 * (t - since):.1f} ns")
                since = None

    async def watch_trim(self):
        """The trim code moves only while locked, or under the host's override."""
        dut = self.dut
        while True:
            if int(dut.lock.value) == 1:
                await FallingEdge(dut.lock)
                continue
            await First(dut.iq.value_change, RisingEdge(dut.lock))
            if int(dut.lock.value) == 0 and int(dut.rst_n.value) and not int(dut.dut.trim_override.value):
                self.violations.append(f"trim moved while unlocked at {1e6 * now():.3f} us")

    async def watch_windows(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.dut.window_done)
            self.windows.append((now(), int(dut.dut.count.value) - 256))

    # SET-UP
    async def start(self, corner="typ", offset=0.0, phase=0.0, writes=()):
        """Resets the logic onto a fresh plant with fb started at a fraction phase of its period."""
        dut = self.dut
        for task in self.tasks:
            task.cancel()
        self.violations.clear()
        self.plant = Plant(corner, offset)
        self.plant.t = now()
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.iq_skew_mdeg.value = IQ_SKEW_MDEG
        dut.iq_step_mdeg.value = IQ_STEP_MDEG
        self.drive()
        await RisingEdge(dut.ref_clk)
        self.epoch += 1
        dut.fb_start_fs.value = round(phase * 1e15 / self.plant.fb_hz(32))
        dut.fb_epoch.value = self.epoch
        await Timer(100, "ns")
        dut.rst_n.value = 1
        self.tasks = [cocotb.start_soon(task()) for task in (self.run_plant, self.watch_presets, self.watch_trim,
                                                             self.watch_windows)]
        self.released = now()
        for _ in range(4):
            await RisingEdge(dut.ctrl_clk)
        for address, value in writes:
            await self.write(address, value)

    async def reset_pulse(self):
        """Holds reset for 200 ns and returns the outputs seen in it."""
        dut = self.dut
        dut.rst_n.value = 0
        await Timer(200, "ns")
        outputs = {name: int(getattr(dut, name).value) for name in
                   ("bank", "icp", "iq", "preset", "psel", "cp_en", "lock")}
        dut.rst_n.value = 1
        self.released = now()
        for _ in range(4):
            await RisingEdge(dut.ctrl_clk)
        return outputs

    # HOST PORT
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.ctrl_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await FallingEdge(dut.ctrl_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ctrl_clk)
        dut.reg_addr.value = address
        await FallingEdge(dut.ctrl_clk)
        return int(dut.reg_rdata.value)

    async def entry(self, index):
        await self.write(TABLE_INDEX, index)
        value = await self.read(TABLE_ENTRY)
        return value >> 7, value & 0xF

    async def table(self):
        return [await self.entry(index) for index in range(64)]

    # WAITS
    def state(self):
        value = self.dut.dut.control.state.value
        return int(value) if value.is_resolvable else -1

    async def until(self, condition, limit, step=100e-9):
        """Waits until condition() holds or limit seconds pass, and returns the time taken or None."""
        begin = now()
        while not condition():
            if now() - begin > limit:
                return None
            await Timer(round(step * 1e9), "ns")
        return now() - begin

    async def lock(self, limit=COLD_START_LIMIT):
        taken = await self.until(lambda: int(self.dut.lock.value) == 1, limit, 500e-9)
        return None if taken is None else now() - self.released

    async def hold(self, seconds):
        await Timer(round(seconds * 1e9), "ns")

    async def slip_in(self, state, slip_hz):
        """Offsets fb by slip_hz, which the loop does not see, for as long as the sequencer is in state."""
        await self.until(lambda: self.state() == state, 1e-3, 50e-9)
        self.plant.slip_hz = slip_hz
        self.drive()
        await self.until(lambda: self.state() != state, 1e-3, 50e-9)
        self.plant.slip_hz = 0.0
        self.drive()

    # SHARED CHECKS
    def lock_point(self, label=""):
        v = self.plant.v
        self.case.check(f"lock point in the vmon window{label}", VMON_LOW < v < VMON_HIGH, f"{v:.3f} V")

    def gain_window(self, gain_code, label=""):
        oscillator = self.plant.oscillator
        v_lock = oscillator.lock_voltage(int(self.dut.bank.value))
        ratio = oscillator.corner.k_vco(v_lock) * pump_current(gain_code) / (K_NOM * 500e-6)
        self.case.check(f"loop gain at lock within 0.85 to 1.13{label}", 0.85 <= ratio <= 1.13,
                        f"{ratio:.3f} at {v_lock:.3f} V, pump code {gain_code}")

    def rules(self, label=""):
        self.case.check(f"preset, level and pump rules held{label}", not self.violations,
                        "; ".join(self.violations[:3]))


def chosen_code_is_near(case, oscillator, code, label):
    best = oscillator.nearest_code()
    error = abs(oscillator.frequency(code, V_MID) - F_LOCK)
    best_error = abs(oscillator.frequency(best, V_MID) - F_LOCK)
    case.check(f"code within one fine count of the nearest{label}", error <= best_error + COUNT_2048_HZ,
               f"code {code} {error / 1e6:.2f} MHz off, nearest {best} {best_error / 1e6:.2f} MHz off")
    v_lock = oscillator.lock_voltage(code)
    case.check(f"lock point of the code in the vmon window{label}", VMON_LOW < v_lock < VMON_HIGH, f"{v_lock:.3f} V")


async def trim_restart_checks(bench, case):
    """The host's override drops the integrator's enable as a loss of lock does. Dropped after the
    third approximation step, the trim starts again from mid code. Dropped after the approximation,
    it resumes tracking from the held code."""
    dut = bench.dut
    trim = dut.dut.trim
    await bench.start("typ")
    await First(RisingEdge(dut.lock), Timer(round(COLD_START_LIMIT * 1e9), "ns"))
    case.check("locks (restart)", int(dut.lock.value) == 1)
    if not int(dut.lock.value):
        return

    async def falling_edge():
        await FallingEdge(dut.ctrl_clk)
        await ReadOnly()
        return int(trim.code.value)

    def error_mdeg():
        return IQ_SKEW_MDEG + (int(trim.code.value) - 64) * IQ_STEP_MDEG

    # DROP AFTER THE THIRD STEP
    # The write lands one falling edge after it starts, and the override acts from the next.
    while int(trim.done.value) or int(trim.index.value) != 2:
        await falling_edge()
    await bench.write(TRIM_OVR, 0x80 | 100)
    await ReadOnly()
    held = int(trim.code.value)
    cut_short = not int(trim.done.value) and int(dut.dut.trim_override.value)
    codes = [await falling_edge() for _ in range(6)]
    case.check("approximation cut short after three steps", cut_short and held == 48, f"held {held}")
    case.check("code held while the enable is low", codes == [held] * 6, f"{codes}")

    await bench.write(TRIM_OVR, 0)
    await ReadOnly()
    codes = [int(trim.code.value)] + [await falling_edge() for _ in range(20)]
    # The first decision after the release saw the override's code, so either first step is right.
    case.check("approximation restarts from mid code", codes[0] in (32, 96), f"held {held}, then {codes}")
    case.check("within one step of the target 20 decisions after the restart",
               abs(error_mdeg()) <= IQ_STEP_MDEG, f"code {int(trim.code.value)}, {error_mdeg() / 1000:.2f} deg left")
    case.check("approximation finished", int(trim.done.value) == 1)

    # DROP WHILE TRACKING
    await bench.write(TRIM_OVR, 0x80 | 100)
    await ReadOnly()
    held = int(trim.code.value)
    await bench.hold(1e-6)
    case.check("code held under the override", int(trim.code.value) == held, f"{held} to {int(trim.code.value)}")
    await bench.write(TRIM_OVR, 0)
    await ReadOnly()
    codes = [int(trim.code.value)] + [await falling_edge() for _ in range(8)]
    case.check("tracking resumes from the held code", all(abs(code - held) <= 1 for code in codes),
               f"held {held}, then {codes}")
    bench.rules(" (restart)")


# CASES
@cocotb.test()
async def cold_start(dut):
    """Reset to lock and trim at each corner, with a planted 3 degree skew, then the trim dropped
    during and after its approximation at typ."""
    case = Case("cold_start")
    bench = Bench(dut, case)
    for corner in ("typ", "slow", "fast"):
        label = f" ({corner})"
        await bench.start(corner)
        taken = await bench.lock()
        case.check(f"locks within 650 us{label}", taken is not None,
                   "no lock" if taken is None else f"{1e6 * taken:.1f} us")
        if taken is None:
            continue
        status = await bench.read(STATUS)
        case.check(f"status reads locked, no cal_fail{label}", status & 0x3 == 0x1 and status >> 4 == LOCKED,
                   f"status {status:#04x}")
        code = int(dut.bank.value)
        oscillator = bench.plant.oscillator
        chosen_code_is_near(case, oscillator, code, label)
        residual = signed8(await bench.read(RESIDUAL))
        expected = (oscillator.frequency(code, V_MID) - F_LOCK) / (N_DIV * FB_COUNT_16384)
        case.check(f"recount residual matches the oscillator{label}", abs(residual - expected) <= 1.0,
                   f"{residual} against {expected:.2f}")
        gain_code = await bench.read(PUMP) >> 4
        case.check(f"pump set from the table{label}", int(dut.icp.value) == gain_code,
                   f"icp {int(dut.icp.value)}, calibrated {gain_code}")
        bench.gain_window(gain_code, label)
        await bench.hold(2e-6)
        bench.lock_point(label)

        await bench.hold(20e-6)
        iq = int(dut.iq.value)
        error = IQ_SKEW_MDEG + (iq - 64) * IQ_STEP_MDEG
        case.check(f"trim removes the planted skew{label}", abs(error) <= 2 * IQ_STEP_MDEG,
                   f"code {iq}, {error / 1000:.2f} deg left")
        trim = await bench.read(TRIM)
        case.check(f"trim code readable{label}", abs(trim - int(dut.iq.value)) <= 1, f"{trim}")
        bench.rules(label)
    await trim_restart_checks(bench, case)
    case.finish()


@cocotb.test()
async def search_sweep(dut):
    """The carrier swept over one band step in 1 MHz steps, fb started at two phases half a period apart."""
    case = Case("search_sweep")
    bench = Bench(dut, case)
    for phase in (0.0, 0.5):
        for step in range(21):
            label = f" (+{step} MHz, phase {phase})"
            await bench.start("typ", 1e6 * step, phase)
            taken = await bench.until(lambda: bench.state() in (RECOUNT, FAILED), 60e-6, 200e-9)
            if taken is None or bench.state() == FAILED:
                case.check(f"search ends{label}", False, f"state {bench.state()}")
                continue
            chosen_code_is_near(case, bench.plant.oscillator, int(dut.dut.control.code.value), label)
    case.finish()


@cocotb.test()
async def lock_point_levels(dut):
    """Calibration levels about host-held codes that lock at 0.50 to 0.64 V, the recount forced a count each way."""
    case = Case("lock_point_levels")
    bench = Bench(dut, case)
    for v_lock in (0.50, 0.55, 0.60, 0.64):
        for forced in (-1, 0, 1):
            label = f" ({v_lock:.2f} V, recount {forced:+d})"
            probe = Plant("typ")
            offset = F_LOCK - probe.oscillator.frequency(32, v_lock)
            await bench.start("typ", offset, writes=[(CODE_OVR, 0x80 | 32)])
            forcing = cocotb.start_soon(bench.slip_in(RECOUNT, forced * FB_COUNT_16384))
            taken = await bench.until(lambda: bench.state() in (CAL_LOW, FAILED), 100e-6, 200e-9)
            forcing.cancel()
            bench.plant.slip_hz = 0.0
            if taken is None or bench.state() == FAILED:
                case.check(f"reaches the calibration{label}", False, f"state {bench.state()}")
                continue
            await bench.hold(100e-9)
            low = preset_step(int(dut.psel.value))
            centre = preset_step(int(dut.dut.control.level.value))
            centre_v = preset_level(int(dut.dut.control.level.value))
            if v_lock in (0.50, 0.64):
                # Where the gain falls from 170 MHz/V the estimate lags the lock point, so the end
                # levels follow from the residual the logic read, which must match the plant.
                residual = signed8(await bench.read(RESIDUAL))
                expected = (bench.plant.oscillator.frequency(32, V_MID) - F_LOCK) / (N_DIV * FB_COUNT_16384) + forced
                case.check(f"recount residual matches the oscillator{label}", abs(residual - expected) <= 1.0,
                           f"{residual} against {expected:.2f}")
                want = centre_level(residual)
                case.check(f"end levels from the residual, clipped to the window{label}",
                           (low, centre) == (want - 2, want), f"low level {low}, centre {centre}, residual {residual}")
            else:
                case.check(f"levels centred within 12.5 mV{label}", abs(centre_v - v_lock) <= 12.5e-3 + 1e-9,
                           f"centre {centre_v:.4f} V, low level {low}")
                case.check(f"low level four steps under the high{label}", low == centre - 2, f"{low}, {centre}")
            bench.rules(label)
    case.finish()


@cocotb.test()
async def lock_span_ends(dut):
    """A held code locking at each end of the lock span that the search can leave, at every corner."""
    case = Case("lock_span_ends")
    bench = Bench(dut, case)
    for corner in ("typ", "slow", "fast"):
        probe = Plant(corner).oscillator
        for v_lock in probe.corner.span:
            label = f" ({corner}, {v_lock:.3f} V)"
            await bench.start(corner, F_LOCK - probe.frequency(32, v_lock), writes=[(CODE_OVR, 0x80 | 32)])
            taken = await bench.lock()
            case.check(f"locks within 650 us{label}", taken is not None,
                       "no lock" if taken is None else f"{1e6 * taken:.1f} us")
            if taken is None:
                continue
            status = await bench.read(STATUS)
            case.check(f"status reads locked, no cal_fail{label}", status & 0x3 == 0x1, f"status {status:#04x}")
            gain_code = await bench.read(PUMP) >> 4
            difference = await bench.read(GAIN_COUNT)
            case.check(f"pump code from the count difference{label}", gain_code == pump_code(difference),
                       f"code {gain_code} from {difference} counts, expected {pump_code(difference)}")
            case.check(f"pump set from the table{label}", int(dut.icp.value) == gain_code,
                       f"icp {int(dut.icp.value)}, calibrated {gain_code}")
            bench.gain_window(gain_code, label)
            await bench.hold(2e-6)
            case.check(f"settles on the span's end{label}", abs(bench.plant.v - v_lock) < 2e-3,
                       f"{bench.plant.v:.4f} V")
            bench.lock_point(label)
            bench.rules(label)
    case.finish()


@cocotb.test()
async def calibration(dut):
    """Every entry the host left alone takes the pump code, which follows the count difference forced two each way."""
    case = Case("calibration")
    bench = Bench(dut, case)
    runs = ((0.0, 0, False), (12e6, 0, True), (0.0, -2, False), (0.0, 2, False))
    differences = {}
    for offset, forced, vmon_high in runs:
        label = f" (+{offset / 1e6:.0f} MHz, difference {forced:+d})"
        writes = [(TABLE_INDEX, 10), (TABLE_ENTRY, 3), (TABLE_INDEX, 40), (TABLE_ENTRY, 12), (TABLE_ENTRY, 0x80)]
        await bench.start("typ", offset, writes=writes)
        forcing = cocotb.start_soon(bench.slip_in(CAL_HIGH, forced * FB_COUNT_65536))
        if vmon_high:
            # vmon reads above 0.70 V through both calibration presets, which must not move the code.
            await bench.until(lambda: bench.state() == CAL_LOW, 200e-6, 200e-9)
            code = int(dut.bank.value)
            bench.plant.vmon_v = 0.80
            await bench.until(lambda: bench.state() not in (CAL_LOW, CAL_HIGH, DIVIDE), 600e-6, 100e-9)
            bench.plant.vmon_v = None
            case.check(f"vmon ignored under the calibration presets{label}", int(dut.bank.value) == code,
                       f"code {code} to {int(dut.bank.value)}")
        taken = await bench.lock()
        forcing.cancel()
        case.check(f"locks{label}", taken is not None)
        if taken is None:
            continue
        gain_code = await bench.read(PUMP) >> 4
        difference = await bench.read(GAIN_COUNT)
        differences[offset, forced] = difference
        case.check(f"pump code from the count difference{label}", gain_code == pump_code(difference),
                   f"code {gain_code} from {difference} counts, expected {pump_code(difference)}")
        bench.gain_window(gain_code, label)
        wrong = []
        for index, entry in enumerate(await bench.table()):
            want = (1, 3) if index == 10 else (0, gain_code)
            if entry != want:
                wrong.append(f"{index}: {entry}")
        case.check(f"every entry not overridden written, entry 10 kept{label}", not wrong, "; ".join(wrong[:4]))
        bench.rules(label)
    for forced in (-2, 2):
        shift = differences.get((0.0, forced), 0) - differences.get((0.0, 0), 0)
        case.check(f"forced difference moves the count by {forced:+d}", shift == forced, f"{shift}")
    case.finish()


@cocotb.test()
async def railed_drift(dut):
    """A loop drifting until it rails 900 ppm off drops lock on vmon, steps the code toward mid and relocks."""
    case = Case("railed_drift")
    bench = Bench(dut, case)
    # Locked at 0.62 V the calibrated pump code differs from the reset entry's 7, so a new code
    # left on an uncalibrated entry shows.
    probe = Plant("typ").oscillator
    await bench.start("typ", F_LOCK - probe.frequency(32, 0.62))
    case.check("locks", await bench.lock() is not None)
    await bench.hold(2e-6)
    code = int(dut.bank.value)
    relocks = await bench.read(RELOCKS)
    gain_code = await bench.read(PUMP) >> 4
    case.check("calibrated pump code differs from the reset entry", gain_code != 7, f"{gain_code}")

    # The band drifts down over 40 us until the code would rail 900 ppm low, as on a warm-up.
    oscillator = bench.plant.oscillator
    start_offset = oscillator.offset
    final_offset = start_offset + F_LOCK * (1 - 900e-6) - oscillator.frequency(code, RAIL_HIGH)
    bench.windows.clear()

    async def ramp():
        for step in range(1, 81):
            bench.plant.set_offset(start_offset + (final_offset - start_offset) * step / 80, track=True)
            await Timer(500, "ns")

    ramping = cocotb.start_soon(ramp())
    dropped = await bench.until(lambda: int(dut.lock.value) == 0, 50e-6, 15e-9)
    ramping.cancel()
    bench.plant.set_offset(final_offset, track=True)
    case.check("drops lock", dropped is not None)
    errors = [error for _, error in bench.windows]
    case.check("count within one until the drop", errors and all(abs(error) <= 1 for error in errors),
               f"window errors {errors}")
    case.check("steps the code one toward mid", int(dut.dut.control.code.value) == code - 1,
               f"{code} to {int(dut.dut.control.code.value)}")
    back = await bench.until(lambda: int(dut.lock.value) == 1, RELOCK_LIMIT)
    case.check("relocks within 20 us", back is not None, "no lock" if back is None else f"{1e6 * back:.1f} us")
    await bench.hold(2e-6)
    bench.lock_point()
    case.check("counted as a relock", await bench.read(RELOCKS) == relocks + 1)
    case.check("new code runs on the calibrated pump entry", int(dut.icp.value) == gain_code,
               f"icp {int(dut.icp.value)}, calibrated {gain_code}")
    bench.rules()
    case.finish()


@cocotb.test()
async def relock(dut):
    """Two counts off keep lock. Four and a half drop it, and the loop relocks at the stored code."""
    case = Case("relock")
    bench = Bench(dut, case)
    await bench.start("typ")
    case.check("locks", await bench.lock() is not None)
    await bench.hold(2e-6)
    code = int(dut.bank.value)
    relocks = await bench.read(RELOCKS)
    count_hz = F_REF / 256

    # The fractional slips keep the count clear of the thresholds whatever the gate phase.
    bench.plant.slip_hz = 1.75 * count_hz
    bench.drive()
    bench.windows.clear()
    dropped = await bench.until(lambda: int(dut.lock.value) == 0, 5e-6, 15e-9)
    case.check("lock kept two counts off", dropped is None, f"window errors {[error for _, error in bench.windows]}")
    bench.plant.slip_hz = 0.0
    bench.drive()
    await bench.hold(2e-6)

    states = set()

    async def watch_states():
        while True:
            await dut.dut.control.state.value_change
            states.add(bench.state())

    watcher = cocotb.start_soon(watch_states())
    bench.plant.slip_hz = 4.5 * count_hz
    bench.drive()
    dropped = await bench.until(lambda: int(dut.lock.value) == 0, 3e-6, 15e-9)
    case.check("lock dropped four and a half counts off", dropped is not None)
    bench.plant.slip_hz = 0.0
    bench.drive()
    back = await bench.until(lambda: int(dut.lock.value) == 1, RELOCK_LIMIT)
    watcher.cancel()
    case.check("relocks within 20 us", back is not None, "no lock" if back is None else f"{1e6 * back:.1f} us")
    case.check("relocks at the stored code without a search", int(dut.bank.value) == code and SEARCH not in states,
               f"code {int(dut.bank.value)}, states {sorted(states)}")
    case.check("counted as a relock", await bench.read(RELOCKS) == relocks + 1)
    bench.rules()
    case.finish()


@cocotb.test()
async def stopped_fb(dut):
    """fb stopping around the end of a locked window drops lock within two windows, and lock returns with fb."""
    case = Case("stopped_fb")
    bench = Bench(dut, case)
    await bench.start("typ")
    case.check("locks", await bench.lock() is not None)
    gate = dut.dut.counter.gate
    window = 256 / F_REF
    for periods in (-2.5, -1.5, -0.5, 0.5, 1.5):
        label = f" ({periods:+.1f} fb periods from the close)"
        held = await bench.until(lambda: int(dut.lock.value) == 1, RELOCK_LIMIT)
        await bench.hold(2e-6)
        if held is None or not int(dut.lock.value):
            case.check(f"locked before the stop{label}", False)
            continue
        code = int(dut.bank.value)
        fb_period = 1 / bench.plant.fb_hz(code)

        # The gate closes 64 ctrl_clk cycles after it opens, and fb stops that far from the close.
        await RisingEdge(gate)
        opened = now()
        await Timer(round((window + periods * fb_period) * 1e12), "ps")
        bench.plant.running = False
        bench.drive()
        stopped = now()
        bench.windows.clear()
        dropped = await bench.until(lambda: int(dut.lock.value) == 0, 3 * window, 5e-9)
        errors = [error for _, error in bench.windows]
        closed = stopped - opened - window
        case.check(f"stop placed{label}", abs(closed - periods * fb_period) < 0.1 * fb_period,
                   f"{closed / fb_period:+.2f} periods")
        case.check(f"lock dropped within two windows{label}", dropped is not None and len(errors) <= 2,
                   f"window errors {errors}")
        await bench.hold(3e-6)
        case.check(f"lock stays low while fb is stopped{label}", int(dut.lock.value) == 0)

        # A window done 68 ctrl_clk cycles after the stop opened after it.
        later = [error for done, error in bench.windows if done > stopped + 69 * 4 / F_REF]
        case.check(f"every window opened after the stop reads zero{label}", later and set(later) == {-256},
                   f"window errors {[error for _, error in bench.windows]}")

        bench.plant.running = True
        bench.drive()
        back = await bench.until(lambda: int(dut.lock.value) == 1, RELOCK_LIMIT)
        case.check(f"relocks at the same code once fb runs{label}", back is not None and int(dut.bank.value) == code,
                   "no lock" if back is None else f"{1e6 * back:.1f} us, code {code} to {int(dut.bank.value)}")
    bench.rules()
    case.finish()


@cocotb.test()
async def unreachable(dut):
    """Carriers 40 MHz outside the bank raise cal_fail with the side in the status and leave the table alone."""
    case = Case("unreachable")
    bench = Bench(dut, case)
    probe = Plant("typ").oscillator
    runs = (("carrier above the bank", F_LOCK - 40e6 - probe.frequency(0, V_MID), 1, 0),
            ("carrier below the bank", F_LOCK + 40e6 - probe.frequency(63, V_MID), 2, 63))
    for label, offset, cause, end_code in runs:
        await bench.start("typ", offset, writes=[(TABLE_INDEX, 5), (TABLE_ENTRY, 11)])
        taken = await bench.until(lambda: bench.state() == FAILED, 80e-6, 200e-9)
        case.check(f"fails, {label}", taken is not None, f"state {bench.state()}")
        await bench.hold(20e-6)
        status = await bench.read(STATUS)
        case.check(f"status shows cal_fail and its cause, {label}", status == (FAILED << 4) | (cause << 2) | 0x2,
                   f"status {status:#04x}")
        case.check(f"ends on the end code, {label}", await bench.read(CODE) == end_code)
        case.check(f"loop left open and preset, {label}",
                   int(dut.cp_en.value) == 0 and int(dut.preset.value) == 1 and int(dut.lock.value) == 0)
        entries = await bench.table()
        changed = [index for index, entry in enumerate(entries) if entry != ((1, 11) if index == 5 else (0, 7))]
        case.check(f"table left alone, {label}", not changed, f"entries {changed[:6]}")
        bench.rules(f", {label}")

    await bench.start("typ")
    bench.plant.running = False
    bench.drive()
    taken = await bench.until(lambda: bench.state() == FAILED, 80e-6, 200e-9)
    status = await bench.read(STATUS)
    case.check("fails with fb stopped", taken is not None and status & 0xE == 0x6, f"status {status:#04x}")
    case.finish()


@cocotb.test()
async def reset_mid_run(dut):
    """Reset during the calibration and while locked returns every output and register to its reset value."""
    case = Case("reset_mid_run")
    bench = Bench(dut, case)
    want = {"bank": 32, "icp": 7, "iq": 64, "preset": 1, "psel": 0, "cp_en": 0, "lock": 0}
    await bench.start("typ", writes=[(TABLE_INDEX, 20), (TABLE_ENTRY, 2), (TRIM_OVR, 0x80 | 100)])
    taken = await bench.until(lambda: bench.state() == CAL_HIGH, 400e-6, 500e-9)
    case.check("reaches the calibration", taken is not None)
    outputs = await bench.reset_pulse()
    case.check("outputs at reset values in reset", outputs == want, f"{outputs}")
    entry = await bench.entry(20)
    case.check("table entry back to nominal", entry == (0, 7), f"{entry}")
    case.check("trim override cleared", await bench.read(TRIM_OVR) == 64)
    case.check("locks after the reset", await bench.lock() is not None)

    await bench.hold(5e-6)
    outputs = await bench.reset_pulse()
    case.check("outputs at reset values after a reset in lock", outputs == want, f"{outputs}")
    case.check("locks again", await bench.lock() is not None)
    bench.rules()
    case.finish()


@cocotb.test()
async def registers_while_locked(dut):
    """Host writes while locked take effect at once and cost no lock."""
    case = Case("registers_while_locked")
    bench = Bench(dut, case)
    await bench.start("typ")
    case.check("locks", await bench.lock() is not None)
    await bench.hold(10e-6)
    code = int(dut.bank.value)
    gain_code = await bench.read(PUMP) >> 4
    losses = []

    async def watch_lock():
        while True:
            await FallingEdge(dut.lock)
            losses.append(now())

    watcher = cocotb.start_soon(watch_lock())

    await bench.write(CURRENT_OVR, 0x80 | 9)
    await bench.hold(1e-6)
    case.check("current override drives icp", int(dut.icp.value) == 9)
    await bench.write(CURRENT_OVR, 0)
    await bench.hold(1e-6)
    case.check("current override released", int(dut.icp.value) == gain_code)

    await bench.write(TABLE_INDEX, code)
    await bench.write(TABLE_ENTRY, 8)
    await bench.hold(1e-6)
    case.check("entry of the code in use drives icp", int(dut.icp.value) == 8)
    case.check("entry marked overridden", await bench.read(TABLE_ENTRY) == 0x88)

    held = int(dut.iq.value)
    await bench.write(TRIM_OVR, 0x80 | 100)
    await bench.hold(1e-6)
    frozen = int(dut.dut.trim_code.value)
    case.check("trim override drives iq", int(dut.iq.value) == 100)
    await bench.hold(2e-6)
    case.check("integrator holds under the override", int(dut.dut.trim_code.value) == frozen,
               f"{frozen} to {int(dut.dut.trim_code.value)}")
    await bench.write(TRIM_OVR, 0)
    await bench.hold(5e-6)
    iq = int(dut.iq.value)
    case.check("trim resumes near its code", abs(iq - held) <= 2, f"{held} to {iq}")

    await bench.write(CODE_OVR, 0x80 | code)
    await bench.hold(2e-6)
    case.check("code override to the code in use", int(dut.bank.value) == code)
    await bench.write(CODE_OVR, code)
    await bench.write(STATUS, 0xFF)
    await bench.write(0x3F, 0xFF)

    readings = {name: await bench.read(address) for name, address in
                (("status", STATUS), ("code", CODE), ("relocks", RELOCKS))}
    case.check("status reads back", readings == {"status": (LOCKED << 4) | 1, "code": code, "relocks": 0},
               f"{readings}")
    trim = await bench.read(TRIM)
    case.check("trim code reads back within its dither", abs(trim - int(dut.iq.value)) <= 1,
               f"{trim} against {int(dut.iq.value)}")
    await bench.hold(5e-6)
    watcher.cancel()
    case.check("lock held through the writes", not losses and int(dut.lock.value) == 1, f"losses at {losses}")

    await bench.write(CONTROL, 0x01)
    await bench.hold(3e-6)
    status = await bench.read(STATUS)
    case.check("restart drops lock and searches again", status == SEARCH << 4 and int(dut.lock.value) == 0,
               f"status {status:#04x}")
    bench.rules()
    case.finish()

