#!/usr/bin/env python3
import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spice, waveform  # noqa: E402
from model.spice import SpiceError  # noqa: E402
from model.waveform import WaveformError  # noqa: E402

F_CLOCK = 8.448e9                 # VCO tank, into qdiv
F_CTRL = 66e6                     # ctrl_clk, ref_clk / 4
T_CTRL = 1 / F_CTRL
CLOCK_DELAY = 2e-9                # first ctrl_clk rise starts here
RELEASE = CLOCK_DELAY + 1.25 * T_CTRL  # rst_n rises between a rising and a falling edge
FIRST_DECISION = CLOCK_DELAY + 1.5 * T_CTRL
DECISIONS = 22                    # settled within 17, then the final dither band
SETTLE_HOLD = 6                   # decisions that show the final dither band
STEPS = 50                        # time steps an input cycle in the range and measure runs
TRIM_STEPS = 30                   # the measure run judges the trimmed code at STEPS
SETTLE = 6e-9
WINDOW = T_CTRL                   # range runs, one comparator period
MEASURE_WINDOW = T_CTRL / 2       # measure runs, half a comparator period
PLANT = 7.5e-15                   # on each side of Q, corner runs only
CODE_BITS = 7
REQUIRED = ("qdiv", "obuf", "iqdet", "comp", "div4", "qload")
SOURCES = [ROOT / "rtl" / "iq_cosim.sv", ROOT / "rtl" / "iq_integrator.sv"]
PIN_SAVES = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "i(vsup_a)", "i(vsup_d)"]

# The integrator drives mid code about 1.5 ns into the trim run, so the untrimmed skew is
# read over the comparator period that ends 0.5 ns before the first decision.
UNTRIMMED = (FIRST_DECISION - 0.5e-9 - T_CTRL, FIRST_DECISION - 0.5e-9)
SECOND_STAGE = re.compile(r"^(m2|s2)_|^out_[pn]$", re.I)  # div4 nets beyond the second stage's clock followers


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
def code_trace(time, bits, vdd, sample_times):
    """Code read from the bit voltages (iq6 first) at each sample time. A bit between 20% and
    80% of vdd at a sample time, or a sample time outside the trace, is an error."""
    time = np.asarray(time, float)
    if len(bits) != CODE_BITS:
        raise WaveformError(f"{len(bits)} code bits, not {CODE_BITS}")
    sample_times = np.asarray(sample_times, float)
    if sample_times.size == 0 or time.size < 2 or sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise WaveformError("a code sample lies outside the trace")
    codes = np.zeros(sample_times.size, int)
    for bit in bits:
        level = np.interp(sample_times, time, np.asarray(bit, float)) / vdd
        if np.any((level > 0.2) & (level < 0.8)):
            raise WaveformError("a code bit is between levels at a sample time")
        codes = 2 * codes + (level >= 0.8)
    return [int(code) for code in codes]


def settled_code(codes, hold=SETTLE_HOLD, span=2):
    """The code the integrator holds most often over its last `hold` decisions (the latest of a
    tie), and the number of decisions after which every code stays within that final band,
    which may span at most `span` LSB."""
    codes = [int(code) for code in codes]
    if len(codes) < hold:
        raise WaveformError(f"{len(codes)} decisions, fewer than the {hold} that show a settled code")
    tail = codes[-hold:]
    low, high = min(tail), max(tail)
    if high - low > span:
        raise WaveformError(f"the code has not settled: {tail} in the last {hold} decisions")
    start = len(codes)
    while start > 0 and low <= codes[start - 1] <= high:
        start -= 1
    latest = {code: index for index, code in enumerate(tail)}
    code = max(latest, key=lambda value: (tail.count(value), latest[value]))
    return code, start + 1


def decision_times(count=DECISIONS):
    """Where each code is read: 1 ns before the rising edge that follows its decision."""
    return CLOCK_DELAY + np.arange(2, count + 2) * T_CTRL - 1e-9


def pin_figures(columns, after, before=None):
    """Skew in degrees and duty cycle of I in percent at the pins, between two times."""
    time = columns["time"]
    keep = (time >= after) & (time <= (before if before is not None else time[-1]))
    time = time[keep]
    i_diff = columns["v(lo_ip)"][keep] - columns["v(lo_in)"][keep]
    q_diff = columns["v(lo_qp)"][keep] - columns["v(lo_qn)"][keep]
    skew = waveform.skew_deg(time, i_diff, q_diff, after=after)
    duty = waveform.duty_pct(time, i_diff)
    return skew, duty


def read_run(path, tstop):
    columns = waveform.read_wrdata(path)
    if columns["time"][-1] < tstop * 0.999:
        raise WaveformError(f"{path.name} ends at {columns['time'][-1]:.4g} s, before {tstop:.4g} s")
    return columns


