import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, spice, waveform  # noqa: E402
from model.spice import ROOT, SpiceError  # noqa: E402

F_TARGET = loop.F_LOCK
T_REF = 1 / loop.F_REF
V_PRESET = 0.575
WINDOW = (0.40, 0.75)
START_ERROR = 0.025 * T_REF
ICP_CODE = 7
IQ_CODE = 64
STEP = 2.4e-12


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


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


def top_deck(setting, title, code, v_start, stop, cp_en_at=None, ref_pulses=(), saves=(), extra=""):
    """The analog top with its stated loads, held codes, a reference through 50 Ohm and the
    filter capacitors preset to v_start. The pump is off until cp_en_at (never if None)."""
    vdd = setting.vdd
    lines = [title, f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             f'.include "{ROOT / "circuits/mahiq_top.spice"}"', "",
             "* SUPPLIES", "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "vmix vmix 0 0.6", "",
             "* REFERENCE AND LOGIC CLOCK",
             reference_source(vdd, ref_pulses, stop),
             "rref ref_src ref_clk 50",
             f"vctl ctl_src 0 pulse(0 {vdd} 1n 100p 100p {2 * T_REF - 100e-12:.6e} {4 * T_REF:.6e})",
             "rctl ctl_src ctrl_clk 100", "", "* HELD CODES"]
    held = {f"bank{n}": level for n, level in enumerate(bits(code, 6))}
    held |= {f"icp{n}": level for n, level in enumerate(bits(ICP_CODE, 4))}
    held |= {f"iq{n}": level for n, level in enumerate(bits(IQ_CODE, 7))}
    held |= {"preset": 0, "psel0": 0, "psel1": 0}
    for name, level in held.items():
        lines += [f"v{name} {name}_src 0 {level * vdd}", f"r{name} {name}_src {name} 1k"]
    if cp_en_at is None:
        lines += ["vcp_en cp_en_src 0 0"]
    else:
        lines += [f"vcp_en cp_en_src 0 pwl(0 0 {cp_en_at:.6e} 0 {cp_en_at + 50e-12:.6e} {vdd})"]
    lines += ["rcp_en cp_en_src cp_en 1k", "",
              "xtop vdda vdd 0 ref_clk ctrl_clk bank0 bank1 bank2 bank3 bank4 bank5 icp0 icp1 icp2 icp3",
              "+ iq0 iq1 iq2 iq3 iq4 iq5 iq6 cp_en preset psel0 psel1 fb iq_d above below lo_ip lo_in lo_qp lo_qn mahiq_top",
              "", "* MIXER SWITCH LOADS"]
    for pin in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
        lines += [f"xsw_{pin}_a vmix {pin} vmix 0 sg13_lv_nmos w=20u l=0.13u ng=10",
                  f"xsw_{pin}_b vmix {pin} vmix 0 sg13_lv_nmos w=20u l=0.13u ng=10",
                  f"c_w_{pin} {pin} 0 10f"]
    lines += ["", "* PRESET FILTER AND START THE TANK",
              "* Held on C2 alone, the operating point carries no current through R2 and R3, so C1",
              "* and C3 start at the same voltage. Holding their nodes as well stops the operating point.",
              f".ic v(xtop.xlpf.nz)={v_start}",
              extra, "* The direct operating-point iteration fails with the filter held; gmin stepping finds it.",
              ".option noopiter", "* The bandgap's operating point needs a hint.",
              ".nodeset v(xtop.vbn)=1.03 v(xtop.xbias.bandgap)=1.09", f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
              ".save " + " ".join(saves) + " i(vsup_a) i(vsup_d)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata waves.txt " + " ".join(saves) + " i(vsup_a) i(vsup_d)", "rusage totcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


KICK = ".ic v(xtop.tank_p)={vdda-0.002} v(xtop.tank_n)={vdda-0.006}"


class Corner:
    def __init__(self, setting):
        self.setting = setting
        self.cpu = 0.0
        self.runs = 0
        # A behavioural oscillator is a source on the tank, which takes no initial condition.
        self.kick = "" if "vco" in setting.standins else KICK

    def spice(self, name, deck):
        log, cpu = spice.run(self.setting, name, deck)
        self.cpu += cpu
        self.runs += 1
        return log

    def oscillator(self, code, v_tune, span=6e-9, settle=3e-9):
        """Oscillator frequency at a bank code with v_tune held, loaded as in the top:
        the quadrature divider with both buffers, their pin loads, div4 and qload."""
        s = self.setting
        lines = [f"oscillator at code {code}", f'.include "{s.header}"', f'.include "{s.netlist}"',
                 "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "vmix vmix 0 0.6",
                 f"vtune_src tune_src 0 {v_tune}", "rtune tune_src vtune 1k"]
        held = {f"bank{n}": level for n, level in enumerate(bits(code, 6))}
        held |= {f"iq{n}": level for n, level in enumerate(bits(IQ_CODE, 7))}
        for name, level in held.items():
            lines += [f"v{name} {name}_src 0 {level * s.vdd}", f"r{name} {name}_src {name} 1k"]
        lines += ["xbias vbn iref vdda vdd 0 bias", "xiref iref iref 0 0 sg13_lv_nmos w=32u l=2u ng=4",
                  "xcoil tank_p tank_n vdda 0 coil",
                  "xvco tank_p tank_n vtune bank0 bank1 bank2 bank3 bank4 bank5 vbn vdda 0 vco",
                  "xqdiv tank_p tank_n i_p i_n q_p q_n iq0 iq1 iq2 iq3 iq4 iq5 iq6 vbn vdda vdd 0 qdiv",
                  "xobuf_i i_p i_n bi_p bi_n lo_ip lo_in vbn vdda vdd 0 obuf",
                  "xobuf_q q_p q_n bq_p bq_n lo_qp lo_qn vbn vdda vdd 0 obuf",
                  "xqload q_p q_n vbn vdda 0 qload", "xdiv4 i_p i_n d4_p d4_n vbn vdda 0 div4",
                  "xc2c d4_p d4_n f1056 vbn vdda vdd 0 c2c"]
        for pin in ("lo_ip", "lo_in", "lo_qp", "lo_qn"):
            lines += [f"xsw_{pin}_a vmix {pin} vmix 0 sg13_lv_nmos w=20u l=0.13u ng=10",
                      f"xsw_{pin}_b vmix {pin} vmix 0 sg13_lv_nmos w=20u l=0.13u ng=10", f"c_w_{pin} {pin} 0 10f"]
        lines += ["* The direct operating-point iteration can fail here; gmin stepping finds it.",
                  ".option noopiter", ".nodeset v(vbn)=1.03 v(xbias.bandgap)=1.09",
                  ".ic v(tank_p)={vdda-0.002} v(tank_n)={vdda-0.006}" if self.kick else "",
                  f".tran {STEP:.3e} {span:.6e} 0 {STEP:.3e}", ".save v(tank_p) v(tank_n)",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
                  "wrdata waves.txt v(tank_p) v(tank_n)", ".endc", ".end"]
        self.spice(f"vco_{code}_{round(v_tune * 1000)}", "\n".join(lines) + "\n")
        waves = waveform.read_wrdata(s.folder / "waves.txt")
        return waveform.frequency(waves["time"], waves["v(tank_p)"] - waves["v(tank_n)"], 0.0, after=settle)

    def search(self):
        """The bank code the logic's search settles on: successive approximation at the preset
        voltage (a higher code switches in more capacitance), then the nearer of k and k + 1."""
        measured = {}

        def f(code):
            if code not in measured:
                measured[code] = self.oscillator(code, V_PRESET)
            return measured[code]

        code = 0
        for bit in reversed(range(6)):
            trial = code | (1 << bit)
            if f(trial) > F_TARGET:
                code = trial
        if code < 63 and abs(f(code + 1) - F_TARGET) < abs(f(code) - F_TARGET):
            code += 1
        return code, measured

    def lock_point(self, code):
        """Lock voltage and oscillator gain at a code, from two points about the preset."""
        low, high = V_PRESET - 0.05, V_PRESET + 0.05
        f_low, f_high = self.oscillator(code, low), self.oscillator(code, high)
        k_vco = (f_high - f_low) / (high - low)
        if k_vco <= 0:
            raise SpiceError(f"the oscillator gain at code {code} is {k_vco / 1e6:.1f} MHz/V, not positive")
        return low + (F_TARGET - f_low) / k_vco, k_vco

    def pump_current(self, v_out):
        """Up and down currents of the pump into a held output at v_out."""
        s = self.setting
        results = {}
        for name, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            deck = "\n".join([
                f"pump {name} current", f'.include "{s.header}"', f'.include "{s.netlist}"',
                "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "xbias vbn iref vdda vdd 0 bias",
                f"vup up_src 0 {up * s.vdd}", "rup up_src up 100", f"vdn dn_src 0 {dn * s.vdd}", "rdn dn_src dn 100",
                *[f"vicp{n} icp{n} 0 {level * s.vdd}" for n, level in enumerate(bits(ICP_CODE, 4))],
                f"ven en 0 {s.vdd}", "xcp up dn out icp0 icp1 icp2 icp3 en iref vdd 0 cp",
                f"vout out 0 {v_out}", ".control", "set num_threads=1", "op",
                "let i_out = i(vout)", 'echo "i_out = $&i_out"', ".endc", ".end"])
            log = self.spice(f"pump_{name}", deck)
            current = spice.values(log).get("i_out")
            if current is None:
                raise SpiceError(f"the pump bench printed no current for {name}")
            results[name] = current
        i_up, i_dn = results["up"], -results["dn"]
        if i_up <= 0 or i_dn <= 0:
            raise SpiceError(f"the pump gives {i_up * 1e6:.1f} uA up and {i_dn * 1e6:.1f} uA down, not both positive")
        return i_up, i_dn


    def pump_offset(self, v_out, cycles=12, kept=8):
        """Net charge a reference cycle from the PFD and pump into a held output at v_out,
        with the reference and the divided clock in phase (positive: into the filter)."""
        s = self.setting
        edges = f"pulse(0 {s.vdd} 1n 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"
        stop = 1e-9 + cycles * T_REF
        deck = "\n".join([
            "pump offset in phase", f'.include "{s.header}"', f'.include "{s.netlist}"',
            "vsup_a vdda 0 {vdda}", "vsup_d vdd 0 {vdd}", "xbias vbn iref vdda vdd 0 bias",
            f"vref ref_src 0 {edges}", "rref ref_src ref 100", f"vfb fb_src 0 {edges}", "rfb fb_src fb 100",
            *[f"vicp{n} icp{n} 0 {level * s.vdd}" for n, level in enumerate(bits(ICP_CODE, 4))],
            f"ven en 0 {s.vdd}", "xpfd ref fb up dn vdd 0 pfd", "xcp up dn out icp0 icp1 icp2 icp3 en iref vdd 0 cp",
            f"vout out 0 {v_out}", ".option noopiter", ".nodeset v(vbn)=1.03 v(xbias.bandgap)=1.09",
            f".tran 2p {stop:.6e} 0 5p", ".control", "set num_threads=1", "run",
            f"meas tran i_mean avg i(vout) from={stop - kept * T_REF:.6e} to={stop:.6e}",
            f"let q_cycle = i_mean * {T_REF:.6e}", 'echo "q_cycle = $&q_cycle"', ".endc", ".end"])
        log = self.spice("pump_offset", deck)
        charge = spice.values(log).get("q_cycle")
        if charge is None:
            raise SpiceError("the pump offset bench printed no charge")
        return charge


def characterise(corner):
    """The blocks' figures that the model needs, at this corner."""
    code, measured = corner.search()
    v_lock, k_vco = corner.lock_point(code)
    i_up, i_dn = corner.pump_current(v_lock)
    return {"code": code, "v_lock": v_lock, "k_vco": k_vco, "i_up": i_up, "i_dn": i_dn, "bank": measured}


def report(name, value):
    print(f"{name} = {value:.6g}")


def model_bench(corner):
    found = characterise(corner)
    i_cp = 0.5 * (found["i_up"] + found["i_dn"])
    bandwidth, peaking = loop.bandwidth_and_peaking(i_cp, found["k_vco"])
    report("lock_code", found["code"])
    report("lock_v", found["v_lock"])
    report("k_vco_mhz_per_v", found["k_vco"] / 1e6)
    report("i_cp_ua", i_cp * 1e6)
    report("pump_mismatch_pct", 100 * (found["i_up"] - found["i_dn"]) / i_cp)
    report("bandwidth_mhz", bandwidth / 1e6)
    report("peaking_db", peaking)
    report("model_cpu_s", corner.cpu)
    return found


def loop_bench(corner, span, closed_corners):
    found = characterise(corner)
    s, code, v_lock = corner.setting, found["code"], found["v_lock"]
    if s.corner not in closed_corners:
        report("lock_code", code)
        report("lock_v", v_lock)
        report("k_vco_mhz_per_v", found["k_vco"] / 1e6)
        print(f"note: the closed transistor loop is not run at {s.corner}; it runs at {', '.join(closed_corners)}")
        return
    if not WINDOW[0] <= v_lock <= WINDOW[1]:
        raise SpiceError(f"lock voltage {v_lock:.3f} V at code {code} is outside the window")
    found["q_offset"] = corner.pump_offset(v_lock)

    # FEEDBACK PHASE WITH THE PUMP OFF
    # The probe and the closed-loop run are the same deck up to the first reference
    # edge, so the dividers come out of start-up in the same state in both.
    probe_span = 24e-9
    deck = top_deck(s, "feedback phase with the pump off", code, v_lock, probe_span, saves=["v(fb)"], extra=corner.kick)
    corner.spice("phase", deck)
    waves = waveform.read_wrdata(s.folder / "waves.txt")
    fb_edges = waveform.crossings(waves["time"], waves["v(fb)"], s.vdd / 2, "rise")
    late = fb_edges[fb_edges > 15e-9]
    if late.size < 2:
        raise SpiceError("the divided clock did not run in the phase probe")
    fb_period = late[1] - late[0]
    aim = late[1] + fb_period
    # One lone edge clears the down pulse that the divided clock has set, so that
    # each later reference edge pairs with the divided edge after it. The PWL edge
    # crosses mid-rail 25 ps after it starts.
    ref_pulses = [(late[1] + 0.5 * fb_period, 0.2 * T_REF)]
    ref_pulses += [(aim - START_ERROR - 25e-12 + n * T_REF, 0.5 * T_REF) for n in range(int(span / T_REF) + 1)]
    cp_en_at = late[1] + 0.75 * fb_period

    # CLOSED LOOP
    saves = ["v(fb)", "v(ref_clk)", "v(xtop.cp_out)", "v(xtop.xlpf.nz)", "v(xtop.vtune)", "v(lo_ip)", "v(lo_in)",
             "v(lo_qp)", "v(lo_qn)"]
    deck = top_deck(s, "closed loop from a phase error", code, v_lock, span, cp_en_at=cp_en_at, ref_pulses=ref_pulses,
                    saves=saves, extra=corner.kick)
    before = corner.cpu
    corner.spice("loop", deck)
    loop_cpu = corner.cpu - before
    waves = waveform.read_wrdata(s.folder / "waves.txt")
    time = waves["time"]
    fb_edges = waveform.crossings(time, waves["v(fb)"], s.vdd / 2, "rise")
    ref_edges = waveform.crossings(time, waves["v(ref_clk)"], s.vdd / 2, "rise")
    lock_ppm = waveform.worst_window_ppm(fb_edges, loop.F_REF)

    # SWING AND POWER AT THE END
    tail = span - 3e-9
    swing = min(waveform.peak_to_peak(time, waves["v(lo_ip)"] - waves["v(lo_in)"], after=tail),
                waveform.peak_to_peak(time, waves["v(lo_qp)"] - waves["v(lo_qn)"], after=tail))
    settled = span - 100e-9
    power = -(s.vdda * waveform.mean_over(time, waves["i(vsup_a)"], after=settled)
              + s.vdd * waveform.mean_over(time, waves["i(vsup_d)"], after=settled))

    # MODEL FROM THE SAME START
    # The model starts from the filter's voltages and the oscillator's free-running
    # frequency just before the loop closes, both read from this run, with the
    # pump's measured offset charge.
    enabled = ref_edges[ref_edges > cp_en_at]
    probe_fb = fb_edges[(fb_edges > late[0] - 1e-12)][:2]
    if np.max(np.abs(probe_fb - late[:2])) > 1e-12:
        raise SpiceError("the divided clock of the closed-loop run left the probe's phase before the loop closed")
    start_fb = fb_edges[fb_edges > cp_en_at][0]
    start_error = start_fb - enabled[0]
    before = enabled[0] - 0.3e-9
    v_close = np.array([np.interp(before, time, waves[name]) for name in ("v(xtop.cp_out)", "v(xtop.xlpf.nz)", "v(xtop.vtune)")])
    free = fb_edges[fb_edges < start_fb][-2:]
    f_close = loop.N_DIV / (free[1] - free[0])
    i_cp, k_vco = 0.5 * (found["i_up"] + found["i_dn"]), found["k_vco"]
    _, _, v_model = loop.settle(v_close, start_error, i_cp, k_vco, v_close[2], enabled.size,
                                vco=lambda v: f_close + k_vco * (v - v_close[2]), q_offset=found["q_offset"])
    v_transistor = np.interp(enabled - 20e-12, time, waves["v(xtop.vtune)"])
    step_error = waveform.step_error_pct(v_transistor, v_model)
    static_phase = waveform.mean_phase(ref_edges[-16:], fb_edges)

    report("lock_code", code)
    report("lock_v", v_lock)
    report("k_vco_mhz_per_v", found["k_vco"] / 1e6)
    report("i_cp_ua", i_cp * 1e6)
    report("q_offset_fc", found["q_offset"] * 1e15)
    report("start_error_ps", start_error * 1e12)
    report("static_phase_ps", static_phase * 1e12)
    report("vtune_peak_v", float(np.max(v_transistor)))
    report("lock_ppm", lock_ppm)
    report("swing_vpp", swing)
    report("power_mw", power * 1e3)
    report("step_error_pct", step_error)
    report("loop_cpu_s", loop_cpu)
    report("total_cpu_s", corner.cpu)
    np.savetxt(s.folder / "step.txt", np.column_stack([enabled, v_transistor, v_model]),
               header="reference edge s, vtune of the transistors V, vtune of the model V")


def main():
    parser = argparse.ArgumentParser(description="Block characterisation, loop model and transistor loop at one corner.")
    parser.add_argument("bench", choices=["model", "loop"])
    parser.add_argument("--by-hand", metavar="CORNER", help="run outside signoff at this corner of the limits")
    parser.add_argument("--standin", default="", help="cells to take from benches/standins.spice (by hand only)")
    parser.add_argument("--span", type=float, default=0.5e-6, help="closed-loop run, seconds")
    parser.add_argument("--closed", default="typ,slow,fast", help="corners at which the loop bench closes the transistor loop")
    arguments = parser.parse_args()
    standins = [name for name in arguments.standin.split(",") if name]
    try:
        setting = spice.Setting(arguments.by_hand, standins)
        if setting.standins:
            print(f"note: behavioural stand-ins for {', '.join(setting.standins)}")
        corner = Corner(setting)
        if arguments.bench == "model":
            model_bench(corner)
        else:
            loop_bench(corner, arguments.span, arguments.closed.split(","))
    except (SpiceError, waveform.WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
