import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def devices(tmp_path_factory):
    """The kit's PNP units, drawn by Magic as the build draws them."""
    folder = tmp_path_factory.mktemp("devices")
    rc = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "ourgauge/layout/devices.tcl")],
                         cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.fixture(scope="session")
def built_core(tmp_path_factory):
    """og_core built and netlisted by the tool's own commands, as the Makefile does."""
    folder = tmp_path_factory.mktemp("built_core")
    commands = [["-m", "ourgauge", "build", "specs/sky130_3v3.toml", "--out", folder / "design"],
                ["-m", "ourgauge.schematic", "netlist", folder / "design", "--out", folder / "netlist"],
                ["-m", "ourgauge.schematic", "netlist", folder / "design", "--cell", "og_core",
                 "--ports", "VDD VSS VREF IBIAS", "--out", folder / "netlist"]]
    for command in commands:
        run = subprocess.run([sys.executable, *map(str, command)], cwd=ROOT, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
        assert run.returncode == 0, run.stdout + run.stderr
    return folder
