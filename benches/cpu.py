#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

# ngspice 45 prints no CPU time, and its timing lines follow the wall clock, which a loaded machine
# stretches. So every deck ends its .control with "shell python3 $ROOT/benches/cpu.py --ngspice",
# which reads the CPU time of the ngspice process above it from /proc and prints it in the log.
CPU_LINE = "ngspice process CPU time (seconds) = {:.2f}"
CPU = re.compile(r"^ngspice process CPU time \(seconds\) = *(\S*)", re.M)
FIGURE = re.compile(r"^\s*cpu_s\s*=\s*(\S*)", re.M)


class CpuError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CpuError(f"{what}: {text!r} is no number") from None
    if not math.isfinite(value) or value < 0:
        raise CpuError(f"{what}: {text!r} is no time")
    return value


def deck_seconds(log):
    """CPU seconds of one ngspice run, from the last CPU line of its log."""
    found = [number(text, "ngspice's CPU time") for text in CPU.findall(log)]
    if not found:
        raise CpuError("the log holds no 'ngspice process CPU time' line; end the deck's .control with "
                       "'shell python3 $ROOT/benches/cpu.py --ngspice'")
    if any(later < earlier for earlier, later in zip(found, found[1:])):
        raise CpuError("the CPU times in the log go back, so it holds more than one ngspice run")
    return found[-1]


def printed_seconds(text, where):
    """The one cpu_s that a run printed."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise CpuError(f"{where} printed cpu_s {len(found)} times")
    return number(found[0], f"cpu_s in {where}")


# NGSPICE PROCESS
def process_stat(pid, proc):
    """Name, parent, and user and system clock ticks of one process."""
    try:
        text = (Path(proc) / str(pid) / "stat").read_text()
    except OSError as error:
        raise CpuError(f"process {pid}: {error}") from None
    # The name sits in parentheses and may hold spaces or parentheses of its own.
    try:
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        return name, int(fields[1]), int(fields[11]), int(fields[12])
    except (ValueError, IndexError):
        raise CpuError(f"process {pid}: unreadable stat {text[:80]!r}") from None


def ngspice_seconds(pid=None, proc="/proc", ticks=None):
    """User and system CPU seconds of the nearest ngspice process above pid (this one by default)."""
    pid = os.getpid() if pid is None else pid
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    seen = set()
    while pid > 1 and pid not in seen:
        seen.add(pid)
        name, parent, user, system = process_stat(pid, proc)
        if name == "ngspice":
            return (user + system) / ticks
        pid = parent
    raise CpuError("no ngspice process above this one")


# SIGNOFF RUNS
def run_folders(out):
    """Folders of the bench runs under a signoff output folder (spec/BENCH/POINT)."""
    return sorted(point for spec in Path(out).rglob("spec") if spec.is_dir()
                  for bench in spec.iterdir() if bench.is_dir()
                  for point in bench.iterdir() if point.is_dir() and any(point.glob("*.log")))


def run_seconds(folder):
    """cpu_s of one bench run: what its command printed, or its deck's post. signoff runs no
    post after a deck that failed, so such a run is read from its own ngspice log."""
    for name in ("command.log", "post.log"):
        if (folder / name).is_file():
            return printed_seconds((folder / name).read_text(errors="replace"), folder / name)
    if (folder / "run.log").is_file():
        try:
            return deck_seconds((folder / "run.log").read_text(errors="replace"))
        except CpuError as error:
            raise CpuError(f"{folder}: {error}") from None
    raise CpuError(f"{folder} has no command or post output, so its bench prints no cpu_s")


def signoff_total(out):
    """CPU seconds by bench over every run of one signoff output folder, and the runs without cpu_s."""
    out = Path(out)
    report = out / "report.json"
    if not report.is_file():
        raise CpuError(f"{report}: missing, so the run did not finish")
    json.loads(report.read_text())
    by_bench, missing = {}, []
    for folder in run_folders(out):
        try:
            seconds = run_seconds(folder)
        except CpuError as error:
            missing.append(str(error))
            continue
        bench = folder.parent.name
        by_bench[bench] = by_bench.get(bench, 0.0) + seconds
    if not by_bench and not missing:
        missing.append(f"{out} holds no bench runs")
    return by_bench, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU seconds of a deck run, or summed over signoff runs")
    parser.add_argument("--sum", nargs="+", metavar="OUT", help="signoff output folders (build/signoff/NAME)")
    parser.add_argument("--ngspice", action="store_true", help="print the CPU time of the ngspice process above")
    args = parser.parse_args(argv)

    if args.ngspice:
        print(CPU_LINE.format(ngspice_seconds()))
        return 0

    if not args.sum:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise CpuError("SIGNOFF_DIR is not set")
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise CpuError(f"{log}: missing")
        print(f"cpu_s = {deck_seconds(log.read_text(errors='replace')):.2f}")
        return 0

    total, failed = 0.0, False
    for out in args.sum:
        try:
            by_bench, missing = signoff_total(out)
        except CpuError as error:
            print(f"cpu: {error}")
            failed = True
            continue
        for bench, seconds in sorted(by_bench.items()):
            print(f"{out}: {bench} {seconds / 60:.1f} CPU-minutes")
        for text in missing:
            print(f"cpu: {text}")
        failed |= bool(missing)
        total += sum(by_bench.values())
    print(f"signoff CPU: {total / 60:.1f} CPU-minutes" + " (runs without cpu_s are not counted)" * failed)
    return int(failed)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
