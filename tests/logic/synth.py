#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from run import ROOT, RTL  # noqa: E402

TOP = "mahiq_logic"


def script(sources, top):
    """Yosys script that stops with an error on any latch, before and after mapping."""
    return "\n".join([
        f"read_slang {' '.join(str(source) for source in sources)} --top {top}",
        f"hierarchy -check -top {top}",
        "proc",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr",
        # read_slang turns an incomplete always_comb into a logic loop rather than a latch cell.
        "check -assert",
        f"synth -top {top}",
        "select -assert-none t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*",
        "check -assert",
        "stat",
    ]) + "\n"


def synthesise(sources, top, folder):
    """Runs Yosys on the sources and returns its exit code and log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "synth.ys").write_text(script(sources, top))
    result = subprocess.run(["yosys", "-s", "synth.ys"], cwd=folder, capture_output=True, text=True)
    (folder / "synth.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "synth"))
    code, log = synthesise(RTL, TOP, folder)
    if code != 0:
        print("\n".join(line for line in log.splitlines() if "ERROR" in line or "Assertion" in line))
        print(f"synthesis of {TOP} failed, log in {folder / 'synth.log'}")
        return 1
    print(f"synthesis of {TOP}: no latch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
