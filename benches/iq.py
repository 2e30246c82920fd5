#!/usr/bin/env python3
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spice, waveform  # noqa: E402
from model.spice import SpiceError  # noqa: E402
from model.waveform import WaveformError  # noqa: E402

F_CLOCK = 8.448e9                 # VCO tank, into qdiv
F_CTRL = 66e6                     # ctrl_clk, ref_clk / 4
T_CTRL = 1 / F_CTRL
I_PERIOD = 2 / F_CLOCK
# First ctrl_clk rise and first decision of the trim, once the detector has come within about
# 1 LSB of its settled output at every corner. It lies a whole number of I periods after 2 ns,
# where earlier runs placed it, so that the comparator samples the detector's 8.448 GHz ripple
# at the same phase.
CLOCK_DELAY = 2e-9 + 13 * I_PERIOD
RELEASE = CLOCK_DELAY + 0.25 * T_CTRL  # rst_n rises between a rising and a falling edge
FIRST_UPDATE = CLOCK_DELAY + 0.5 * T_CTRL  # the integrator takes the first decision
DECISIONS = 12                    # nine approximation steps, then three tracking
SETTLED_SPAN = 4                  # last decisions that must bracket the target
STEPS = 20                        # time steps an oscillator cycle, in every run
SETTLE = 6e-9                     # start of the range and untrimmed readings
RANGE_PERIODS = 16
HELD_PERIODS = 16                 # each held code is read over this many I periods
TRIM_SETTLE = 3e-9                # pins after an update, before the held code is read
FIXED_SETTLE = 60e-9              # pins of a fixed-code run by hand, past the coupling's start transient
PLANT = 7.5e-15                   # on each side of Q, corner runs only
CODE_BITS = 7
REQUIRED = ("qdiv", "obuf", "iqdet", "comp", "div4", "qload")
SOURCES = [ROOT / "rtl" / "iq_cosim.sv", ROOT / "rtl" / "iq_integrator.sv"]
PINS = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]
PIN_SAVES = PINS + ["i(vsup_a)", "i(vsup_d)"]

# The integrator holds mid code until its first update, so the untrimmed error is read from
# SETTLE to 0.5 ns before that update. Under mismatch the pins' coupling capacitors are still
# recharging from the operating point then.
UNTRIMMED = (SETTLE, FIRST_UPDATE - 0.5e-9)
LAST_UPDATE = FIRST_UPDATE + (DECISIONS - 1) * T_CTRL
HELD_SPAN = (HELD_PERIODS + 1) * I_PERIOD  # holds at least HELD_PERIODS whole periods
SECOND_STAGE = re.compile(r"^(m2|s2)_|^out_[pn]$", re.I)  # div4 nets beyond the second stage's clock followers


class HeldCode(NamedTuple):
    code: int
    start: float
    stop: float
    error: waveform.IqError
    duty_i: float
    duty_q: float


class BenchError(RuntimeError):
    pass


