"""Runs ngspice in batch, one thread, in a folder of its own."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"


class SimulationError(Exception):
    pass


def library(section="tt"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    return f".lib {path} {section}"


def run(deck):
    """The deck's standard output; any error line or a non-zero exit is a failure."""
    with tempfile.TemporaryDirectory(prefix="ourgauge-ngspice-") as folder:
        Path(folder, ".spiceinit").write_text(INIT)
        Path(folder, "deck.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL,
                                    env=os.environ | {"SPICE_USERINIT_DIR": folder, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH") from None
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error\b|could not find|unknown subckt|singular matrix", text):
        raise SimulationError(f"ngspice failed (exit {result.returncode}):\n{text[-3000:]}")
    return result.stdout


def values(text, names):
    """Numbers printed as 'name = number', each name exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(matches) != 1:
            raise SimulationError(f"ngspice printed {name} {len(matches)} times, expected once")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise SimulationError(f"{name} = {matches[0]} is not a number") from None
    return found
