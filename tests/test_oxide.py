import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "oxide.py"
SPEC = importlib.util.spec_from_file_location("oxide_bench", SCRIPT)
oxide = importlib.util.module_from_spec(SPEC)
sys.dont_write_bytecode = True  # benches/ is no package
SPEC.loader.exec_module(oxide)

needs_ngspice = pytest.mark.usefixtures("ngspice")

# STAND-IN CELLS
# cell holds two thin-oxide devices, a thick-oxide one that must not count, and a nested
# buffer with one more thin-oxide device. The deck drives every net with sources, so
# each span is known.
CELLS = """* The cells of a stand-in bench
.subckt buffer a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends buffer
.subckt cell in out vdd vss
xp out in mid vdd sg13_lv_pmos w=2u l=0.13u $ drain out, source mid
xn out
+ in vss vss sg13_lv_nmos w=1u l=0.13u
xthick out in big vss sg13_hv_nmos w=1u l=0.45u
xbuf out late vdd vss buffer
.ends cell
"""

# Spans over the run: xdut.xp takes out, in, mid and vdd, xdut.xn out, in and ground,
# xdut.xbuf.xn late, out and ground.
DECK = """stand-in for the oxide check
vdd vdd 0 1.2
vin in 0 pwl(0 0 1n {in_high} 2n 0)
vout out 0 pwl(0 0.6 1n 0.6 2n {out_low} 3n 0.6)
vmid xdut.mid 0 0.9
vbig xdut.big 0 5
vlate xdut.late 0 pwl(0 0.3 2.5n 0.3 2.6n {late} 3n 0.3)
xdut in out vdd 0 cell
.control
tran 10p 3n
write oxide_run.raw
.endc
.end
"""