# DECK
def deck(title, setting, tstop, steps, code_lines, saves, control, plant=False, tstep=None):
    """An ngspice deck of qdiv, both buffers with their pin loads, iqdet, comp, qload and the first stage of div4."""
    cells = spice_cells(setting)
    if "bias" in cells:
        bias = ["xbias vbn iref vdda vdd 0 bias",
                "xiref iref iref 0 0 sg13_lv_nmos w=4u l=1u $ pump reference input"]
    else:
        bias = ["* unit tail from 250 uA until bias.spice exists",
                "ibias vdda vbn 250u",
                "xq_bias vbn vbn bias_e 0 npn13G2 Nx=1",
                "xr_bias bias_e 0 0 rppd w=1u l=3u"]
    # div4's second stage and c2c reach I only through the followers that clock that
    # stage, so the deck keeps the first stage and those followers. The rest would only
    # cost time here.
    feedback = ["xdiv4 i_p i_n vbn vdda 0 div4_first"]
    # The planted skew is a plain load on Q in the bench only. It delays both edges of
    # Q alike, so the trim must move the code by about 3 deg at the pins.
    planted = [f"c_plant_p q_p 0 {PLANT:.3g}", f"c_plant_n q_n 0 {PLANT:.3g}"] if plant else []
    step = 1 / F_CLOCK / steps
    lines = [
        title,
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        div4_first_stage(setting.netlist_text),
        ".option warn=1 method=trap",
        "",
        "* SUPPLIES",
        "vsup_a vdda 0 {vdda}",
        "vsup_d vdd 0 {vdd}",
        "vmixer mixer 0 0.6",
        "",
        "* BIAS",
        *bias,
        "",
        "* CLOCK FROM THE TANK",
        f"vck_p ck_src_p 0 sin({{vdda}} 0.5 {F_CLOCK:.6g})",
        f"vck_n ck_src_n 0 sin({{vdda}} -0.5 {F_CLOCK:.6g})",
        "rck_p ck_src_p ck_p 50",
        "rck_n ck_src_n ck_n 50",
        "",
        "* QUADRATURE DIVIDER AND ITS LOADS",
        "xqdiv ck_p ck_n i_p i_n q_p q_n " + " ".join(f"iq{bit}" for bit in range(CODE_BITS)) + " vbn vdda vdd 0 qdiv",
        *feedback,
        "xqload q_p q_n vbn vdda 0 qload",
        *planted,
        "",
        "* OUTPUT BUFFERS AND PIN LOADS",
        "xobuf_i i_p i_n bi_p bi_n lo_ip lo_in vbn vdda vdd 0 obuf",
        "xobuf_q q_p q_n bq_p bq_n lo_qp lo_qn vbn vdda vdd 0 obuf",
        *spice.mixer_load(mixer_node="mixer"),
        "",
        "* DETECTOR AND COMPARATOR",
        "xiqdet bi_p bi_n bq_p bq_n det_p det_n vbn vdda vdd 0 iqdet",
        "xcomp det_p det_n ctrl_clk d vdd 0 comp",
        "c_d d 0 3f $ flip-flop input and wire",
        f"vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_DELAY:.6g} 100p 100p {T_CTRL / 2 - 100e-12:.6g} {T_CTRL:.6g})",
        "rclk clk_src ctrl_clk 100",
        "",
        "* CORRECTOR CODE",
        *code_lines,
        "",
        f".tran {tstep or 10 * step:.6g} {tstop:.6g} 0 {step:.6g}",
        ".save " + " ".join(saves),
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def element_nodes(words):
    if words[0][0] in "rcl":
        return words[1:3]
    if words[0][0] == "x":
        terminals = [word for word in words[1:] if "=" not in word]
        return terminals[:-1]
    raise BenchError(f"div4 holds {words[0]}, which the first-stage deck cannot place")


def div4_first_stage(netlist_text):
    """div4 as subcircuit div4_first without the elements on its second stage's nets, which
    keeps the first stage and the followers that clock the second."""
    found = re.search(r"(?ims)^[ \t]*\.subckt[ \t]+div4[ \t].*?^[ \t]*\.ends\b", netlist_text)
    if found is None:
        raise BenchError("the netlist holds no subcircuit div4")
    lines = re.sub(r"\n[ \t]*\+", " ", found.group(0)).splitlines()
    ports = lines[0].split()[2:]
    kept, dropped = [], 0
    for line in lines[1:-1]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if any(SECOND_STAGE.search(node) for node in element_nodes([words[0].lower()] + words[1:])):
            dropped += 1
        else:
            kept.append(" ".join(words))
    if not dropped or not any(SECOND_STAGE.search(port) for port in ports):
        raise BenchError("div4 shows no second-stage nets (m2_*, s2_*, out_p, out_n) to drop")
    header = ".subckt div4_first " + " ".join(port for port in ports if not SECOND_STAGE.search(port))
    return "\n".join([header, *kept, ".ends"])


def spice_cells(setting):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", setting.netlist_text)}


def fixed_code_lines(code):
    lines = [f".param bit{bit}={(code >> bit) & 1}" for bit in range(CODE_BITS)]
    for bit in range(CODE_BITS):
        lines += [f"vcode{bit} code_src{bit} 0 {{bit{bit}*vdd}}", f"rcode{bit} code_src{bit} iq{bit} 500"]
    return lines


def cosim_code_lines(vvp):
    # ngspice lowers the case of sim_args, so the file is named from the run folder.
    digital = " ".join(f"dig{bit}" for bit in reversed(range(CODE_BITS)))
    driven = " ".join(f"drv{bit}" for bit in reversed(range(CODE_BITS)))
    lines = [
        f"vrst rst_src 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 100e-12:.6g} {{vdd}})",
        "rrst rst_src rst_n 100",
        "ven en_src 0 {vdd}",
        "ren en_src enable 100",
        "abridge_in [ctrl_clk rst_n enable d] [dig_clk dig_rst dig_en dig_d] to_digital",
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"aintegrator [dig_clk dig_rst dig_en dig_d] [{digital}] integrator",
        f'.model integrator d_cosim simulation="ivlng" sim_args=["./{vvp.name}"]',
        f"abridge_out [{digital}] [{driven}] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]
    lines += [f"rcode{bit} drv{bit} iq{bit} 500" for bit in range(CODE_BITS)]
    return lines


# MEASUREMENTS
def logic_levels(time, wave, vdd, sample_times, name):
    """True where a logic wave is high at each sample time. A level between 20% and 80% of vdd
    at a sample time, or a sample time outside the trace, is an error."""
    time = np.asarray(time, float)
    sample_times = np.asarray(sample_times, float)
    if sample_times.size == 0 or time.size < 2 or sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise WaveformError(f"a {name} sample lies outside the trace")
    level = np.interp(sample_times, time, np.asarray(wave, float)) / vdd
    if np.any((level > 0.2) & (level < 0.8)):
        raise WaveformError(f"the {name} is between levels at a sample time")
    return level >= 0.8


def code_trace(time, bits, vdd, sample_times):
    """Code read from the bit voltages (iq6 first) at each sample time."""
    if len(bits) != CODE_BITS:
        raise WaveformError(f"{len(bits)} code bits, not {CODE_BITS}")
    codes = np.zeros(np.size(sample_times), int)
    for bit in bits:
        codes = 2 * codes + logic_levels(time, bit, vdd, sample_times, "code bit")
    return [int(code) for code in codes]


def decision_signs(time, d, vdd, sample_times):
    """Comparator decisions (1 for d high) at each sample time."""
    return [int(high) for high in logic_levels(time, d, vdd, sample_times, "comparator output")]


def trimmed_code(codes, decisions, span=SETTLED_SPAN):
    """The code after the last decision, once the trace shows that the held codes bracket the
    target: the last `span` decisions include both signs and their codes lie within 1 LSB.
    Each code must move against the sign of its decision, high lowering the code."""
    codes, decisions = [int(code) for code in codes], [int(decision) for decision in decisions]
    if len(codes) != len(decisions):
        raise WaveformError(f"{len(codes)} codes against {len(decisions)} decisions")
    if len(codes) < span:
        raise WaveformError(f"{len(codes)} decisions, fewer than the {span} that show a settled code")
    if any(decision not in (0, 1) for decision in decisions):
        raise WaveformError(f"a decision is neither 0 nor 1: {decisions}")
    for index in range(1, len(codes)):
        moved = codes[index] - codes[index - 1]
        if (moved > 0 and decisions[index]) or (moved < 0 and not decisions[index]):
            raise WaveformError(f"code {codes[index - 1]} to {codes[index]} against decision {decisions[index]} "
                                f"(decision {index + 1})")
    last_codes, last_decisions = codes[-span:], decisions[-span:]
    if len(set(last_decisions)) < 2 or max(last_codes) - min(last_codes) > 1:
        raise WaveformError(f"the trim has not settled: codes {last_codes} with decisions {last_decisions} "
                            f"in the last {span}")
    return codes[-1]


def decision_times(count=DECISIONS):
    """Where each code is read: 1 ns before the rising edge that follows its decision."""
    return CLOCK_DELAY + np.arange(1, count + 1) * T_CTRL - 1e-9


def sign_times(count=DECISIONS):
    """Where each decision is read: 0.5 ns before the falling edge at which the integrator takes it."""
    return FIRST_UPDATE + np.arange(count) * T_CTRL - 0.5e-9


def pin_figures(columns, start, stop):
    """I/Q error of the pins and duty cycles of I and Q in percent, over the whole I periods
    between two times."""
    time, i_p, i_n, q_p, q_n = (columns[name] for name in ["time", *PINS])
    error = waveform.iq_error(time, i_p, i_n, q_p, q_n, start, stop)
    return error, waveform.held_duty_pct(time, i_p, i_n, start, stop), waveform.held_duty_pct(time, q_p, q_n, start, stop)


def held_windows(codes, span=SETTLED_SPAN):
    """Each code held over the last `span` decisions, with the window in which the pins show it:
    from TRIM_SETTLE after the update that set it, over HELD_SPAN. The integrator dithers
    between these codes once it has settled."""
    updates = FIRST_UPDATE + np.arange(len(codes)) * T_CTRL
    windows = []
    for code in sorted(set(codes[-span:])):
        index = len(codes) - 1 - codes[::-1].index(code)
        while index > 0 and codes[index - 1] == code:
            index -= 1
        start = updates[index] + TRIM_SETTLE
        windows.append((code, start, start + HELD_SPAN))
    return windows


def held_figures(columns, codes):
    """pin_figures of every code the integrator dithers between at the end of the trim."""
    held = []
    for code, start, stop in held_windows(codes):
        stop = min(stop, columns["time"][-1])  # the run ends within a picosecond of the last window's end
        held.append(HeldCode(code, start, stop, *pin_figures(columns, start, stop)))
    return held


def worst_held(held):
    """The held code with the largest I/Q error on the fundamental, and the duty cycle of I
    farthest from 50 % over the held codes."""
    if not held:
        raise WaveformError("no held code to judge")
    worst = max(held, key=lambda each: abs(each.error.fundamental_deg))
    duty = max((each.duty_i for each in held), key=lambda value: abs(value - 50.0))
    return worst, duty


def read_run(path, tstop):
    columns = waveform.read_wrdata(path)
    if columns["time"][-1] < tstop - 1e-12:
        raise WaveformError(f"{path.name} ends at {columns['time'][-1]:.4g} s, before {tstop:.4g} s")
    return columns


def write_line(name, columns):
    return f"wrdata {name} " + " ".join(columns)


# RUNS
def range_run(setting, steps):
    tstop = SETTLE + (RANGE_PERIODS + 1) * I_PERIOD
    control = ["run", write_line("range_low.txt", PIN_SAVES)]
    control += [f"alterparam bit{bit}=1" for bit in range(CODE_BITS)]
    control += ["reset", "run", write_line("range_high.txt", PIN_SAVES), "rusage everything"]
    text = deck("iq corrector range, codes 0 and 127", setting, tstop, steps, fixed_code_lines(0), PIN_SAVES, control)
    _, cpu = spice.run(setting, "iq_range", text)
    low, high = (read_run(setting.folder / name, tstop) for name in ("range_low.txt", "range_high.txt"))
    return pin_figures(low, SETTLE, low["time"][-1])[0], pin_figures(high, SETTLE, high["time"][-1])[0], cpu


def trim_run(setting, plant, steps):
    vvp = setting.folder / "iq_cosim.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()}")

    # The run ends before the rising edge after the last update, once the code it set has
    # been on the pins for a held window.
    tstop = LAST_UPDATE + TRIM_SETTLE + HELD_SPAN
    bits = [f"v(iq{bit})" for bit in range(CODE_BITS)]
    digital = bits + ["v(d)"]
    control = ["run", write_line("trim_pins.txt", PIN_SAVES), "linearize " + " ".join(digital),
               write_line("trim.txt", digital), "rusage everything"]
    text = deck("iq background trim with the integrator in Icarus", setting, tstop, steps, cosim_code_lines(vvp),
                digital + PIN_SAVES, control, plant=plant, tstep=0.5e-9)
    _, cpu = spice.run(setting, "iq_trim", text)

    pins = read_run(setting.folder / "trim_pins.txt", tstop)
    columns = read_run(setting.folder / "trim.txt", tstop - 0.5e-9)  # linearized on a 0.5 ns grid
    codes = code_trace(columns["time"], [columns[name] for name in reversed(bits)], setting.vdd, decision_times())
    decisions = decision_signs(columns["time"], columns["v(d)"], setting.vdd, sign_times())
    return pins, codes, decisions, cpu


def supply_currents(columns, after, before):
    """Mean vdda and vdd currents drawn between two times."""
    keep = (columns["time"] >= after) & (columns["time"] <= before)
    time = columns["time"][keep]
    return (-waveform.mean_over(time, columns["i(vsup_a)"][keep], after),
            -waveform.mean_over(time, columns["i(vsup_d)"][keep], after))


def measure_run(setting, code, steps, plant):
    """Pins at a fixed code, read once the coupling has settled."""
    tstop = FIXED_SETTLE + HELD_SPAN
    control = ["run", write_line("measure.txt", PIN_SAVES)]
    text = deck(f"iq error and duty at code {code}", setting, tstop, steps, fixed_code_lines(code), PIN_SAVES,
                control, plant=plant)
    _, cpu = spice.run(setting, "iq_measure", text)
    columns = read_run(setting.folder / "measure.txt", tstop)
    return [HeldCode(code, FIXED_SETTLE, tstop, *pin_figures(columns, FIXED_SETTLE, tstop))], columns, cpu


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="I/Q trim bench, run under signoff")
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps an oscillator cycle")
    parser.add_argument("--code", type=int, help="measure at this fixed code and skip the trim (runs by hand)")
    args = parser.parse_args(argv)
    start = children_cpu()

    setting = spice.Setting()
    if absent := [cell for cell in REQUIRED if cell not in spice_cells(setting)]:
        raise BenchError(f"{setting.netlist} holds no subcircuit {', '.join(absent)}")
    corner_run = setting.sample is None

    # RANGE
    # Its rows are judged at the corners alone, and a mismatch sample would only repeat them.
    if corner_run:
        low, high, cpu_range = range_run(setting, args.steps)
        print(f"skew_low_deg = {low.fundamental_deg:.4f}")
        print(f"skew_high_deg = {high.fundamental_deg:.4f}")
        print(f"range edges: rising {low.rising_deg:+.4f} and {high.rising_deg:+.4f} deg, "
              f"falling {low.falling_deg:+.4f} and {high.falling_deg:+.4f} deg")
        print(f"cpu_s_range = {cpu_range:.1f}")
    else:
        print(f"note: no range run in mismatch sample {setting.sample}, as the range rows are judged at the corners")

    # TRIM
    if args.code is None:
        pins, codes, decisions, cpu_trim = trim_run(setting, corner_run, args.steps)
        untrimmed = pin_figures(pins, *UNTRIMMED)[0]
        print(f"skew_untrimmed_deg = {untrimmed.fundamental_deg:.4f}")
        print(f"cpu_s_trim = {cpu_trim:.1f}")
        print("code trace: " + " ".join(map(str, codes)))
        print("decisions: " + " ".join(map(str, decisions)))
        print(f"last {SETTLED_SPAN} codes: " + " ".join(map(str, codes[-SETTLED_SPAN:])))
        print(f"last {SETTLED_SPAN} decisions: " + " ".join(map(str, decisions[-SETTLED_SPAN:])))
        print(f"trim_decisions = {len(decisions)}")
        print(f"trim_code = {trimmed_code(codes, decisions)}")
        held = held_figures(pins, codes)
    else:
        print(f"note: trim skipped, code {args.code} given")
        held, pins, cpu_measure = measure_run(setting, args.code, args.steps, plant=corner_run)
        print(f"cpu_s_measure = {cpu_measure:.1f}")

    # HELD CODES ON THE PINS
    # The held codes come late in a trim run, and a fixed-code run waits 60 ns, because the
    # output coupling recharges from the operating point at the start of a run.
    for each in held:
        error = each.error
        print(f"held code {each.code} from {each.start * 1e9:.2f} to {each.stop * 1e9:.2f} ns: fundamental "
              f"{error.fundamental_deg:+.4f} deg, rising {error.rising_deg:+.4f}, falling {error.falling_deg:+.4f}, "
              f"midpoint {error.midpoint_deg:+.4f}, duty of I {each.duty_i:.3f} %, of Q {each.duty_q:.3f} %")
    worst, duty = worst_held(held)
    last = max(held, key=lambda each: each.start)
    current_a, current_d = supply_currents(pins, last.start, last.stop)
    print(f"judged_code = {worst.code}")
    print(f"skew_trimmed_deg = {worst.error.fundamental_deg:.4f}")
    print(f"skew_rising_deg = {worst.error.rising_deg:.4f}")
    print(f"skew_falling_deg = {worst.error.falling_deg:.4f}")
    print(f"skew_midpoint_deg = {worst.error.midpoint_deg:.4f}")
    print(f"phase_error_deg = {abs(worst.error.fundamental_deg):.4f}")
    if corner_run:
        print(f"planted_error_deg = {abs(worst.error.fundamental_deg):.4f}")
    print(f"duty_pct = {duty:.3f}")
    print(f"i_vdda_ma = {current_a * 1e3:.3f}")
    print(f"i_vdd_ma = {current_d * 1e3:.3f}")
    print(f"cpu_s = {children_cpu() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, WaveformError, OSError) as error:
        print(f"iq bench: {error}", file=sys.stderr)
        # A failed run still reports what it spent, so that CI can sum it.
        print(f"cpu_s = {children_cpu():.1f}")
        sys.exit(1)
