import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["vco", "coil", "qdiv", "qload", "div4", "c2c", "tspc", "sdiv", "pfd", "cp", "lpf", "vpre", "vmon",
         "obuf", "iqdet", "comp", "bias"]
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters|could not find|"
                   r"(?i:timestep too small|cannot open|couldn't be loaded)", re.M)
MIXER_PINS = ("lo_ip", "lo_in", "lo_qp", "lo_qn")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class SpiceError(RuntimeError):
    pass


class Setting:
    """Where a run finds its models and cells, and the corner's supplies.

    Under signoff the header and netlist come from $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST. By hand (by_hand), the header is written from the corner
    table of signoff/mahiq.limits.toml, and a cell with no circuit yet is taken
    from benches/standins.spice, which is printed.
    """

    def __init__(self, by_hand=None, standins=(), folder=None):
        if by_hand is None:
            try:
                self.header = Path(os.environ["SIGNOFF_HEADER"])
                self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
                self.folder = Path(os.environ["SIGNOFF_DIR"])
                self.corner = os.environ["SIGNOFF_CORNER"]
                self.vdd = float(os.environ["SIGNOFF_VDD"])
                self.vdda = float(os.environ["SIGNOFF_VDDA"])
            except KeyError as missing:
                raise SpiceError(f"{missing} is not set; run under signoff or with --by-hand CORNER") from None
            if standins:
                raise SpiceError("stand-ins are for runs by hand only")
            self.netlist_text = self.netlist.read_text()
            self.standins = []
            self.sample = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
        else:
            self._by_hand(by_hand, standins, folder)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path}: missing")

    def _by_hand(self, corner_name, standins, folder):
        limits = tomllib.loads((ROOT / "signoff/mahiq.limits.toml").read_text())
        corners = {corner["name"]: corner for corner in limits["corner"]}
        if corner_name not in corners:
            raise SpiceError(f"no corner {corner_name!r} in the limits; there are {', '.join(corners)}")
        corner = corners[corner_name]
        self.corner, self.vdd, self.vdda = corner_name, float(corner["vdd"]), float(corner["params"]["vdda"])
        self.sample = None
        self.folder = Path(folder or ROOT / "build" / "by_hand" / corner_name)
        self.folder.mkdir(parents=True, exist_ok=True)
        kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (self.folder / ".spiceinit").write_text(kit_init.read_text())
        process = corner["process"]
        passive = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
        lines = [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerMOShv.lib mos_{process}",
                 f".lib cornerHBT.lib hbt_{passive['hbt']}", f".lib cornerRES.lib res_{passive['res']}",
                 f".lib cornerCAP.lib cap_{passive['cap']}", f".temp {corner['temp']}",
                 f".param vdd={self.vdd}", f".param vdda={self.vdda}"]
        self.header = self.folder / "header.spice"
        self.header.write_text("\n".join(lines) + "\n")
        texts, self.standins = [], []
        for cell in CELLS:
            path = ROOT / "circuits" / f"{cell}.spice"
            if path.is_file() and cell not in standins:
                texts.append(path.read_text())
            else:
                self.standins.append(cell)
        if self.standins:
            texts.append(standin_text(self.standins))
        self.netlist_text = "\n".join(texts)
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(self.netlist_text)


def standin_text(cells):
    """The models and the named subcircuits of benches/standins.spice."""
    text = (ROOT / "benches/standins.spice").read_text()
    models = re.findall(r"(?m)^\.model .*$", text)
    blocks = re.findall(r"(?ms)^\.subckt (\w+) .*?^\.ends", text)
    bodies = {name: block for name, block in zip(blocks, re.findall(r"(?ms)^\.subckt \w+ .*?^\.ends", text))}
    missing = [cell for cell in cells if cell not in bodies]
    if missing:
        raise SpiceError(f"no stand-in for {', '.join(missing)}")
    return "\n".join(models + [bodies[cell] for cell in cells])


def mixer_load(pins=MIXER_PINS, mixer_node="mixer"):
    """Deck lines of the stated mixer-switch load on each pin: two sg13_lv_nmos switches with the
    gate on the pin, drain and source on mixer_node (a 0.6 V source the deck provides), and 10 fF of wire."""
    lines = []
    for pin in pins:
        lines += [f"xsw_{pin}_a {mixer_node} {pin} {mixer_node} 0 sg13_lv_nmos w=20u l=0.13u ng=10",
                  f"xsw_{pin}_b {mixer_node} {pin} {mixer_node} 0 sg13_lv_nmos w=20u l=0.13u ng=10",
                  f"c_w_{pin} {pin} 0 10f"]
    return lines


def run(setting, name, deck):
    """Runs one deck in the setting's folder. Returns the log and the CPU seconds it took."""
    folder = setting.folder
    (folder / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} on {name}; see {folder / (name + '.log')}")
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    if errors:
        raise SpiceError(f"{name}: {errors[0].strip()}")
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def values(log):
    found = {}
    for name, text in VALUE.findall(log):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            continue
    return found
