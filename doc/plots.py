import argparse
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.characterise import TUNING_FILE  # noqa: E402
from model.spice import ROOT  # noqa: E402

FOLDER = ROOT / "doc" / "plots"
CORNERS = ("typ", "slow", "fast")
MODEL_RUNS = ROOT / "build/signoff/mahiq.sim.model/spec/model"
LOOP_RUNS = ROOT / "build/signoff/mahiq.sim.loop/spec/loop"


class LeftOut(Exception):
    pass


def netlists():
    """How the blocks were simulated, from the configuration: schematic until a block has a layout."""
    config = tomllib.loads((ROOT / "signoff/mahiq.toml").read_text())
    drawn = "layout" in config.get("library", {}) or any("layout" in cell for cell in config.get("cell", []))
    return "drawn blocks extracted" if drawn else "schematic"


def failure(folder):
    """The error line of a signoff command log, or None."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    errors = [line.strip() for line in log.read_text().split("\n") if line.startswith("error:")]
    return errors[0] if errors else None


def save(figure, name):
    path = FOLDER / f"{name}.png"
    figure.savefig(path, pil_kwargs={"optimize": True})
    plt.close(figure)
    return path


# TUNING CURVES

def read_tuning(folder, corner):
    path = folder / TUNING_FILE
    if not path.is_file():
        reason = failure(folder) or f"no {TUNING_FILE}, so no model bench run finished there"
        raise LeftOut(f"{folder}: {reason}")
    data = json.loads(path.read_text())
    missing = [key for key in ("corner", "run", "code", "v_lock", "f_target", "window", "cover", "curve", "bands")
               if key not in data]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if data["corner"] != corner:
        raise ValueError(f"{path}: a run at {data['corner']} in the folder for {corner}")
    if str(data["code"]) not in data["bands"] or len(data["curve"]["v"]) != len(data["curve"]["f"]):
        raise ValueError(f"{path}: the searched code has no band, or its curve is garbled")
    return data


def tuning(folder, corner):
    data = read_tuning(folder, corner)
    code, window, cover = data["code"], data["window"], np.array(data["cover"]) / 1e9
    target = data["f_target"] / 1e9
    figure, axes = plt.subplots(figsize=(6, 4.3), dpi=100)
    axes.axhspan(*cover, color="0.92", label=f"{cover[0]:.2f} to {cover[1]:.2f} GHz")

    # Bands of every measured code
    for name, (low, high) in sorted(data["bands"].items(), key=lambda item: int(item[0])):
        other = int(name)
        if other == code:
            continue
        neighbour = abs(other - code) == 1
        axes.plot(window, [low / 1e9, high / 1e9], color="tab:orange" if neighbour else "0.55",
                  linewidth=1.2 if neighbour else 0.7, marker="o", markersize=2.5,
                  label="neighbours, window ends joined" if other == code + 1 else None)
        if neighbour or other % 2 == 0:
            axes.annotate(name, (window[1], high / 1e9), fontsize=6, xytext=(3, -2), textcoords="offset points")

    # Searched code
    low, high = data["bands"][str(code)]
    axes.plot(np.array(data["curve"]["v"]), np.array(data["curve"]["f"]) / 1e9, color="tab:blue", linewidth=1.8,
              label=f"code {code}, fit to the ramp")
    axes.plot(window, [low / 1e9, high / 1e9], linestyle="none", marker="o", markersize=4, color="tab:blue")
    axes.annotate(str(code), (window[1], high / 1e9), fontsize=7, color="tab:blue", xytext=(3, -2),
                  textcoords="offset points")
    axes.axhline(target, color="tab:red", linewidth=0.8, label=f"target {target:.3f} GHz")
    axes.plot(data["v_lock"], target, marker="*", markersize=9, color="tab:red", linestyle="none")

    axes.set_xlim(window[0] - 0.05, window[1] + 0.07)
    axes.set_ylim(cover[0] - 0.12, cover[1] + 0.12)
    axes.set_xlabel("tuning voltage (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    run = "under signoff" if data["run"] == "signoff" else data["run"]
    axes.set_title(f"Oscillator bands at {corner}, {netlists()}, model bench {run}\n"
                   f"searched code {code}, lock at {data['v_lock']:.3f} V", fontsize=9)
    figure.legend(fontsize=7, loc="lower center", ncol=2, frameon=False)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    return save(figure, f"tuning_{corner}")


# STEP RESPONSE

def step(folder, corner):
    path = folder / "step.txt"
    if not path.is_file():
        raise LeftOut(f"{folder}: no step.txt, so no settling run finished there")
    log = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
    figures = dict(line.split(" = ") for line in log.split("\n") if line.count(" = ") == 1)
    if log and "step_error_pct" not in figures:
        raise LeftOut(f"{folder}: {failure(folder) or 'the settling run printed no step error'}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 8 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected three columns of reference edge, transistor and model vtune")
    time = (table[:, 0] - table[0, 0]) * 1e9
    error = f", step error {float(figures['step_error_pct']):.1f} %" if "step_error_pct" in figures else ""

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(time, table[:, 1], linewidth=1.0, label="settling run")
    axes.plot(time, table[:, 2], linewidth=1.0, linestyle="--", label="loop model, same start")
    axes.set_xlabel("time from the first reference edge (ns)")
    axes.set_ylabel("vtune at each reference edge (V)")
    axes.set_title(f"Step response at {corner}{error}, loop bench\n"
                   f"settling run: {netlists()} PFD, pump, filter, vmon and bias, behavioural oscillator and dividers",
                   fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return save(figure, f"step_{corner}")


def main():
    parser = argparse.ArgumentParser(description="The plots in doc/plots, drawn from bench run folders.")
    parser.add_argument("--model-runs", type=Path, default=MODEL_RUNS,
                        help="folder of the model bench's corner folders")
    parser.add_argument("--loop-runs", type=Path, default=LOOP_RUNS, help="folder of the loop bench's corner folders")
    arguments = parser.parse_args()
    FOLDER.mkdir(exist_ok=True)
    made = 0
    for kind, runs, draw in (("tuning", arguments.model_runs, tuning), ("step", arguments.loop_runs, step)):
        for corner in CORNERS:
            try:
                path = draw(runs / corner, corner)
            except LeftOut as reason:
                # A plot of an earlier run would stand for the failed one, so it goes.
                (FOLDER / f"{kind}_{corner}.png").unlink(missing_ok=True)
                print(f"{kind}_{corner}: left out, {reason}")
                continue
            made += 1
            print(f"{path.relative_to(ROOT)}: from {runs / corner}, {path.stat().st_size / 1e3:.0f} kB")
    return 0 if made else 1


if __name__ == "__main__":
    sys.exit(main())
