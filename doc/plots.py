import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import characterise, spice, waveform  # noqa: E402
from model.spice import ROOT  # noqa: E402

FOLDER = ROOT / "doc" / "plots"
CODES = [0, 8, 16, 24, 28, 30, 32, 34, 36, 40, 48, 56, 63]
TUNE = [0.40, 0.575, 0.75]


def tuning(corner_name):
    """Oscillator frequency against tuning voltage for a spread of bank codes, by hand at one corner."""
    corner = characterise.Corner(spice.Setting(corner_name, [], ROOT / "build" / "plots" / corner_name))
    table = []
    for code in CODES:
        table.append([code] + [corner.oscillator(code, v) / 1e9 for v in TUNE])
    table = np.array(table)
    np.savetxt(FOLDER / f"tuning_{corner_name}.txt", table, fmt="%.6f",
               header=f"schematic, {corner_name}, doc/plots.py tuning; code then GHz at " + " ".join(f"{v} V" for v in TUNE))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for row in table:
        axes.plot(TUNE, row[1:], marker="o", color="tab:blue", linewidth=1)
        axes.annotate(f"{int(row[0])}", (TUNE[-1], row[-1]), fontsize=7, xytext=(3, -2), textcoords="offset points")
    axes.axhline(characterise.F_TARGET / 1e9, color="tab:red", linewidth=0.8)
    axes.set_xlabel("tuning voltage (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.set_title(f"Oscillator bands, schematic at {corner_name} (labels: bank code)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(FOLDER / f"tuning_{corner_name}.png")


def lock(folder, run=None):
    """Tuning voltage and divided-clock frequency of a closed-loop run, with the model from the same start."""
    folder = Path(folder)
    waves = waveform.read_wrdata(folder / "waves.txt")
    step = np.loadtxt(folder / "step.txt")
    time = waves["time"]
    edges = waveform.crossings(time, waves["v(fb)"], 0.6, "rise")
    edges = edges[edges >= step[0, 0] - 1e-9]
    windows = edges[::8]
    error_ppm = (8 / np.diff(windows) / characterise.loop.F_REF - 1) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(time * 1e6, waves["v(xtop.vtune)"], linewidth=0.5, label="transistors")
    top.plot(step[:, 0] * 1e6, step[:, 2], linewidth=1.2, label="model, same start")
    top.set_ylabel("vtune (V)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(windows[1:] * 1e6, error_ppm, marker=".", linewidth=0.8)
    for level in (-100, 100):
        bottom.axhline(level, color="tab:red", linewidth=0.8)
    bottom.set_ylim(-1000, 1000)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("fb error over 8 cycles (ppm)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Closed loop on transistors, schematic at typ ({run or folder.name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(FOLDER / "lock_typ.png")


def main():
    parser = argparse.ArgumentParser(description="The plots in doc/plots, generated from simulations.")
    parser.add_argument("--tuning", metavar="CORNER", help="sweep the bank by hand at this corner")
    parser.add_argument("--lock", metavar="FOLDER", help="plot the closed-loop run left in this folder")
    parser.add_argument("--run", help="the run's name for the title of the lock plot")
    arguments = parser.parse_args()
    if not (arguments.tuning or arguments.lock):
        parser.error("give --tuning, --lock or both")
    FOLDER.mkdir(exist_ok=True)
    if arguments.tuning:
        tuning(arguments.tuning)
    if arguments.lock:
        lock(arguments.lock, arguments.run)


if __name__ == "__main__":
    main()
