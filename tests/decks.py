import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_INIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


# A test that needs ngspice or the kit fails without them, because a check that cannot
# run must not pass by skipping.
def require_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def require_kit():
    require_ngspice()
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT_INIT).is_file():
        pytest.fail(f"the IHP SG13G2 kit is not under PDK_ROOT ({root or 'unset'})")


def control_section(bench):
    """A deck's .control section, with $ROOT as signoff writes it."""
    match = re.search(r"^\.control\n.*?^\.endc\n", Path(bench).read_text(), re.M | re.S)
    if match is None:
        raise ValueError(f"{bench} has no .control section")
    return match.group(0).replace("$ROOT", str(ROOT))


def run_deck(path):
    """ngspice's log of a deck and every 'name = number' it printed."""
    path = Path(path)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent,
                            timeout=300)
    log = result.stdout + result.stderr
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return log, found
