#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

# The kit sets SWSOA = 0, so ngspice never reports a thin-oxide MOS over its rating.
THIN_OXIDE = {"sg13_lv_nmos", "sg13_lv_pmos"}
GROUND = {"0", "gnd"}


class OxideError(ValueError):
    pass


# NETLIST
def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.lower().split("\n"):
        line = re.split(r"\s\$|^\$|;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise OxideError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def split_instance(line):
    """Name, nodes and model of an x line; parameters (k=v) follow the model."""
    words = line.replace(" =", "=").replace("= ", "=").split()
    plain = [n for n, word in enumerate(words) if "=" not in word]
    if len(plain) < 3:
        raise OxideError(f"unreadable instance line: {line!r}")
    model = plain[-1]
    return words[0], words[1:model], words[model]


def subcircuits(text):
    """Ports and body lines of every subcircuit in a netlist."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if name is not None:
                raise OxideError(f"subcircuit {words[1]} starts inside {name}")
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if name is None:
                raise OxideError(".ends without .subckt")
            name = None
        elif name is not None:
            found[name][1].append(line)
    if name is not None:
        raise OxideError(f"subcircuit {name} has no .ends")
    return found


def flatten(cells, model, nodes, prefix):
    """Thin-oxide devices inside one instance: (path, [drain, gate, source, bulk]) with the
    nets named as ngspice names them from the top."""
    ports, body = cells[model]
    if len(nodes) != len(ports):
        raise OxideError(f"{prefix} connects {len(nodes)} nodes to the {len(ports)} ports of {model}")
    outside = dict(zip(ports, nodes))

    def net(name):
        if name in GROUND:
            return "0"
        return outside.get(name, f"{prefix}.{name}")

    devices = []
    for line in body:
        if not line.startswith("x"):
            continue
        name, inner, child = split_instance(line)
        if child in cells:
            devices += flatten(cells, child, [net(node) for node in inner], f"{prefix}.{name}")
        elif child in THIN_OXIDE:
            if len(inner) != 4:
                raise OxideError(f"{prefix}.{name}: {len(inner)} terminals on a MOS device")
            devices.append((f"{prefix}.{name}", [net(node) for node in inner]))
    return devices


def thin_oxide_devices(deck_text, cells_text, names):
    """Thin-oxide devices of every top-level instance of the named cells."""
    cells = subcircuits(cells_text)
    missing = [name for name in names if name not in cells]
    if missing:
        raise OxideError(f"no subcircuit {', '.join(missing)} in the cells")
    devices, instances, inside = [], 0, None
    for line in logical_lines(deck_text):
        word = line.split()[0]
        if word in (".subckt", ".control"):
            inside = word
        elif word in (".ends", ".endc"):
            inside = None
        if inside or not line.startswith("x"):
            continue
        name, nodes, model = split_instance(line)
        if model in names:
            instances += 1
            devices += flatten(cells, model, ["0" if node in GROUND else node for node in nodes], name)
    if not instances:
        raise OxideError(f"the deck has no instance of {', '.join(names)}")
    if not devices:
        raise OxideError(f"{', '.join(names)} hold no thin-oxide device")
    return devices


# RAW FILES
def read_raw(path):
    """Plots of an ngspice raw file (binary or ascii, real): a list of {name: values}."""
    data = Path(path).read_bytes()
    plots, at = [], 0
    while at < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", at)
            if end < 0:
                raise OxideError(f"{path}: header ends early")
            line = data[at:end].decode("latin-1")
            at = end + 1
            if line.startswith("Variables:"):
                count = int(header.get("no. variables", "-1"))
                if count < 1:
                    raise OxideError(f"{path}: no variable count before the variables")
                for _ in range(count):
                    end = data.find(b"\n", at)
                    words = data[at:end].decode("latin-1").split()
                    at = end + 1
                    if len(words) < 3:
                        raise OxideError(f"{path}: unreadable variable line")
                    names.append(words[1].lower())
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                break
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
        if "complex" in header.get("flags", "real"):
            raise OxideError(f"{path}: complex data, a DC, operating point or transient run is needed")
        points = int(header.get("no. points", "-1"))
        if points < 1 or not names:
            raise OxideError(f"{path}: no points")
        if line.startswith("Binary:"):
            size = points * len(names) * 8
            if len(data) - at < size:
                raise OxideError(f"{path}: {len(data) - at} bytes of data, {size} expected")
            values = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=at)
            at += size
        else:
            words = data[at:].decode("latin-1").split()
            try:
                numbers = [float(word) for n, word in enumerate(words[:points * (len(names) + 1)])
                           if n % (len(names) + 1)]
            except ValueError:
                raise OxideError(f"{path}: unreadable value") from None
            if len(numbers) != points * len(names):
                raise OxideError(f"{path}: {len(numbers)} values, {points * len(names)} expected")
            values = np.array(numbers)
            at = len(data)
        table = values.reshape(points, len(names))
        if not np.all(np.isfinite(table)):
            raise OxideError(f"{path}: values that are not finite")
        plots.append({name: table[:, n] for n, name in enumerate(names)})
        while at < len(data) and data[at:at + 1] in (b"\n", b"\r"):
            at += 1
    if not plots:
        raise OxideError(f"{path}: empty")
    return plots


def node_voltage(plot, net, where):
    if net == "0":
        return 0.0
    for name in (f"v({net})", net):
        if name in plot:
            return plot[name]
    raise OxideError(f"{where} holds no voltage of {net}")


def peak(devices, plots):
    """Largest voltage between any two terminals of any device over every plot, with its
    device and plot."""
    worst = (-1.0, None, None)
    for where, plot in plots:
        points = len(next(iter(plot.values())))
        for name, nets in devices:
            terminals = np.vstack([np.broadcast_to(node_voltage(plot, net, where), (points,)) for net in nets])
            value = float(np.max(terminals.max(axis=0) - terminals.min(axis=0)))
            if value > worst[0]:
                worst = (value, name, where)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak voltage across the thin-oxide MOS devices of cells, "
                                                 "from the raw files that a deck wrote")
    parser.add_argument("cells", nargs="+", help="cells whose instances in the deck are checked")
    parser.add_argument("--figure", default="thin_oxide_peak_v", help="name of the printed figure")
    parser.add_argument("--raw", default="oxide_*.raw", help="raw files of the run, a glob")
    parser.add_argument("--folder", help="run folder, $SIGNOFF_DIR unless given")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OxideError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise OxideError(f"{folder / name}: missing")
    devices = thin_oxide_devices((folder / "run.sp").read_text(), (folder / "cells.spice").read_text(),
                                 [name.lower() for name in args.cells])
    files = sorted(folder.glob(args.raw))
    if not files:
        raise OxideError(f"{folder} holds no {args.raw}")
    plots = [(f"{path.name} plot {n}", plot) for path in files for n, plot in enumerate(read_raw(path))]
    value, device, where = peak(devices, plots)
    print(f"{args.figure} = {value:.4f}")
    print(f"worst of {len(devices)} thin-oxide devices: {device} in {where}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OxideError as error:
        print(f"oxide: {error}", file=sys.stderr)
        sys.exit(1)
