#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from cpu import CpuError, deck_seconds  # noqa: E402
from model.waveform import WaveformError, held_duty_pct, iq_error, mean_between, read_wrdata  # noqa: E402

START = 3e-9                      # the deck's settle, past the kick and the pins' coupling start
CODES = {"low": 0, "high": 127, "mid": 64}
DIVIDER = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)")
PINS = ("v(pin_ip)", "v(pin_in)", "v(pin_qp)", "v(pin_qn)")
SUPPLY = "i(vi_qdiv)"

# TAILS AND CASCODES
# Collector, base and emitter of each current source in the latch stacks, of the
# cascode bias's own tail, which sits at the same collector level, and of the copy
# of vbn that feeds the local tail bias.
BRANCHES = ("master_track", "master_hold", "slave_track", "slave_hold")
DEVICES = {}
for branch in BRANCHES:
    DEVICES[f"tail_{branch}"] = (f"tail_{branch}", "tail_bias", f"degen_{branch}")
    DEVICES[f"cascode_{branch}"] = (branch, "cascode_bias", f"tail_{branch}")
DEVICES["tail_cascode_bias"] = ("cascode_diode", "tail_bias", "degen_cascode")
DEVICES["tail_reference"] = ("reference", "vbn", "degen_reference")


class FigureError(ValueError):
    pass


def node(name):
    return "v(vbn)" if name == "vbn" else f"v(xqdiv.{name})"


def read_waves(path):
    waves = read_wrdata(path)
    wanted = ["time", *DIVIDER, *PINS, SUPPLY] + [node(name) for terminals in DEVICES.values() for name in terminals]
    missing = [name for name in wanted if name not in waves]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)}")
    if waves["time"][-1] <= START:
        raise FigureError(f"{path}: the run ends at {waves['time'][-1]:.4g} s, before the window starts")
    return waves


def skew(waves, columns):
    time = waves["time"]
    return iq_error(time, *(waves[name] for name in columns), START, time[-1])


def headroom(waves):
    """Lowest and highest V_CE and the most forward V_BC over the window, by device."""
    keep = waves["time"] >= START
    found = {}
    for device, (collector, base, emitter) in DEVICES.items():
        v_c, v_b, v_e = (waves[node(name)][keep] for name in (collector, base, emitter))
        found[device] = (float(np.min(v_c - v_e)), float(np.max(v_c - v_e)), float(np.max(v_b - v_c)))
    return found


def figures(folder):
    folder = Path(folder)
    waves = {case: read_waves(folder / f"qdiv_code{code}.txt") for case, code in CODES.items()}
    low, high, mid = (skew(waves[case], DIVIDER) for case in ("low", "high", "mid"))
    pin_low, pin_high = (skew(waves[case], PINS) for case in ("low", "high"))

    # The range is the reach either way, so a code end of the wrong sign reads negative.
    result = {
        "skew_low_deg": low.fundamental_deg,
        "skew_high_deg": high.fundamental_deg,
        "skew_range_deg": min(-low.fundamental_deg, high.fundamental_deg),
        "pin_skew_low_deg": pin_low.fundamental_deg,
        "pin_skew_high_deg": pin_high.fundamental_deg,
        "skew_mid_deg": mid.fundamental_deg,
        "skew_mid_rising_deg": mid.rising_deg,
        "skew_mid_falling_deg": mid.falling_deg,
        "skew_mid_edges_deg": mid.midpoint_deg,
    }

    time = waves["mid"]["time"]
    result["duty_pct"] = held_duty_pct(time, waves["mid"]["v(i_p)"], waves["mid"]["v(i_n)"], START, time[-1])

    # HEADROOM OVER THE THREE CODES
    stress = [headroom(waves[case]) for case in CODES]
    for group in ("tail", "cascode"):
        devices = [device for device in DEVICES if device.startswith(group)]
        result[f"{group}s_vce_min_v"] = min(run[device][0] for run in stress for device in devices)
        result[f"{group}s_vbc_max_v"] = max(run[device][2] for run in stress for device in devices)
    result["tail_vce_min_v"] = min(run[device][0] for run in stress for device in DEVICES)
    result["tail_vce_max_v"] = max(run[device][1] for run in stress for device in DEVICES)
    result["vbc_max_v"] = max(run[device][2] for run in stress for device in DEVICES)

    result["i_qdiv_ma"] = 1e3 * mean_between(time, waves["mid"][SUPPLY], START, time[-1])
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FigureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise FigureError(f"{log}: missing")
    seconds = deck_seconds(log.read_text(errors="replace"))
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FigureError, WaveformError, CpuError) as error:
        print(f"qdiv_figures: {error}", file=sys.stderr)
        sys.exit(1)
