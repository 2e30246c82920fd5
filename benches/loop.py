import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, spice, waveform  # noqa: E402
from model.blocks import (F_TARGET, IQ_CODE, KICK, STEP, T_CTRL, T_REF, WINDOW, Corner, bits,  # noqa: E402
                          cpu_seconds, measure_blocks, report, report_common, subckt_ports, varactor_nodes)
from model.spice import ROOT, SpiceError  # noqa: E402

TOP_STEP = 1 / (40 * F_TARGET)                  # 40 steps an oscillator cycle, see top_lock_voltage
START_ERROR = 0.025 * T_REF
PROBE_ERROR = 30e-12                            # divided clock late in the transistor run
PROBE_CYCLES = 10
QUIET_EDGES = 2                                 # reference edges before the pump is enabled
DIVIDED_FROM = 4e-9                             # the divided clock's phase is read on its first edge after this
DIVIDED_SEEN = DIVIDED_FROM + T_REF + 0.2e-9    # and that edge has risen by then
END_CYCLES = 8                                  # last settling cycles, whose mean state starts the ten cycles
HELD_WINDOW = (9e-9, 14e-9)                     # about where the ten cycles read their start frequency


# CLOSED-LOOP FIGURES

def phase_drift(reference, divided, cycles=64):
    """Drift (s) of the divided edges against the reference over the last `cycles` reference
    cycles, from a straight line through each reference edge's phase (positive: divided falls behind)."""
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size < cycles + 1 or divided.size < 2:
        raise waveform.WaveformError(f"{reference.size} reference edges, but {cycles} cycles need {cycles + 1}")
    tail = reference[-(cycles + 1):]
    nearest_edges = divided[np.abs(divided[None, :] - tail[:, None]).argmin(axis=1)]
    slope = np.polyfit(tail - tail[0], nearest_edges - tail, 1)[0]
    return float(slope * (tail[-1] - tail[0]))


def settling_figures(waves, vdd, fb="v(fb)", ref="v(ref_clk)"):
    """Lock and phase of a closed run from its divided and reference clocks."""
    time = waves["time"]
    fb_edges = waveform.crossings(time, waves[fb], vdd / 2, "rise")
    ref_edges = waveform.crossings(time, waves[ref], vdd / 2, "rise")
    return {
        "lock_ppm": waveform.worst_window_ppm(fb_edges, loop.F_REF),
        "phase_drift_ps": abs(phase_drift(ref_edges, fb_edges)) * 1e12,
        "static_phase_ps": waveform.mean_phase(ref_edges[-16:], fb_edges) * 1e12,
    }


def pin_figures(waves, span):
    """Swing, skew and duty at the output pins over the last 3 ns."""
    time, tail = waves["time"], span - 3e-9
    i_diff, q_diff = waves["v(lo_ip)"] - waves["v(lo_in)"], waves["v(lo_qp)"] - waves["v(lo_qn)"]
    return {
        "swing_vpp": min(waveform.peak_to_peak(time, i_diff, after=tail), waveform.peak_to_peak(time, q_diff, after=tail)),
        "lo_skew_deg": waveform.pin_skew_deg(time, waves["v(lo_ip)"], waves["v(lo_in)"], waves["v(lo_qp)"],
                                            waves["v(lo_qn)"], after=tail),
        "lo_duty_pct": waveform.pin_duty_pct(time, waves["v(lo_ip)"], waves["v(lo_in)"], after=tail),
    }


def count_error(reference, divided, cycles=PROBE_CYCLES, end=math.inf):
    """Divided edges less reference edges over the first `cycles` reference cycles, each
    cycle counted from half a period before its reference edge."""
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size < cycles:
        raise waveform.WaveformError(f"{reference.size} reference edges, {cycles} needed for the count")
    start, stop = reference[0] - T_REF / 2, reference[cycles - 1] + T_REF / 2
    if stop > end:
        raise waveform.WaveformError("the run ends before the last counted cycle")
    return int(np.count_nonzero((divided >= start) & (divided < stop))) - cycles


def correction_sign(charge, phase_error, k_vco):
    """+1 when the pump's net charge moves the divided clock toward the reference, else -1.
    phase_error is divided less reference (positive: divided late)."""
    if phase_error == 0 or k_vco == 0:
        raise ValueError("no phase error or no oscillator gain, so no sign to check")
    return 1 if charge * phase_error * k_vco > 0 else -1


