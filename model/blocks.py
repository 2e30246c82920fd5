import math
import re
import resource
from typing import NamedTuple

import numpy as np

from model import loop, spice, waveform
from model.spice import SpiceError

F_TARGET = loop.F_LOCK
T_REF = 1 / loop.F_REF
T_CTRL = 4 * T_REF
STEP = 1 / (50 * F_TARGET)                      # 50 steps an oscillator cycle
COUNT_HZ = loop.N_DIV * loop.F_REF              # oscillator frequency of one count a reference cycle
WINDOW = (0.40, 0.75)
GAIN_ERROR = 0.0125 * T_REF                     # phase error of the pump's charge gain, half the loop bench's start

# SEARCH AND CALIBRATION
V_PRESET = 0.575
LEVEL_STEP = 0.025
CENTRE_LEVELS = (-3, 3)
GAIN_LEVELS = 2                                 # levels either side of the centre for the gain counts
RESIDUAL_CYCLES = 2048
RESIDUAL_LIMIT = 4
RECOUNT_CYCLES = 16384
GAIN_CYCLES = 65536
K_NOMINAL = 170e6
I_NOMINAL = 500e-6
PUMP_BASE = 150e-6
PUMP_STEP = 50e-6
PUMP_CODES = (0, 15)
ICP_RESET = 7
IQ_CODE = 64

# OSCILLATOR RUNS
START_UP = 1.5e-9
SEARCH_MEASURE = 0.7e-9
SWITCH_SETTLE = 0.25e-9                         # after a carry into bit 3 or above
SWITCH_MEASURE = 0.7e-9
STEP_SETTLE = 0.15e-9                           # after a switch of the lower three bits alone
STEP_MEASURE = 0.5e-9
RAMP_START = 3e-9
RAMP = 7e-9
RAMP_HOLD = 1.5e-9
RAMP_WINDOW = 4                                 # oscillator cycles a point of the tuning curve
RAMP_ENDS = (0.35, 0.80)                        # beyond the window, for the varactor's lag
TUNING_DEGREE = 5

KICK = ".ic v({p})={{vdda-0.002}} v({n})={{vdda-0.006}}"


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def nearest(x):
    """Rounding of the logic: halves go up."""
    return math.floor(x + 0.5)


def clip(x, bounds):
    return min(max(x, bounds[0]), bounds[1])


def report(name, value):
    print(f"{name} = {value:.6g}")


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# SEARCH

def search(frequency):
    """The bank code the logic's search settles on, from frequency(code) at the preset voltage:
    successive approximation (a higher code switches in more capacitance), then the nearer
    of k and k + 1."""
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if frequency(trial) > F_TARGET:
            code = trial
    if code < 63 and abs(frequency(code + 1) - F_TARGET) < abs(frequency(code) - F_TARGET):
        code += 1
    return code


# GAIN CALIBRATION

def count(f_osc, cycles):
    """Divided edges that the logic's counter sees in `cycles` reference cycles."""
    return math.floor(f_osc * cycles / COUNT_HZ)


def level_voltage(level):
    return V_PRESET + LEVEL_STEP * level


class Calibration(NamedTuple):
    residual: int
    failed: bool
    error: int
    v_estimate: float
    centre: int
    v_low: float
    v_high: float
    count_low: int
    count_high: int
    k_measured: float
    pump_code: int
    cause: str = ""                             # "search" or "gain" when failed


def nominal_levels():
    """Voltage of every signed preset select as the logic assumes it."""
    return {level: level_voltage(level) for level in range(-7, 8)}


def gain_calibration(f_preset, tuning, levels, flat_fails):
    """The logic's arithmetic on its counts. levels maps each signed select to the voltage the
    preset really holds, while the logic itself works from the nominal levels."""
    residual = count(f_preset, RESIDUAL_CYCLES) - RESIDUAL_CYCLES
    failed = abs(residual) > RESIDUAL_LIMIT
    cause = "search" if failed else ""
    error = count(f_preset, RECOUNT_CYCLES) - RECOUNT_CYCLES
    v_estimate = V_PRESET - error * (COUNT_HZ / RECOUNT_CYCLES) / K_NOMINAL
    centre = clip(nearest((v_estimate - V_PRESET) / LEVEL_STEP), CENTRE_LEVELS)
    low, high = centre - GAIN_LEVELS, centre + GAIN_LEVELS
    v_low, v_high = levels[low], levels[high]
    count_low, count_high = count(tuning(v_low), GAIN_CYCLES), count(tuning(v_high), GAIN_CYCLES)
    k_measured = (count_high - count_low) * (COUNT_HZ / GAIN_CYCLES) / (level_voltage(high) - level_voltage(low))

    if failed:
        code = ICP_RESET
    elif k_measured <= 0 and flat_fails:
        failed, cause, code = True, "gain", ICP_RESET
    elif k_measured <= 0:
        code = PUMP_CODES[1]
    else:
        code = clip(nearest((K_NOMINAL * I_NOMINAL / k_measured - PUMP_BASE) / PUMP_STEP), PUMP_CODES)
    return Calibration(residual, failed, error, v_estimate, centre, v_low, v_high, count_low, count_high,
                       k_measured, code, cause)