def write_line(name, columns):
    return f"wrdata {name} " + " ".join(columns)


# RUNS
def range_run(setting, steps):
    tstop = SETTLE + WINDOW
    control = ["run", write_line("range_low.txt", PIN_SAVES)]
    control += [f"alterparam bit{bit}=1" for bit in range(CODE_BITS)]
    control += ["reset", "run", write_line("range_high.txt", PIN_SAVES)]
    text = deck("iq corrector range, codes 0 and 127", setting, tstop, steps, fixed_code_lines(0), PIN_SAVES, control)
    _, cpu = spice.run(setting, "iq_range", text)
    low = pin_figures(read_run(setting.folder / "range_low.txt", tstop), SETTLE)[0]
    high = pin_figures(read_run(setting.folder / "range_high.txt", tstop), SETTLE)[0]
    return low, high, cpu


def trim_run(setting, plant):
    vvp = setting.folder / "iq_cosim.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()}")

    tstop = CLOCK_DELAY + (DECISIONS + 1) * T_CTRL - 0.5e-9
    bits = [f"v(iq{bit})" for bit in range(CODE_BITS)]
    pins = PIN_SAVES[:4]
    control = ["run", write_line("trim_pins.txt", pins), "linearize " + " ".join(bits), write_line("trim.txt", bits)]
    text = deck("iq background trim with the integrator in Icarus", setting, tstop, TRIM_STEPS, cosim_code_lines(vvp),
                bits + pins, control, plant=plant, tstep=0.5e-9)
    _, cpu = spice.run(setting, "iq_trim", text)

    untrimmed = pin_figures(read_run(setting.folder / "trim_pins.txt", tstop), *UNTRIMMED)[0]
    columns = read_run(setting.folder / "trim.txt", tstop - 0.5e-9)  # linearized on a 0.5 ns grid
    codes = code_trace(columns["time"], [columns[name] for name in reversed(bits)], setting.vdd, decision_times())
    code, decisions = settled_code(codes)
    return untrimmed, code, decisions, codes, cpu


def measure_run(setting, code, steps, plant):
    tstop = SETTLE + MEASURE_WINDOW
    control = ["run", write_line("measure.txt", PIN_SAVES)]
    text = deck(f"iq skew and duty at code {code}", setting, tstop, steps, fixed_code_lines(code), PIN_SAVES,
                control, plant=plant)
    _, cpu = spice.run(setting, "iq_measure", text)
    columns = read_run(setting.folder / "measure.txt", tstop)
    skew, duty = pin_figures(columns, SETTLE)
    current_a = -waveform.mean_over(columns["time"], columns["i(vsup_a)"], SETTLE)
    current_d = -waveform.mean_over(columns["time"], columns["i(vsup_d)"], SETTLE)
    return skew, duty, current_a, current_d, cpu


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="I/Q trim bench, run under signoff")
    parser.add_argument("--steps", type=int, default=STEPS, help="time steps an input cycle in the range and measure runs")
    parser.add_argument("--code", type=int, help="measure at this code and skip the trim (runs by hand)")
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
        print(f"skew_low_deg = {low:.4f}")
        print(f"skew_high_deg = {high:.4f}")
        print(f"cpu_s_range = {cpu_range:.1f}")
    else:
        print(f"note: no range run in mismatch sample {setting.sample}, as the range rows are judged at the corners")

    # TRIM
    if args.code is None:
        untrimmed, code, decisions, codes, cpu_trim = trim_run(setting, plant=corner_run)
        print(f"skew_untrimmed_deg = {untrimmed:.4f}")
        print(f"trim_code = {code}")
        print(f"trim_decisions = {decisions}")
        print(f"cpu_s_trim = {cpu_trim:.1f}")
        print("code trace: " + " ".join(map(str, codes)))
    else:
        code = args.code
        print(f"note: trim skipped, code {code} given")

    # MEASURE
    skew, duty, current_a, current_d, cpu_measure = measure_run(setting, code, args.steps, plant=corner_run)
    print(f"skew_trimmed_deg = {skew:.4f}")
    print(f"phase_error_deg = {abs(skew):.4f}")
    if corner_run:
        print(f"planted_error_deg = {abs(skew):.4f}")
    print(f"duty_pct = {duty:.3f}")
    print(f"i_vdda_ma = {current_a * 1e3:.3f}")
    print(f"i_vdd_ma = {current_d * 1e3:.3f}")
    print(f"cpu_s_measure = {cpu_measure:.1f}")
    print(f"cpu_s = {children_cpu() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, WaveformError, OSError) as error:
        print(f"iq bench: {error}", file=sys.stderr)
        # A failed run still reports what it spent, so that CI can sum it.
        print(f"cpu_s = {children_cpu():.1f}")
        sys.exit(1)