def filter_charge(waves, values, start, stop, nodes):
    """Net charge (C) that reached the three filter capacitors between two times, from the
    change of their node voltages (nodes: C1, C2 and C3 in order)."""
    time = waves["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise waveform.WaveformError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    change = [float(np.interp(stop, time, waves[name]) - np.interp(start, time, waves[name])) for name in nodes]
    return values.c1 * change[0] + values.c2 * change[1] + values.c3 * change[2]


class Anchor(NamedTuple):
    f_close: float      # oscillator frequency with the pump off, Hz
    v_close: np.ndarray  # C1, C2 and C3 node voltages with the pump off, V
    start_error: float  # first divided edge after the close less its reference edge, s
    enabled: np.ndarray  # reference edges with the pump on, s


def model_agreement(waves, start, curve, i_up, i_dn, q_offset, values, vtune="v(xtop.vtune)"):
    """Tuning voltage of the transistor loop and of the event model at each enabled reference
    edge, the model started from the anchor, and their difference as a share of the model's excursion."""
    v_tune = start.v_close[2]

    def vco(v):
        return start.f_close + curve(v) - curve(v_tune)

    _, _, v_model = loop.settle(start.v_close, start.start_error, 0.5 * (i_up + i_dn), curve.slope(v_tune), v_tune,
                                start.enabled.size, vco=vco, q_offset=q_offset, values=values, i_up=i_up, i_dn=i_dn)
    v_transistor = np.interp(start.enabled - 20e-12, waves["time"], waves[vtune])
    return v_transistor, v_model, waveform.step_error_pct(v_transistor, v_model)


# DECKS

def reference_source(vdd, pulses, stop, edge=50e-12):
    """A PWL reference, low until its first pulse; pulses are (rising edge, high time)."""
    if not pulses:
        return "vref ref_src 0 0"
    points = ["0 0"]
    for start, high in pulses:
        if start >= stop:
            break
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {vdd}", f"{start + high:.6e} {vdd}", f"{start + high + edge:.6e} 0"]
    return "vref ref_src 0 pwl(" + " ".join(points) + ")"


def top_ports(text=None):
    """Port names of mahiq_top, in order."""
    text = (ROOT / "circuits/mahiq_top.spice").read_text() if text is None else text
    found = re.search(r"(?ms)^\.subckt\s+mahiq_top\s+(.*?)\n(?!\+)", text)
    if not found:
        raise SpiceError("no .subckt mahiq_top in circuits/mahiq_top.spice")
    return found.group(1).replace("\n+", " ").split()


def top_deck(setting, title, code, pump_code, v_start, stop, cp_en_at=None, ref_pulses=(), saves=(), kick="", ports=None,
             reference=None, commands=("run",)):
    """The analog top with its stated loads, held codes, a reference through 50 Ohm, the preset
    released and the filter capacitors started at v_start: one voltage on C2, which C1 and C3
    then share, or the three of C1, C2 and C3. The pump is off until cp_en_at (never if None).
    reference replaces the reference source line, and commands the control lines that run the
    transient."""
    vdd = setting.vdd
    ports = ports or top_ports()
    lines = [title, f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             f'.include "{ROOT / "circuits/mahiq_top.spice"}"', "",
             "* SUPPLIES", "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "vmix mixer 0 0.6", "",
             "* REFERENCE AND LOGIC CLOCK",
             reference or reference_source(vdd, ref_pulses, stop),
             "rref ref_src ref_clk 50",
             f"vctl ctl_src 0 pulse(0 {vdd} 1n 100p 100p {T_CTRL / 2 - 100e-12:.6e} {T_CTRL:.6e})",
             "rctl ctl_src ctrl_clk 100", "", "* HELD CODES"]
    held = {f"bank{n}": level for n, level in enumerate(bits(code, 6))}
    held |= {f"icp{n}": level for n, level in enumerate(bits(pump_code, 4))}
    held |= {f"iq{n}": level for n, level in enumerate(bits(IQ_CODE, 7))}
    held |= {port: 0 for port in ports if port.startswith("psel")} | {"preset": 0}
    for name, level in held.items():
        lines += [f"v{name} {name}_src 0 {level * vdd}", f"r{name} {name}_src {name} 1k"]
    if cp_en_at is None or cp_en_at <= 0:
        lines += [f"vcp_en cp_en_src 0 {0 if cp_en_at is None else vdd}"]
    else:
        lines += [f"vcp_en cp_en_src 0 pwl(0 0 {cp_en_at:.6e} 0 {cp_en_at + 50e-12:.6e} {vdd})"]
    lines += ["rcp_en cp_en_src cp_en 1k", "",
              "xtop " + " ".join("0" if port == "vss" else port for port in ports) + " mahiq_top",
              "", "* MIXER SWITCH LOADS", *spice.mixer_load(), "",
              "* START THE FILTER AND THE TANK", filter_start(v_start, "xtop."), kick,
              f".tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
              ".save " + " ".join(saves) + " i(vsup_a) i(vsup_d)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *commands,
              "wrdata waves.txt " + " ".join(saves) + " i(vsup_a) i(vsup_d)", "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_start(v_start, prefix=""):
    """Initial condition on the filter: v_start on C2 alone, or on C1, C2 and C3 in that order."""
    # Held on C2 alone, the operating point carries no current through R2 and R3, so C1
    # and C3 come out at the same voltage.
    nodes = ("cp_out", "xlpf.nz", "vtune")
    if np.ndim(v_start) == 0:
        return f".ic v({prefix}xlpf.nz)={float(v_start):.6f}"
    if np.shape(v_start) != (3,):
        raise ValueError(f"{np.size(v_start)} filter voltages, one or three expected")
    return ".ic " + " ".join(f"v({prefix}{node})={float(v):.6f}" for node, v in zip(nodes, v_start))


def curve_expression(curve, node):
    """The tuning curve as an ngspice expression of a node voltage, in Hz: the fitted polynomial
    in Horner form, carried on along its end tangents outside the fitted range."""
    offset, scale = curve.fit.mapparms()
    coefficients = curve.fit.coef

    def horner(values, variable):
        text = f"{values[-1]:.12e}"
        for value in reversed(values[:-1]):
            text = f"({value:.12e} + {variable} * {text})"
        return text

    inside = f"min(max({node}, {curve.low:.9e}), {curve.high:.9e})"
    mapped = f"({offset:.12e} + {scale:.12e} * {inside})"
    slope = np.polynomial.polynomial.polyder(coefficients) * scale
    return f"({horner(coefficients, mapped)} + {horner(slope, mapped)} * ({node} - {inside}))"


def tuning_port(netlist_text):
    """Instance words of the vco resistor between vtune and the varactor channel."""
    channel, _ = varactor_nodes(netlist_text)
    found = re.search(r"(?ms)^\.subckt\s+vco\b.*?^\.ends", netlist_text)
    lines = [line.split("$")[0].split() for line in found.group(0).split("\n")]
    resistors = [words for words in lines if len(words) > 4 and words[0].lower().startswith("xr")
                 and {words[1], words[2]} == {"vtune", channel}]
    if len(resistors) != 1:
        raise SpiceError(f"{len(resistors)} resistors between vtune and the varactor channel, one expected")
    return resistors[0]


def with_step(deck, step):
    """The deck with the step and the largest step of its one transient set to step."""
    lines = deck.split("\n")
    found = [n for n, line in enumerate(lines) if line.startswith(".tran ")]
    if len(found) != 1 or len(lines[found[0]].split()) != 5:
        raise SpiceError(f"{len(found)} transient lines of the form .tran step stop start largest, one expected")
    words = lines[found[0]].split()
    lines[found[0]] = " ".join([".tran", f"{step:.4e}", words[2], words[3], f"{step:.4e}"])
    return "\n".join(lines)


def settling_deck(setting, found, port_capacitance, stop, first_reference):
    """PFD, pump, filter, vmon and bias on transistors, closed through a behavioural oscillator
    and divider chain that follows the tuning curve, with the divided clock START_ERROR late."""
    vdd = setting.vdd
    first_divided = first_reference + START_ERROR
    pulses = [(first_reference - 25e-12 + n * T_REF, 0.5 * T_REF) for n in range(int(stop / T_REF) + 1)]
    port = tuning_port(setting.netlist_text)
    selects = [name for name in subckt_ports(setting.netlist_text, "vpre") if name.startswith("sel")]
    lines = ["closed loop with a behavioural oscillator and dividers", f'.include "{setting.header}"',
             f'.include "{setting.netlist}"', "",
             "* SUPPLIES", "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "",
             "* REFERENCE AND LOGIC CLOCK", reference_source(vdd, pulses, stop), "rref ref_src ref_clk 50",
             f"vctl ctl_src 0 pulse(0 {vdd} 1n 100p 100p {T_CTRL / 2 - 100e-12:.6e} {T_CTRL:.6e})",
             "rctl ctl_src ctrl_clk 100", "", "* HELD CODES"]
    held = {f"icp{n}": level for n, level in enumerate(bits(found["calibration"].pump_code, 4))}
    held |= {"preset": 0, "cp_en": 1} | {f"p{name}": 0 for name in selects}
    for name, level in held.items():
        lines += [f"v{name} {name}_src 0 {level * vdd}", f"r{name} {name}_src {name} 1k"]
    vpre = {"out": "vpre", "vbn": "vbn", "vdd": "vdd", "vss": "0"} | {name: f"p{name}" for name in selects}
    vpre_line = "xvpre " + " ".join(vpre[name] for name in subckt_ports(setting.netlist_text, "vpre")) + " vpre"

    lines += ["",
              "* TRANSISTOR BLOCKS", "xbias vbn iref vdda vdd 0 bias", "xpfd ref_clk fb up dn vdd 0 pfd",
              "xcp up dn cp_out icp0 icp1 icp2 icp3 cp_en iref vdd 0 cp", "xlpf cp_out vtune preset vpre vdd vdda 0 lpf",
              vpre_line, "xvmon vtune ctrl_clk above below vdd 0 vmon", "",
              "* OSCILLATOR TUNING PORT",
              " ".join([port[0] + "_port", "vtune", "varactor", "0", *port[4:]]),
              f"c_port varactor 0 {port_capacitance:.6e}", "",
              "* BEHAVIOURAL OSCILLATOR AND DIVIDERS",
              "* The node holds the divided phase less the reference's, in cycles, so that its",
              "* value stays small and the tolerances keep their meaning over the whole run.",
              f"bphase 0 phase i = 1e-12 * ({curve_expression(found['curve'], 'v(varactor)')} / {loop.N_DIV} - {loop.F_REF:.9e})",
              "cphase phase 0 1p", "rphase phase 0 1e12",
              f"bfb fb_src 0 v = {vdd / 2} * (1 + tanh(33 * sin(6.283185307179586 * ({loop.F_REF:.9e} * "
              f"(time - {first_divided:.6e}) + v(phase)))))",
              "rfb fb_src fb 100", "c_w_fb fb 0 5f", "",
              "* PRESET FILTER",
              f".ic v(phase)=0 v(cp_out)={found['v_lock']:.6f} v(xlpf.nz)={found['v_lock']:.6f} "
              f"v(vtune)={found['v_lock']:.6f} v(varactor)={found['v_lock']:.6f}",
              f".tran 25p {stop:.6e} 0 25p"]
    saves = ["v(fb)", "v(ref_clk)", "v(cp_out)", "v(xlpf.nz)", "v(vtune)", "v(phase)"]
    lines += [".save " + " ".join(saves), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata waves.txt " + " ".join(saves), "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_anchor(waves, vdd, curve):
    """The settling run's start: filter voltages just before the first reference edge, the
    first phase error, and the oscillator on the tuning curve."""
    time = waves["time"]
    enabled = waveform.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    after = waveform.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    if enabled.size < 2 or after.size < 1:
        raise waveform.WaveformError("too few edges in the settling run")
    v_start = np.array([float(np.interp(enabled[0] - 20e-12, time, waves[name]))
                        for name in ("v(cp_out)", "v(xlpf.nz)", "v(vtune)")])
    return Anchor(curve(v_start[2]), v_start, float(after[0] - enabled[0]), enabled)


# SETTLING RUN

def settling_run(corner, found, q_offset, span):
    """The settling run, with a behavioural oscillator and dividers fitted at the corner. Returns
    its figures and its end state on C1, C2 and C3."""
    s = corner.setting
    first_reference = 1e-9
    stop = first_reference + span
    c_port = corner.port_capacitance(found["code"], found["v_lock"])
    before = cpu_seconds()
    corner.spice("settling", settling_deck(s, found, c_port, stop, first_reference))
    cpu = cpu_seconds() - before
    waves = waveform.read_wrdata(s.folder / "waves.txt")
    figures = settling_figures(waves, s.vdd)
    start = settling_anchor(waves, s.vdd, found["curve"])
    v_transistor, v_model, step_error = model_agreement(waves, start, found["curve"], found["i_up"], found["i_dn"],
                                                        q_offset, found["values"], vtune="v(vtune)")
    np.savetxt(s.folder / "step.txt", np.column_stack([start.enabled, v_transistor, v_model]),
               header="reference edge s, vtune of the settling run V, vtune of the model V")
    figures |= {"port_c_ff": c_port * 1e15, "start_error_ps": start.start_error * 1e12,
                "v_start_offset_mv": (start.v_close[2] - found["v_lock"]) * 1e3,
                "vtune_peak_v": float(np.max(v_transistor)), "step_error_pct": step_error, "settling_cpu_s": cpu}
    return figures, end_state(waves, s.vdd)


# TEN TRANSISTOR CYCLES

def trapezoidal_ratio(steps):
    """Frequency of a lossless LC tank integrated by the trapezoidal rule at `steps` equal
    steps a cycle, over its true frequency."""
    if steps <= 2:
        raise ValueError(f"{steps} steps a cycle cannot resolve an oscillator")
    return steps / math.pi * math.atan(math.pi / steps)


def top_lock_voltage(curve, step=TOP_STEP, curve_step=STEP):
    """Tuning voltage at which the oscillator runs at F_TARGET with the run's step, from the
    tuning curve read at curve_step, on its end tangent beyond the fitted range."""
    ratio = trapezoidal_ratio(1 / (step * F_TARGET)) / trapezoidal_ratio(1 / (curve_step * F_TARGET))
    return curve.voltage(F_TARGET / ratio, *WINDOW)


def secant_lock_voltage(v_lock, v_held, f_held, ratio):
    """Tuning voltage at which the top runs at F_TARGET, on the secant through the searched lock
    voltage, where the top runs at F_TARGET times ratio, and a held run at v_held giving f_held."""
    g_lock = F_TARGET * ratio
    slope = (f_held - g_lock) / (v_held - v_lock)
    if not 20e6 < slope < 1e9:
        raise ValueError(f"the held run gives {slope / 1e6:.1f} MHz/V between {v_lock:.3f} V and {v_held:.3f} V")
    return v_lock + (F_TARGET - g_lock) / slope


def held_frequency(corner, code, v_tune, window=HELD_WINDOW):
    """Frequency of the loaded oscillator at the ten cycles' step, held at v_tune, over the window."""
    waves = corner.oscillator(f"top_held_{code}", [(0.0, code)], [(0.0, v_tune)], window[1], step=TOP_STEP)
    edges = waveform.crossings(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, "rise")
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size < 10:
        raise waveform.WaveformError(f"{inside.size} oscillator edges in the held window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def end_state(waves, vdd, cycles=END_CYCLES):
    """Mean of the C1, C2 and C3 voltages over the last `cycles` whole reference periods."""
    # Each pump pulse lifts C1 and C3 above C2, and R2 pulls them back within the period, so
    # their values at any one point of the cycle sit off the voltage they settle to with the
    # pump off. Over whole periods no net current flows through R2 or R3.
    time = waves["time"]
    edges = waveform.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    if edges.size < cycles + 1:
        raise waveform.WaveformError(f"{edges.size} reference edges, {cycles + 1} needed for the end state")
    return np.array([waveform.mean_between(time, waves[name], edges[-cycles - 1], edges[-1])
                     for name in ("v(cp_out)", "v(xlpf.nz)", "v(vtune)")])


def closing_commands(vdd):
    """Control lines of the ten closed cycles: run until the divided clock has started, place
    the reference PROBE_ERROR ahead of its edges, enable the pump mid-cycle after QUIET_EDGES
    reference edges and stop PROBE_CYCLES cycles later."""
    # The divided clock starts high or low and its first period is up to 30 ps long, so
    # its phase is read on its first edge after DIVIDED_FROM. The run starts in lock, so
    # the reference period serves for the divided one. Breakpoints of a source altered at
    # a stop are not honoured, so the edges rely on the run's largest step (under 3 ps
    # against 50 ps edges). The PWL edge crosses mid-rail 25 ps after it starts.
    lead = PROBE_ERROR + 25e-12
    return [f"stop when time = {DIVIDED_SEEN:.6e}", "run", "let fb_one = 0",
            f"meas tran fb_one when v(fb)={vdd / 2} rise=1 td={DIVIDED_FROM:.6e}",
            "if fb_one gt 0",
            f"let ahead = ceil(({DIVIDED_SEEN + 0.2e-9:.6e} + {lead:.6e} - fb_one) / {T_REF:.9e})",
            f"let reference_start = fb_one + ahead * {T_REF:.9e} - {lead:.6e}",
            f"let enable = reference_start + {25e-12 + (QUIET_EDGES - 0.5) * T_REF:.6e}",
            "let enable_end = enable + 50p",
            f"let finish = reference_start + {25e-12 + (QUIET_EDGES + PROBE_CYCLES) * T_REF:.6e}",
            f"alter @vref[pulse] = [ 0 {vdd} $&reference_start 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e} ]",
            f"alter @vcp_en[pwl] = [ 0 0 $&enable 0 $&enable_end {vdd} ]",
            "stop when time = $&finish", "resume",
            'echo "reference_start = $&reference_start"', 'echo "enable = $&enable"', 'echo "finish = $&finish"',
            "end"]


def transistor_run(corner, found, v_end):
    """Ten reference cycles on the whole transistor top, started from the settling run's end
    state moved to the top's own lock voltage, with the divided clock PROBE_ERROR late."""
    s = corner.setting
    code, pump_code = found["code"], found["calibration"].pump_code
    kick = "" if corner.standin_vco else KICK.format(p="xtop.tank_p", n="xtop.tank_n")
    before = cpu_seconds()

    # THE TOP'S OWN LOCK VOLTAGE
    # Trapezoidal integration lengthens the tank's period by 0.074% more at 40 steps a
    # cycle than at the 50 of the tuning curve, so the top locks about 40 mV higher than
    # the settling run's oscillator. At slow that is beyond the fitted curve, whose end
    # tangent put the top 360 ppm fast, so a held run of the loaded oscillator at the
    # run's step sets the slope.
    ratio = trapezoidal_ratio(1 / (TOP_STEP * F_TARGET)) / trapezoidal_ratio(1 / (STEP * F_TARGET))
    v_held = top_lock_voltage(found["curve"])
    f_held = held_frequency(corner, code, v_held)
    v_top = secant_lock_voltage(found["v_lock"], v_held, f_held, ratio)
    v_start = v_end + (v_top - found["v_lock"])

    # ONE RUN, REFERENCE PLACED AT A STOP
    # The filter holds its start while the pump is off. Until the reference runs, every
    # divided edge sets a down pulse, so the pump is enabled only once the reference has
    # been placed and has run for QUIET_EDGES edges.
    bound = DIVIDED_SEEN + 0.2e-9 + 2 * T_REF + (QUIET_EDGES + PROBE_CYCLES + 1) * T_REF
    reference = f"vref ref_src 0 pulse(0 {s.vdd} {2 * bound:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"
    nodes = ("v(xtop.cp_out)", "v(xtop.xlpf.nz)", "v(xtop.vtune)")
    saves = ["v(fb)", "v(ref_clk)", *nodes, "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]
    deck = top_deck(s, "ten reference cycles closed in lock", code, pump_code, v_start, bound, cp_en_at=2 * bound,
                    saves=saves, kick=kick, reference=reference, commands=closing_commands(s.vdd))
    printed = spice.values(corner.spice("transistor", with_step(deck, TOP_STEP)))
    missing = [name for name in ("reference_start", "enable", "finish") if name not in printed]
    if missing:
        raise SpiceError(f"the closed run printed no {', '.join(missing)}")
    cpu = cpu_seconds() - before
    waves = waveform.read_wrdata(s.folder / "waves.txt")
    figures = transistor_figures(waves, s, found, printed["enable"], printed["finish"], v_top)
    return ({"top_held_v": v_held, "top_held_ppm": (f_held / F_TARGET - 1) * 1e6, "top_lock_v": v_top,
             "top_start_v": float(v_start[2])} | figures | {"transistor_cpu_s": cpu})


def transistor_figures(waves, s, found, enable, stop, v_top):
    """Count, correction, swing and power of the ten closed cycles, from the saved waves, with
    the start's offsets from lock: the divided clock's frequency against the reference's while
    the reference runs before the pump is enabled, and vtune at the first counted edge against v_top."""
    nodes = ("v(xtop.cp_out)", "v(xtop.xlpf.nz)", "v(xtop.vtune)")
    time = waves["time"]
    fb_edges = waveform.crossings(time, waves["v(fb)"], s.vdd / 2, "rise")
    ref_edges = waveform.crossings(time, waves["v(ref_clk)"], s.vdd / 2, "rise")
    counted = ref_edges[ref_edges > enable]
    if counted.size < PROBE_CYCLES:
        raise waveform.WaveformError(f"{counted.size} reference edges with the pump on, {PROBE_CYCLES} needed")
    if ref_edges.size == counted.size:
        raise waveform.WaveformError("no reference edge before the pump is enabled")
    error = count_error(counted, fb_edges, end=time[-1])
    after = fb_edges[fb_edges > enable]
    phase_error = float(after[0] - counted[0])
    held = fb_edges[(fb_edges > ref_edges[0] - T_REF / 2) & (fb_edges < enable)]
    if held.size < 2:
        raise waveform.WaveformError("fewer than two divided edges with the reference running before the enable")
    start_ppm = ((held.size - 1) / (held[-1] - held[0]) / loop.F_REF - 1) * 1e6
    end = stop - 20e-12
    charge = filter_charge(waves, found["values"], counted[0] - 20e-12, end, nodes)
    power = -(s.vdda * waveform.mean_between(time, waves["i(vsup_a)"], counted[0], end)
              + s.vdd * waveform.mean_between(time, waves["i(vsup_d)"], counted[0], end))
    return {"count_error": error, "correction_sign": correction_sign(charge, phase_error, found["k_vco"]),
            "correction_fc": charge * 1e15, "probe_error_ps": phase_error * 1e12,
            "enable_offset_mv": (float(np.interp(counted[0], time, waves["v(xtop.vtune)"])) - v_top) * 1e3,
            "start_ppm": start_ppm, **pin_figures(waves, stop), "power_mw": power * 1e3}


# BENCH

def loop_bench(corner, span):
    s = corner.setting
    found = measure_blocks(corner)
    if not WINDOW[0] <= found["v_lock"] <= WINDOW[1]:
        raise SpiceError(f"lock voltage {found['v_lock']:.3f} V at code {found['code']} is outside the window")
    q_offset = found["q_offset"]
    report_common(found)
    report("q_offset_fc", q_offset * 1e15)
    report("pump_gain_up", found["gain_up"])
    report("pump_gain_dn", found["gain_dn"])
    report("load_c1_ff", found["loads"][0] * 1e15)
    report("load_c3_ff", found["loads"][1] * 1e15)

    print("note: lock_ppm, phase_drift_ps, step_error_pct and vtune_peak_v come from the settling run with a "
          f"behavioural oscillator and dividers fitted at {s.corner}")
    figures, v_end = settling_run(corner, found, q_offset, span)
    for name, value in figures.items():
        report(name, value)
    print("note: start_ppm, count_error, correction_sign, swing_vpp and power_mw come from ten reference cycles on "
          f"transistors at {s.corner}")
    for name, value in transistor_run(corner, found, v_end).items():
        report(name, value)
    report("cpu_s", cpu_seconds())


def main():
    parser = argparse.ArgumentParser(description="Closed loop in the two-run form at one corner.")
    parser.add_argument("--by-hand", metavar="CORNER", help="run outside signoff at this corner of the limits")
    parser.add_argument("--standin", default="", help="cells to take from benches/standins.spice (by hand only)")
    parser.add_argument("--span", type=float, default=1e-6, help="settling run, seconds")
    arguments = parser.parse_args()
    standins = [name for name in arguments.standin.split(",") if name]
    try:
        setting = spice.Setting(arguments.by_hand, standins)
        if setting.standins:
            print(f"note: behavioural stand-ins for {', '.join(setting.standins)}")
        loop_bench(Corner(setting), arguments.span)
    except (SpiceError, waveform.WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        # A failed run still reports what it spent, so that CI can sum it.
        report("cpu_s", cpu_seconds())
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