def calibrate(f_preset, tuning):
    """The logic's lock-point estimate and gain calibration at the searched code. f_preset is
    the frequency with the preset at V_PRESET, tuning(v) the frequency at a preset level v.
    Every count is an integer as the counters hold it."""
    # A flat or falling count asks for the most current the pump has.
    return gain_calibration(f_preset, tuning, nominal_levels(), flat_fails=False)


def calibrate_levels(tuning, levels=None):
    """The logic's search check, lock-point estimate and gain calibration at the searched code,
    with each signed preset select at levels[select] (nominal if None) and tuning(v) the
    frequency at a held v. A search residual over four counts, or a gain count that does not
    rise, fails as the logic does: cal_fail, and the pump left at its reset code."""
    levels = nominal_levels() if levels is None else levels
    return gain_calibration(tuning(levels[0]), tuning, levels, flat_fails=True)


def loop_gain(k_vco, i_cp):
    return k_vco * i_cp / (K_NOMINAL * I_NOMINAL)


# TUNING CURVE

class TuningCurve:
    """Oscillator frequency (Hz) against tuning voltage (V) at one bank code, a least-squares polynomial."""

    def __init__(self, v, f, degree=TUNING_DEGREE):
        v, f = np.asarray(v, float), np.asarray(f, float)
        if v.shape != f.shape or v.size < degree + 3:
            raise ValueError(f"{v.size} points for a tuning curve of degree {degree}")
        self.low, self.high = float(v.min()), float(v.max())
        self.fit = np.polynomial.Polynomial.fit(v, f, degree)
        self.slope_fit = self.fit.deriv()
        self.residual = float(np.sqrt(np.mean((self.fit(v) - f) ** 2)))

    def __call__(self, v):
        # Outside the fitted range the curve goes on along its end tangent, because the
        # polynomial itself runs off within tens of millivolts.
        end = min(max(v, self.low), self.high)
        return float(self.fit(end) + self.slope_fit(end) * (v - end))

    def slope(self, v):
        return float(self.slope_fit(min(max(v, self.low), self.high)))

    def voltage(self, f, low=None, high=None):
        """Tuning voltage at which the curve reaches f, by bisection inside the fitted range."""
        low, high = self.low if low is None else low, self.high if high is None else high
        f_low, f_high = self(low) - f, self(high) - f
        if f_low * f_high > 0:
            raise ValueError(f"{f / 1e9:.4f} GHz is outside {self(low) / 1e9:.4f} to {self(high) / 1e9:.4f} GHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if (self(middle) - f) * f_low > 0:
                low, f_low = middle, self(middle) - f
            else:
                high = middle
        return 0.5 * (low + high)


def curve_points(time, tank, bias, cycles=RAMP_WINDOW, after=0.0):
    """(v, f) of each run of `cycles` oscillator cycles after a time: the mean of the varactor's
    bias, as a tuning voltage, and the mean frequency over the same edges."""
    edges = waveform.crossings(time, tank, 0.0, "rise")
    edges = edges[edges > after]
    if edges.size < 2 * cycles + 1:
        raise waveform.WaveformError(f"{edges.size} oscillator edges, too few for a tuning curve")
    starts, ends = edges[:-cycles:cycles], edges[cycles::cycles]
    v = np.array([waveform.mean_between(time, bias, start, end) for start, end in zip(starts, ends)])
    return v, cycles / (ends - starts)


def varactor_nodes(netlist_text):
    """The channel node of the oscillator's MOS varactors (rfmode=1) and their gate nodes,
    grouped by the resistor's far end that holds them (their replica)."""
    found = re.search(r"(?ms)^\.subckt\s+vco\b.*?^\.ends", netlist_text)
    if not found:
        raise SpiceError("no vco subcircuit in the netlist")
    lines = [line.split("$")[0].split() for line in found.group(0).split("\n")]
    devices = [words for words in lines if any(re.fullmatch(r"rfmode\s*=\s*1", word) for word in words)]
    if not devices:
        raise SpiceError("the vco subcircuit has no varactor (rfmode=1) to read its bias on")
    channels = {words[1] for words in devices} | {words[3] for words in devices}
    if len(channels) != 1:
        raise SpiceError(f"the varactors do not share one channel node ({', '.join(sorted(channels))})")
    groups = {}
    for gate in sorted({words[2] for words in devices}):
        feeds = [words[1] if words[2] == gate else words[2] for words in lines
                 if len(words) > 4 and words[0].lower().startswith("xr") and gate in words[1:3]]
        groups.setdefault(feeds[0] if len(feeds) == 1 else gate, []).append(gate)
    if len(groups) > 2:
        raise SpiceError(f"the varactor gates hang from {len(groups)} replicas; the bench reads one or two")
    return channels.pop(), list(groups.values())


def best_curve(time, tank, channel, shifts, weights=11):
    """The tuning curve against the channel less the gates' shift. With two groups of gates the
    shift is a weighted mean of theirs, and the weight with the smallest fit residual is kept."""
    if len(shifts) == 1:
        return TuningCurve(*curve_points(time, tank, channel - shifts[0], after=RAMP_START))
    curves = [TuningCurve(*curve_points(time, tank, channel - share * shifts[0] - (1 - share) * shifts[1],
                                        after=RAMP_START))
              for share in np.linspace(0.0, 1.0, weights)]
    return min(curves, key=lambda curve: curve.residual)


def curve_function(curve):
    """The tuning curve as a plain function of one float, the same polynomial and end tangents
    in Horner form. The event model calls it a few hundred thousand times a relock, where the
    polynomial class costs most of the bench's own CPU."""
    offset, scale = (float(value) for value in curve.fit.mapparms())
    coefficients = [float(value) for value in reversed(curve.fit.coef)]
    slopes = [float(value) for value in reversed(np.polynomial.polynomial.polyder(curve.fit.coef) * scale)]
    low, high = curve.low, curve.high

    def frequency(v):
        end = min(max(v, low), high)
        x = offset + scale * end
        value = slope = 0.0
        for coefficient in coefficients:
            value = value * x + coefficient
        for coefficient in slopes:
            slope = slope * x + coefficient
        return value + slope * (v - end)
    return frequency


# PUMP AND FILTER AS THE LOOP SEES THEM

def pump_gains(late, in_phase, early, i_up, i_dn, error):
    """Charge a cycle per unit of held current and phase error, on the up side from the run with
    the divided clock `error` late and on the down side from the run with it early, each less
    the in-phase charge. 1 is the ideal tristate PFD and pump."""
    if error <= 0 or i_up <= 0 or i_dn <= 0:
        raise ValueError("the charge gain needs a positive phase error and positive currents")
    gains = ((late - in_phase) / (i_up * error), (in_phase - early) / (i_dn * error))
    if not all(0.5 < gain < 2 for gain in gains):
        raise ValueError(f"charge gains {gains[0]:.3f} up and {gains[1]:.3f} down are outside 0.5 to 2")
    return gains


def filter_admittances(values, omega, load_in=0.0, load_vtune=0.0):
    """Admittance into node in and into vtune of the filter with extra capacitance on each node."""
    s = 1j * omega
    c1, c3 = values.c1 + load_in, values.c3 + load_vtune
    branch_c2 = 1 / (values.r2 + 1 / (s * values.c2))
    y_in = s * c1 + branch_c2 + 1 / (values.r3 + 1 / (s * c3))
    y_vtune = s * c3 + 1 / (values.r3 + 1 / (s * c1 + branch_c2))
    return y_in, y_vtune


def filter_node_loads(y_in, y_vtune, omega, values):
    """Capacitance (F) that the blocks around the filter add at node in and at vtune, from the
    measured admittances into those nodes at omega (rad/s), by Newton steps on their imaginary parts."""
    loads = np.zeros(2)
    measured = np.array([y_in.imag, y_vtune.imag])
    step = 1e-15
    for _ in range(20):
        here = np.array([y.imag for y in filter_admittances(values, omega, *loads)])
        jacobian = np.column_stack([
            (np.array([y.imag for y in filter_admittances(values, omega, *(loads + step * unit))]) - here) / step
            for unit in np.eye(2)])
        change = np.linalg.solve(jacobian, measured - here)
        loads += change
        if np.max(np.abs(change)) < 1e-18:
            break
    else:
        raise ValueError("the filter node loads did not converge")
    if loads[0] < -0.05 * values.c1 or loads[1] < -0.05 * values.c3:
        raise ValueError(f"node loads of {loads[0] * 1e15:.0f} fF and {loads[1] * 1e15:.0f} fF: the admittances "
                         "do not fit the filter")
    return float(loads[0]), float(loads[1])


# DECKS

def stepped_source(name, schedule, edge=50e-12):
    """A held level through 1 kOhm, stepping at each (time, volts) of the schedule after the first."""
    (_, first), points = schedule[0], []
    for (start, level), (_, before) in zip(schedule[1:], schedule[:-1]):
        if level != before:
            points += [f"{start:.6e} {before}", f"{start + edge:.6e} {level}"]
    source = f"pwl(0 {first} {' '.join(points)})" if points else f"{first}"
    return [f"v{name} {name}_src 0 {source}", f"r{name} {name}_src {name} 1k"]


def subckt_ports(netlist_text, cell):
    """Port names of a subcircuit in the netlist, in order."""
    found = re.search(rf"(?m)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", netlist_text)
    if not found:
        raise SpiceError(f"no {cell} subcircuit in the netlist")
    return found.group(1).replace("\n+", " ").split()


def lpf_elements(netlist_text):
    """Instance lines of the filter's five elements and its C2 preset switch, from the lpf subcircuit."""
    found = re.search(r"(?ms)^\.subckt\s+lpf\b.*?^\.ends", netlist_text)
    if not found:
        raise SpiceError("no lpf subcircuit in the netlist")
    lines = {}
    for line in found.group(0).split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() in ("xc1", "xr2", "xc2", "xr3", "xc3", "xswitch2"):
            lines[words[0].lower()] = words
    missing = [name for name in ("xc1", "xr2", "xc2", "xr3", "xc3", "xswitch2") if name not in lines]
    if missing:
        raise SpiceError(f"the lpf subcircuit has no {', '.join(missing)}")
    return lines


def sweep_windows(codes, first=SWITCH_MEASURE):
    """Switch time and read window of each code of a bank sweep, the first code read for
    `first` after the start-up."""
    # A carry into bit 3 or above switches the large bank switches and leaves their bank
    # nodes floating on 10 kOhm. Read 0.15 to 0.65 ns after the carry into bit 5, the
    # frequency was 27 MHz below the long window's reading. Such a code, and the one
    # after a carry into bit 4 or above, keep the long settle and window. After a switch
    # of the lower bits alone the short window reads within 0.5 MHz of the long one.
    if not codes:
        raise ValueError("a bank sweep needs at least one code")
    starts, windows = [0.0], [(START_UP, START_UP + first)]
    for n in range(1, len(codes)):
        carry = (codes[n] ^ codes[n - 1]) >> 3 or (n > 1 and (codes[n - 1] ^ codes[n - 2]) >> 4)
        settle, measure = (SWITCH_SETTLE, SWITCH_MEASURE) if carry else (STEP_SETTLE, STEP_MEASURE)
        start = windows[-1][1]
        starts.append(start)
        windows.append((start + settle, start + settle + measure))
    return starts, windows


# BLOCK MEASUREMENTS

class Corner:
    def __init__(self, setting):
        self.setting = setting
        self.runs = 0
        # A behavioural oscillator is a source on the tank, which takes no initial condition.
        self.standin_vco = "vco" in setting.standins
        self.pump_gains = (1.0, 1.0)
        self.pump_held = {}

    def spice(self, name, deck):
        log, cpu = spice.run(self.setting, name, deck)
        self.runs += 1
        print(f"note: cpu {name} {cpu:.1f} s")
        return log

    def oscillator(self, name, bank, tune, span, saves=("v(tank_p)", "v(tank_n)"), step=STEP):
        """One oscillator run loaded as in the top (the quadrature divider with both buffers,
        their pin loads, div4, c2c and qload). bank and tune are (time, value) schedules."""
        s = self.setting
        lines = [f"oscillator {name}", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "vmix mixer 0 0.6"]
        source = f"pwl({' '.join(f'{start:.6e} {level}' for start, level in tune)})" if len(tune) > 1 else tune[0][1]
        lines += [f"vtune tune_src 0 {source}", "rtune tune_src tune 1k"]
        for bit in range(6):
            lines += stepped_source(f"bank{bit}", [(start, ((code >> bit) & 1) * s.vdd) for start, code in bank])
        for n, level in enumerate(bits(IQ_CODE, 7)):
            lines += [f"viq{n} iq{n}_src 0 {level * s.vdd}", f"riq{n} iq{n}_src iq{n} 1k"]
        lines += ["xbias vbn iref vdda vdd 0 bias", "xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4",
                  "xcoil tank_p tank_n vdda 0 coil",
                  "xvco tank_p tank_n tune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda 0 vco",
                  "xqdiv tank_p tank_n i_p i_n q_p q_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 vbn vdda vdd 0 qdiv",
                  "xobuf_i i_p i_n bi_p bi_n lo_ip lo_in vbn vdda vdd 0 obuf",
                  "xobuf_q q_p q_n bq_p bq_n lo_qp lo_qn vbn vdda vdd 0 obuf",
                  "xqload q_p q_n vbn vdda 0 qload", "xdiv4 i_p i_n d4_p d4_n vbn vdda 0 div4",
                  "xc2c d4_p d4_n f1056 vbn vdda vdd 0 c2c", *spice.mixer_load(),
                  "" if self.standin_vco else KICK.format(p="tank_p", n="tank_n"),
                  f".tran {step:.4e} {span:.6e} 0 {step:.4e}", ".save " + " ".join(saves),
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
                  "wrdata waves.txt " + " ".join(saves), ".endc", ".end"]
        self.spice(name, "\n".join(lines) + "\n")
        return waveform.read_wrdata(s.folder / "waves.txt")

    def bank_sweep(self, name, codes, v_tune, measure=SWITCH_MEASURE):
        """Frequency of each code with v_tune held, the codes switched in turn in one run."""
        starts, windows = sweep_windows(codes, measure)
        waves = self.oscillator(name, list(zip(starts, codes)), [(0.0, v_tune)], windows[-1][1])
        edges = waveform.crossings(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, "rise")
        found = {}
        for code, (start, stop) in zip(codes, windows):
            inside = edges[(edges >= start) & (edges <= stop)]
            if inside.size < 4:
                raise waveform.WaveformError(f"{inside.size} oscillator edges at code {code} in {name}")
            found[code] = (inside.size - 1) / (inside[-1] - inside[0])
        return found

    def tuning_curve(self, code):
        """Frequency against the static tuning voltage at one code, from a ramp of vtune up
        over the window, a short hold and a ramp back down."""
        # The varactor's channel follows vtune through 10 kOhm and its gates are held from
        # replicas, and during the ramp the gates move with it (by up to 150 mV). The
        # frequency is therefore read against the channel less the gates' shift from their
        # operating point, each averaged over the point, which is where the same bias falls
        # in steady state. Gates of one replica move together. With two replicas their
        # shifts differ, and the share of each is the one that fits the points best.
        channel, gates = varactor_nodes(self.setting.netlist_text)
        low, high = RAMP_ENDS
        top = RAMP_START + RAMP
        span = top + RAMP_HOLD + RAMP
        saves = ("v(tank_p)", "v(tank_n)", f"v(xvco.{channel})", *(f"v(xvco.{gate})" for group in gates for gate in group))
        tune = [(0.0, low), (RAMP_START, low), (top, high), (top + RAMP_HOLD, high), (span, low)]
        waves = self.oscillator(f"ramp_{code}", [(0.0, code)], tune, span, saves=saves)
        shifts = [np.mean([waves[f"v(xvco.{gate})"] - waves[f"v(xvco.{gate})"][0] for gate in group], axis=0)
                  for group in gates]
        tank, v_channel = waves["v(tank_p)"] - waves["v(tank_n)"], waves[f"v(xvco.{channel})"]
        return best_curve(waves["time"], tank, v_channel, shifts)

    def filter_loads(self, code, pump_code, v_lock, values, frequency=10e6):
        """Capacitance that the pump, the preset switches, vmon and the oscillator's tuning port
        add to the filter's in and vtune nodes at lock, from one AC point driven into each node."""
        s = self.setting
        selects = [name for name in subckt_ports(s.netlist_text, "vpre") if name.startswith("sel")]
        vpre = {"out": "vpre", "vbn": "vbn", "vdd": "vdd", "vss": "0"} | {name: "0" for name in selects}
        admittances = {}
        for node in ("cp_out", "vtune"):
            lines = ["filter node load", f'.include "{s.header}"', f'.include "{s.netlist}"',
                     "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", f"vdrive {node} 0 dc {v_lock} ac 1",
                     "vup up_src 0 0", "rup up_src up 100", "vdn dn_src 0 0", "rdn dn_src dn 100",
                     f"ven en 0 {s.vdd}", "vpreset preset_src 0 0", "rpreset preset_src preset 1k",
                     "vclock ctrl_clk 0 0"]
            lines += [f"vicp{n} icp{n} 0 {level * s.vdd}" for n, level in enumerate(bits(pump_code, 4))]
            lines += [f"vbank{bit} bank{bit} 0 {level * s.vdd}" for bit, level in enumerate(bits(code, 6))]
            lines += ["xbias vbn iref vdda vdd 0 bias", "xcp up dn cp_out icp0 icp1 icp2 icp3 en iref vdd 0 cp",
                      "xlpf cp_out vtune preset vpre vdd vdda 0 lpf",
                      "xvpre " + " ".join(vpre[name] for name in subckt_ports(s.netlist_text, "vpre")) + " vpre",
                      "xvmon vtune ctrl_clk above below vdd 0 vmon", "xcoil tank_p tank_n vdda 0 coil",
                      "xvco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda 0 vco",
                      ".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
                      "let y_real = -real(i(vdrive))", "let y_imag = -imag(i(vdrive))",
                      'echo "y_real = $&y_real"', 'echo "y_imag = $&y_imag"', ".endc", ".end"]
            printed = spice.values(self.spice(f"load_{node}", "\n".join(lines) + "\n"))
            if "y_real" not in printed or "y_imag" not in printed:
                raise SpiceError(f"the filter load deck printed no admittance into {node}")
            admittances[node] = complex(printed["y_real"], printed["y_imag"])
        return filter_node_loads(admittances["cp_out"], admittances["vtune"], 2 * math.pi * frequency, values)

    def port_capacitance(self, code, v_tune):
        """Small-signal capacitance of the oscillator's tuning port at the operating point, from
        one AC point at 1 MHz, where the channel resistor is negligible."""
        s = self.setting
        lines = ["oscillator tuning port", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", f"vport vtune 0 dc {v_tune} ac 1"]
        for bit, level in enumerate(bits(code, 6)):
            lines += [f"vbank{bit} bank{bit}_src 0 {level * s.vdd}", f"rbank{bit} bank{bit}_src bank{bit} 1k"]
        lines += ["xbias vbn iref vdda vdd 0 bias", "xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4",
                  "xcoil tank_p tank_n vdda 0 coil",
                  "xvco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda 0 vco",
                  ".control", "set num_threads=1", "ac lin 1 1e6 1e6",
                  "let c_port = -imag(i(vport)) / (2 * pi * 1e6)", 'echo "c_port = $&c_port"', ".endc", ".end"]
        capacitance = spice.values(self.spice("tuning_port", "\n".join(lines) + "\n")).get("c_port")
        if capacitance is None or capacitance <= 0:
            raise SpiceError("the tuning port deck printed no positive capacitance")
        return capacitance

    def pump_current(self, v_out, code):
        """Up and down currents that the loop sees at a code with the output at v_out: the held
        currents of pump_dc, each scaled by its charge gain once pump_gain has measured it."""
        i_up, i_dn = self.pump_dc(v_out, code)
        return i_up * self.pump_gains[0], i_dn * self.pump_gains[1]

    def pump_dc(self, v_out, code):
        """Up and down currents of the pump at a code into a held output at v_out."""
        return self.pump_dc_codes(v_out, [code])[code]

    def pump_dc_codes(self, v_out, codes):
        """Up and down currents of the pump at each code into a held output at v_out, kept for
        later calls. One deck holds an up and a down pump, each with its own bias block, and
        alters the code bits between operating points."""
        s = self.setting
        missing = sorted({code for code in codes if (v_out, code) not in self.pump_held})
        if missing:
            lines = [f"pump held currents at codes {' '.join(map(str, missing))}", f'.include "{s.header}"',
                     f'.include "{s.netlist}"', "", "* SUPPLIES AND DRIVE", "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}",
                     f"ven en 0 {s.vdd}", *[f"vicp{n} icp{n} 0 0" for n in range(4)]]
            for side, up, dn in (("up", 1, 0), ("dn", 0, 1)):
                lines += ["", f"* {side.upper()} HELD ON",
                          f"vup_{side} up_{side}_src 0 {up * s.vdd}", f"rup_{side} up_{side}_src up_{side} 100",
                          f"vdn_{side} dn_{side}_src 0 {dn * s.vdd}", f"rdn_{side} dn_{side}_src dn_{side} 100",
                          f"xbias_{side} vbn_{side} iref_{side} vdda vdd 0 bias",
                          f"xcp_{side} up_{side} dn_{side} out_{side} icp0 icp1 icp2 icp3 en iref_{side} vdd 0 cp",
                          f"vout_{side} out_{side} 0 {v_out}"]
            control = [".control", "set num_threads=1"]
            for code in missing:
                control += [f"alter vicp{n} dc = {level * s.vdd}" for n, level in enumerate(bits(code, 4))]
                control += ["op"] + [f"let i_{side}_{code} = i(vout_{side})" for side in ("up", "dn")]
                control += [f'echo "i_{side}_{code} = $&i_{side}_{code}"' for side in ("up", "dn")]
            log = self.spice(f"pump_{'_'.join(map(str, missing))}", "\n".join(lines + control + [".endc", ".end"]) + "\n")
            printed = spice.values(log)
            for code in missing:
                if f"i_up_{code}" not in printed or f"i_dn_{code}" not in printed:
                    raise SpiceError(f"the pump bench printed no current at code {code}")
                i_up, i_dn = printed[f"i_up_{code}"], -printed[f"i_dn_{code}"]
                if i_up <= 0 or i_dn <= 0:
                    raise SpiceError(f"the pump gives {i_up * 1e6:.1f} uA up and {i_dn * 1e6:.1f} uA down at code {code}")
                self.pump_held[(v_out, code)] = (i_up, i_dn)
        return {code: self.pump_held[(v_out, code)] for code in codes}

    def pump_iv(self, code, points=49):
        """Held up and down currents of the pump at a code against its output voltage from 0 to
        vdd, as (voltages, up currents, down currents), each side on its own bias block."""
        s = self.setting
        lines = [f"pump output characteristic at code {code}", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "", "* SUPPLIES AND DRIVE", "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", f"ven en 0 {s.vdd}",
                 *[f"vicp{n} icp{n} 0 {level * s.vdd}" for n, level in enumerate(bits(code, 4))]]
        for side, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            lines += ["", f"* {side.upper()} HELD ON",
                      f"vup_{side} up_{side}_src 0 {up * s.vdd}", f"rup_{side} up_{side}_src up_{side} 100",
                      f"vdn_{side} dn_{side}_src 0 {dn * s.vdd}", f"rdn_{side} dn_{side}_src dn_{side} 100",
                      f"xbias_{side} vbn_{side} iref_{side} vdda vdd 0 bias",
                      f"xcp_{side} up_{side} dn_{side} out_{side} icp0 icp1 icp2 icp3 en iref_{side} vdd 0 cp",
                      f"vout_{side} out_{side} 0 0"]
        step = s.vdd / (points - 1)
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for side in ("up", "dn"):
            lines += [f"dc vout_{side} 0 {s.vdd} {step:.6e}", f"wrdata pump_iv_{side}.txt i(vout_{side})"]
        self.spice(f"pump_iv_{code}", "\n".join(lines + [".endc", ".end"]) + "\n")

        sides = {}
        for side in ("up", "dn"):
            waves = waveform.read_wrdata(s.folder / f"pump_iv_{side}.txt")
            if "v-sweep" not in waves or f"i(vout_{side})" not in waves or waves["v-sweep"].size != points:
                raise SpiceError(f"the pump output sweep of the {side} side is not complete")
            sides[side] = waves["v-sweep"], waves[f"i(vout_{side})"] * (1 if side == "up" else -1)
        v = sides["up"][0]
        if not np.allclose(v, sides["dn"][0]) or not np.allclose(v, np.linspace(0, s.vdd, points), atol=1e-6):
            raise SpiceError("the pump output sweeps do not share their voltages")
        return v, sides["up"][1], sides["dn"][1]

    def preset_levels(self, levels=range(-7, 8)):
        """Output of vpre at each signed preset select, from its operating point with the bias
        block, the selects altered between operating points of one deck."""
        s = self.setting
        ports = subckt_ports(s.netlist_text, "vpre")
        selects = sorted((name for name in ports if name.startswith("sel")), key=lambda name: int(name[3:]))
        width = len(selects)
        wiring = {"out": "out", "vbn": "vbn", "vdd": "vdd", "vss": "0"} | {name: f"p{name}" for name in selects}
        lines = ["preset levels", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "xbias vbn iref vdda vdd 0 bias",
                 "xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4",
                 *[f"vp{name} p{name} 0 0" for name in selects],
                 "xvpre " + " ".join(wiring[name] for name in ports) + " vpre", "c_w_out out 0 20f",
                 ".control", "set num_threads=1"]
        for level in levels:
            select = level % 2 ** width
            lines += [f"alter vp{name} dc = {bit * s.vdd}" for name, bit in zip(selects, bits(select, width))]
            lines += ["op", f"let level_{select} = v(out)", f"let vbn_{select} = v(vbn)",
                      f'echo "level_{select} = $&level_{select}"', f'echo "vbn_{select} = $&vbn_{select}"']
        printed = spice.values(self.spice("preset_levels", "\n".join(lines + [".endc", ".end"]) + "\n"))

        # Every operating point must find the bias in the same state, since a bias that
        # starts from the previous solution can stay in its low state.
        found, bias = {}, []
        for level in levels:
            select = level % 2 ** width
            if f"level_{select}" not in printed or f"vbn_{select}" not in printed:
                raise SpiceError(f"the preset deck printed no output at level {level}")
            found[level] = printed[f"level_{select}"]
            bias.append(printed[f"vbn_{select}"])
        if max(bias) - min(bias) > 1e-3:
            raise SpiceError(f"vbn moved by {(max(bias) - min(bias)) * 1e3:.1f} mV between the preset levels")
        return found

    def pump_charge(self, v_out, code, error, cycles=12, kept=8):
        """Net charge a reference cycle from the PFD and pump into the filter, started with every
        capacitor at v_out and the divided clock `error` late (positive: into the filter)."""
        # The filter is the load, not a held node. Its C1 node swings by about 50 mV in each
        # cycle, and into a held output the pump gave 6 fC a cycle more at a 16 ps error.
        s = self.setting
        reference = f"pulse(0 {s.vdd} 1n 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"
        divided = f"pulse(0 {s.vdd} {1e-9 + error:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"
        stop = 1e-9 + cycles * T_REF
        selects = [name for name in subckt_ports(s.netlist_text, "vpre") if name.startswith("sel")]
        vpre = {"out": "vpre", "vbn": "vbn", "vdd": "vdd", "vss": "0"} | {name: "0" for name in selects}
        deck = "\n".join([
            "pump charge into the filter", f'.include "{s.header}"', f'.include "{s.netlist}"',
            "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "xbias vbn iref vdda vdd 0 bias",
            f"vref ref_src 0 {reference}", "rref ref_src ref 100", f"vfb fb_src 0 {divided}", "rfb fb_src fb 100",
            *[f"vicp{n} icp{n} 0 {level * s.vdd}" for n, level in enumerate(bits(code, 4))],
            f"ven en 0 {s.vdd}", "vpreset preset_src 0 0", "rpreset preset_src preset 1k",
            "xpfd ref fb up dn vdd 0 pfd", "xcp up dn pump_out icp0 icp1 icp2 icp3 en iref vdd 0 cp",
            "vprobe pump_out out 0", "xlpf out vtune preset vpre vdd vdda 0 lpf",
            "xvpre " + " ".join(vpre[name] for name in subckt_ports(s.netlist_text, "vpre")) + " vpre",
            f".ic v(out)={v_out} v(xlpf.nz)={v_out} v(vtune)={v_out}", ".option reltol=2e-4",
            f".tran 5p {stop:.6e} 0 40p", ".control", "set num_threads=1", "run",
            f"meas tran i_mean avg i(vprobe) from={stop - kept * T_REF:.6e} to={stop:.6e}",
            f"let q_cycle = i_mean * {T_REF:.6e}", 'echo "q_cycle = $&q_cycle"', ".endc", ".end"])
        name = "pump_offset" if error == 0 else f"pump_charge_{error * 1e12:+.0f}ps"
        charge = spice.values(self.spice(name, deck)).get("q_cycle")
        if charge is None:
            raise SpiceError(f"the pump charge bench printed no charge at {error * 1e12:+.0f} ps")
        return charge

    def pump_gain(self, v_out, code, i_up, i_dn, error=GAIN_ERROR):
        """Charge gains of the PFD and pump at a code with held currents i_up and i_dn, from the
        net charge a cycle with the divided clock `error` late, in phase and `error` early. Later
        calls of pump_current carry them. Returns the gains and the in-phase charge."""
        late, in_phase, early = (self.pump_charge(v_out, code, shift) for shift in (error, 0.0, -error))
        self.pump_gains = pump_gains(late, in_phase, early, i_up, i_dn, error)
        return self.pump_gains, in_phase

    def filter_values(self):
        """The five filter elements at the corner, each alone from its lpf instance line (resistors
        from the operating point, capacitors at 1 MHz), and the on-resistance of the C2 preset switch."""
        s = self.setting
        found = lpf_elements(s.netlist_text)
        lines = ["filter elements", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "vsup_d vdd 0 {vdd}", "vsup_a vdda 0 {vdda}", f"vlevel level 0 {V_PRESET}",
                 f"vprobe probe 0 {V_PRESET + 0.01}"]
        for name in ("xr2", "xr3"):
            words = found[name]
            lines += [f"v_{name} {name}_a 0 dc 1", " ".join([words[0], f"{name}_a", "0", "0", *words[4:]])]
        for name in ("xc1", "xc2", "xc3"):
            words = found[name]
            lines += [f"v_{name} {name}_a 0 dc 0 ac 1", " ".join([words[0], f"{name}_a", "0", *words[3:]])]

        # C2 preset switch between a probe 10 mV above the level and the level, gate driven from vdda
        switch = found["xswitch2"]
        lines += [" ".join([switch[0], "probe", "vdda", "level", "0", *switch[5:]])]
        lines += [".control", "set num_threads=1", "op",
                  "let r2 = -1 / i(v_xr2)", "let r3 = -1 / i(v_xr3)", "let r_preset = -0.01 / i(vprobe)",
                  'echo "r2 = $&r2"', 'echo "r3 = $&r3"', 'echo "r_preset = $&r_preset"',
                  "ac lin 1 1e6 1e6"]
        for name in ("c1", "c2", "c3"):
            lines += [f"let {name} = -imag(i(v_x{name})) / (2 * pi * 1e6)", f'echo "{name} = $&{name}"']
        lines += [".endc", ".end"]
        log = self.spice("filter", "\n".join(lines) + "\n")
        printed = spice.values(log)
        names = ("c1", "r2", "c2", "r3", "c3", "r_preset")
        missing = [name for name in names if name not in printed]
        if missing:
            raise SpiceError(f"the filter deck printed no {', '.join(missing)}")
        if any(printed[name] <= 0 for name in names):
            raise SpiceError("the filter deck measured an element that is not positive")
        return loop.FilterValues(*(printed[name] for name in names[:5])), printed["r_preset"]


# CHARACTERISATION

def measure_blocks(corner):
    """Filter, searched code, tuning curve, gain calibration and pump at this corner."""
    return characterise_at(corner, nominal_levels(), lambda curve: calibrate(curve(V_PRESET), curve))


def characterise_at(corner, levels, calibration_of):
    """Filter, searched code, tuning curve, gain calibration and pump at this corner, with the
    preset at levels[0] for the search and calibration_of(curve) for the calibration."""
    values, r_preset = corner.filter_values()

    measured = {}

    def at_preset(code):
        if code not in measured:
            measured[code] = corner.bank_sweep(f"search_{code}", [code], levels[0], SEARCH_MEASURE)[code]
        return measured[code]

    code = search(at_preset)
    curve = corner.tuning_curve(code)
    # The logic recounts over 62 us, long after the start-up drift of the search runs.
    calibration = calibration_of(curve)
    v_lock = curve.voltage(F_TARGET)

    # PUMP AS THE LOOP SEES IT
    # The PFD and pump deliver a little more or less than the held current times the
    # phase error, so i_up and i_dn carry the measured charge gains from here on.
    i_up, i_dn = corner.pump_dc(v_lock, calibration.pump_code)
    (gain_up, gain_dn), q_offset = corner.pump_gain(v_lock, calibration.pump_code, i_up, i_dn)

    # FILTER AS THE LOOP SEES IT
    # The pump, the preset switches, vmon and the tuning port add about a seventh to C1
    # and two fifths to C3, which the model must carry to follow the transistor loop.
    loads = corner.filter_loads(code, calibration.pump_code, v_lock, values)
    loaded = values._replace(c1=values.c1 + loads[0], c3=values.c3 + loads[1])
    return {"values": loaded, "elements": values, "loads": loads, "r_preset": r_preset, "measured": measured,
            "code": code, "curve": curve, "calibration": calibration, "v_lock": v_lock, "k_vco": curve.slope(v_lock),
            "i_up": gain_up * i_up, "i_dn": gain_dn * i_dn, "gain_up": gain_up, "gain_dn": gain_dn,
            "q_offset": q_offset, "levels": levels}


def report_common(found):
    calibration, values = found["calibration"], found["values"]
    i_cp = 0.5 * (found["i_up"] + found["i_dn"])
    report("filter_c1_pf", values.c1 * 1e12)
    report("filter_r2_kohm", values.r2 * 1e-3)
    report("filter_c2_pf", values.c2 * 1e12)
    report("filter_r3_kohm", values.r3 * 1e-3)
    report("filter_c3_pf", values.c3 * 1e12)
    report("preset_switch_ohm", found["r_preset"])
    report("lock_code", found["code"])
    report("lock_v", found["v_lock"])
    report("k_vco_mhz_per_v", found["k_vco"] / 1e6)
    report("curve_fit_rms_mhz", found["curve"].residual / 1e6)
    report("search_offset_mhz", (found["measured"][found["code"]] - found["curve"](found["levels"][0])) / 1e6)
    report("cal_fail", int(calibration.failed))
    report("cal_residual", calibration.residual)
    report("cal_centre_level", calibration.centre)
    report("cal_k_mhz_per_v", calibration.k_measured / 1e6)
    report("pump_code", calibration.pump_code)
    report("i_cp_ua", i_cp * 1e6)
    report("pump_mismatch_pct", 100 * (found["i_up"] - found["i_dn"]) / i_cp)
    return i_cp