def folder_for(tmp_path, in_high=1.0, out_low=0.6, late=0.3, raw_format="binary"):
    """A run folder as signoff leaves it: the deck, the cells and the raw file that the deck
    wrote. The sources alone are simulated, so the cells need no kit."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(in_high=in_high, out_low=out_low, late=late)
    if raw_format == "ascii":
        deck = deck.replace("tran 10p 3n", "set filetype=ascii\ntran 10p 3n")
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text(CELLS)
    sources = tmp_path / "sources.sp"
    sources.write_text(deck.replace("xdut in out vdd 0 cell\n", ""))
    result = subprocess.run(["ngspice", "-b", str(sources)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert (tmp_path / "oxide_run.raw").is_file(), result.stdout + result.stderr
    return tmp_path


def run(folder, *cells):
    return subprocess.run([sys.executable, str(SCRIPT), *cells, "--folder", str(folder)],
                          capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.split("\n") if line.startswith("thin_oxide_peak_v = "))
    return float(line.split("=")[1])


# NETLIST
def test_devices_are_flattened_with_the_deck_nets():
    devices = oxide.thin_oxide_devices(DECK, CELLS, ["cell"])
    assert devices == [("xdut.xp", ["out", "in", "xdut.mid", "vdd"]),
                       ("xdut.xn", ["out", "in", "0", "0"]),
                       ("xdut.xbuf.xn", ["xdut.late", "out", "0", "0"])]


def test_a_deck_without_the_cell_or_a_cell_without_thin_oxide_fails():
    with pytest.raises(oxide.OxideError):
        oxide.thin_oxide_devices(DECK.replace(" cell\n", " other\n"), CELLS, ["cell"])
    with pytest.raises(oxide.OxideError):
        oxide.thin_oxide_devices(DECK, CELLS, ["missing"])
    with pytest.raises(oxide.OxideError):
        oxide.thin_oxide_devices(DECK, CELLS.replace("sg13_lv_", "sg13_hv_"), ["cell"])


def test_a_subcircuit_without_ends_fails():
    with pytest.raises(oxide.OxideError):
        oxide.subcircuits(CELLS.replace(".ends cell", ""))


def test_the_span_of_each_device_and_the_worst_of_them():
    time = np.array([0.0, 1.0, 2.0])
    plot = {"time": time, "v(out)": np.array([0.6, 0.6, -0.2]), "v(in)": np.array([0.0, 1.3, 0.0]),
            "v(xdut.mid)": np.full(3, 0.9), "v(vdd)": np.full(3, 1.2), "v(xdut.late)": np.array([0.3, 0.3, 0.3])}
    devices = oxide.thin_oxide_devices(DECK, CELLS, ["cell"])
    value, device, _ = oxide.peak(devices, [("run", plot)])
    # xp at 2: vdd 1.2 less out -0.2
    assert value == pytest.approx(1.4) and device == "xdut.xp"

    # the same with the nested device worst, then with the worst in the second of two plots
    plot["v(xdut.late)"] = np.array([0.3, -1.0, 0.3])
    # xbuf.xn at 1: out 0.6 less late -1.0
    assert oxide.peak(devices, [("run", plot)])[:2] == (pytest.approx(1.6), "xdut.xbuf.xn")
    calm = {name: values.copy() for name, values in plot.items()}
    calm["v(xdut.late)"] = np.full(3, 0.3)
    assert oxide.peak(devices, [("calm", calm), ("run", plot)])[0] == pytest.approx(1.6)
    assert oxide.peak(devices, [("run", plot), ("calm", calm)])[0] == pytest.approx(1.6)


def test_a_net_missing_from_the_plot_fails():
    plot = {"time": np.zeros(2), "v(out)": np.zeros(2), "v(in)": np.zeros(2), "v(vdd)": np.zeros(2)}
    with pytest.raises(oxide.OxideError):
        oxide.peak(oxide.thin_oxide_devices(DECK, CELLS, ["cell"]), [("run", plot)])


# WHOLE SCRIPT ON NGSPICE RAW FILES
@needs_ngspice
@pytest.mark.parametrize("raw_format", ["binary", "ascii"])
def test_known_answers(tmp_path, raw_format):
    # in at 0 V with vdd on the pmos bulk: 1.2 on xp, and xthick's 5 V must not count
    assert figure(run(folder_for(tmp_path / "a", raw_format=raw_format), "cell")) == pytest.approx(1.2, abs=2e-3)
    # in to 1.45 V against the nmos source at ground: 1.45 on xn
    assert figure(run(folder_for(tmp_path / "b", in_high=1.45, raw_format=raw_format), "cell")) == \
        pytest.approx(1.45, abs=2e-3)
    # out pulled to -0.5 V: xp spans vdd 1.2 to -0.5
    assert figure(run(folder_for(tmp_path / "c", out_low=-0.5, raw_format=raw_format), "cell")) == \
        pytest.approx(1.7, abs=2e-3)
    # late kicked to 2.0 V at 2.6 ns, on the nested buffer only, against its grounded source
    assert figure(run(folder_for(tmp_path / "d", late=2.0, raw_format=raw_format), "cell")) == \
        pytest.approx(2.0, abs=2e-3)


@needs_ngspice
def test_a_missing_or_garbled_input_fails(tmp_path):
    folder = folder_for(tmp_path)
    raw = (folder / "oxide_run.raw").read_bytes()

    (folder / "oxide_run.raw").write_bytes(raw[:len(raw) - 100])
    assert run(folder, "cell").returncode != 0

    (folder / "oxide_run.raw").write_bytes(raw.replace(b"No. Points:", b"No. Pts:"))
    assert run(folder, "cell").returncode != 0

    (folder / "oxide_run.raw").unlink()
    assert run(folder, "cell").returncode != 0

    folder = folder_for(tmp_path / "again")
    (folder / "cells.spice").unlink()
    assert run(folder, "cell").returncode != 0

    folder = folder_for(tmp_path / "third")
    assert run(folder, "nocell").returncode != 0
    (folder / "oxide_run.raw").write_bytes(b"")
    assert run(folder, "cell").returncode != 0


def test_no_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "cell"], capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert result.returncode != 0
