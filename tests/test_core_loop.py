import concurrent.futures
import json
import math
import os
import re
from pathlib import Path

import pytest

from ourgauge import core, kit, ngspice


# unit, current and p of each ideal-loop case, all on 1.41 um segments
POINTS = {"w3p40_p1": ("w3p40", 1e-6, 1), "w3p40_p4": ("w3p40", 1e-6, 4), "w0p68_p1": ("w0p68", 0.5e-6, 1)}
SEGMENT_W = 1.41
NEWTON_STEPS = 8
RATIO_STEP = 0.001
RATIO_SPAN = 1.0
CORNERS = {"ff_hot": ("ff", "low", 125), "tt": ("tt", "nom", 27)}
RESCAP = {"nom": "res_typical__cap_typical", "low": "res_low__cap_low"}


def _chain(prefix, start, end, count, w, l):
    nodes = [start, *(f"{prefix}_{index}" for index in range(1, count)), end]
    return [f"x{prefix}_{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_high_po w={w} l={l}"
            for index in range(count)]


def _loop_deck(design):
    """Q1, Q2 and Q3 with real R1 and R2 segments, fed by ideal sources of p I, I and k I."""
    unit, current, p = design["unit"], design["current_a"], design["p"]
    counts = design["counts"]
    model = kit.UNITS[unit].model
    k = counts["m3_fingers"] / counts["m2_fingers"]
    w, l = counts["segment_w"], counts["segment_l"]
    body = [".option reltol=1e-6 vntol=1e-9 abstol=1e-15", f"xq1 0 0 a {model}",
            *(f"xq2_{index} 0 0 e2 {model}" for index in range(8)), f"xq3 0 0 e3 {model}",
            f"ia 0 a {p * current}", f"ib 0 b {current}", f"i3 0 vref {k * current}",
            *_chain("r1", "b", "e2", counts["r1_segments"], w, l), *_chain("r2", "vref", "e3", counts["r2_segments"], w, l)]

    # ngspice's newton loses a high-gain loop around the pnps at some temperatures and falls back to a transient
    # op without an error, so the loop is closed in the control section. Every op runs on fixed currents and I is
    # corrected by the balance over R1 until v(a) = v(b), starting at the design current, far from the zero state.
    temperatures = " ".join(str(celsius) for celsius in (core.ROOM, *core.TEMPERATURES))
    control = [f"let branch = {current}", f"foreach celsius {temperatures}", "option temp=$celsius",
               f"repeat {NEWTON_STEPS}", f"alter ia = {p}*const.branch", "alter ib = const.branch",
               f"alter i3 = {k}*const.branch", "op", "let const.branch = const.branch*(1+(v(a)-v(b))/(v(b)-v(e2)))",
               "end", 'echo "row $celsius"', "let balance = v(a)-v(b)", "let used = @ib[dc]", "let veb3 = v(e3)",
               "let r2_drop = v(vref)-v(e3)", "print balance used veb3 r2_drop", "destroy all", "end"]
    return "\n".join(["* og_core ideal loop", ngspice.library("tt"), *body, ".control", *control, ".endc", ".end"]) + "\n"


def _rows(text):
    found, row = {}, None
    for line in text.splitlines():
        if match := re.fullmatch(r"row (\S+)", line.strip()):
            row = found.setdefault(float(match[1]), {})
        elif row is not None and (match := re.fullmatch(r"(\w+) = (\S+)", line.strip())):
            row[match[1]] = float(match[2])
    return found


def _sweep(design):
    rows = _rows(ngspice.run(_loop_deck(design)))
    assert sorted(rows) == sorted((core.ROOM, *core.TEMPERATURES))
    return rows


def _vref(rows, celsius, scale):
    return rows[celsius]["veb3"] + scale * rows[celsius]["r2_drop"]


def _drift(rows, scale):
    """Box drift in ppm/K over -40 to 125 C against 27 C, with R2 scaled."""
    values = [_vref(rows, celsius, scale) for celsius in core.TEMPERATURES]
    span = core.TEMPERATURES[-1] - core.TEMPERATURES[0]
    return (max(values) - min(values)) / (_vref(rows, core.ROOM, scale) * span) * 1e6


def _optimum(rows, ratio):
    """The effective ratio of least drift, on a fine grid with a parabola through the least point."""
    # R2 hangs on an ideal source, so a scaled R2 only scales its own drop
    steps = round(RATIO_SPAN / RATIO_STEP)
    grid = [ratio + RATIO_STEP * step for step in range(-steps, steps + 1)]
    drifts = [_drift(rows, each / ratio) for each in grid]
    least = min(range(len(grid)), key=drifts.__getitem__)
    assert 0 < least < len(grid) - 1, f"the least drift is at the edge of the grid, {grid[least]:.3f}"
    left, middle, right = drifts[least - 1:least + 2]
    best = grid[least] + 0.5 * RATIO_STEP * (left - right) / (left - 2 * middle + right)
    return best, _drift(rows, best / ratio)


@pytest.fixture(scope="module")
def designs():
    # w3p40 at p = 1 misses the worst-die target and w0p68 at 0.5 uA the sigma target, so both targets are lifted:
    # the loop checks the drift equations, which neither target changes
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(core, "WORST_DRIFT_PPM", math.inf)
        patch.setattr(core, "CORE_SIGMA", math.inf)
        return {name: core.point(unit, current, p, SEGMENT_W) for name, (unit, current, p) in POINTS.items()}


@pytest.fixture(scope="module")
def loops(designs):
    """The ideal loop of each design's counts over temperature, the decks side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(designs), 8, os.cpu_count() or 1)) as pool:
        runs = {name: pool.submit(_sweep, design) for name, design in designs.items()}
        found = {}
        for name, run in runs.items():
            rows = run.result()
            ratio = designs[name]["predicted"]["ratio"]
            found[name] = {"rows": rows, "drift": _drift(rows, 1.0), "optimum": _optimum(rows, ratio)}
        return found


@pytest.mark.parametrize("name", POINTS)
def test_ideal_loop_balances(loops, designs, name):
    rows = loops[name]["rows"]
    assert max(abs(row["balance"]) for row in rows.values()) < 1e-6
    assert rows[core.ROOM]["used"] == pytest.approx(designs[name]["current_a"], rel=0.05)


@pytest.mark.parametrize("name", POINTS)
def test_best_ratio_against_ngspice(loops, designs, name):
    design = designs[name]
    counts = design["counts"]
    r1 = (counts["r1_segments"], counts["segment_w"], counts["segment_l"])
    k = counts["m3_fingers"] / counts["m2_fingers"]
    ratio, _ = core.best_ratio(core.curves(design["unit"], r1, k, p=design["p"]))
    assert ratio == pytest.approx(loops[name]["optimum"][0], abs=0.05)


@pytest.mark.parametrize("name", POINTS)
def test_predicted_drift_against_ngspice(loops, designs, name):
    assert designs[name]["predicted"]["drift_ppm_per_k"] == pytest.approx(loops[name]["drift"], abs=5)


@pytest.mark.parametrize("name", POINTS)
def test_predicted_vref_against_ngspice(loops, designs, name):
    assert designs[name]["predicted"]["vref_v"] == pytest.approx(_vref(loops[name]["rows"], core.ROOM, 1.0), abs=2e-3)


# supply current of the schematic

def _header(transistors, resistors, celsius):
    """The sections of the kit's combined library, as the sign-off runs write them."""
    folder = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1",
             f".include {folder}/continuous/parameters_fet_{transistors}.spice",
             f".include {folder}/continuous/parameters_res_{resistors}.spice",
             f".include {folder}/continuous/parameters_cap_{resistors}.spice"]
    lines += [f".include {folder}/continuous/models_{name}.spice"
              for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {folder}/corners/{transistors}.spice", f".include {folder}/corners/{transistors}/specialized_cells.spice",
              f".include {folder}/rescap/{RESCAP[resistors]}.spice", f".include {folder}/rescap/{RESCAP[resistors]}__lin.spice",
              f".temp {celsius}"]
    return lines


def _supply(netlist, transistors, resistors, celsius):
    body = [f".include {netlist}", f"vdd vdd 0 {core.VDD}", "xdut vdd 0 vref ibias og_core", "vbias ibias nb 0",
            "xnb nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4"]
    control = ["op", "let idd = -i(vdd)", 'echo "idd = $&idd"', "let balance = abs(v(xdut.a)-v(xdut.b))",
               'echo "balance = $&balance"', 'echo "vref = $&vref"']
    deck = "\n".join([f"* og_core supply at {transistors}, {celsius} C", *_header(transistors, resistors, celsius),
                      *body, ".control", *control, ".endc", ".end"]) + "\n"
    return ngspice.values(ngspice.run(deck), ["idd", "balance", "vref"])


@pytest.fixture(scope="module")
def supply(built_core):
    """og_core built and netlisted by the tool, and its supply current at both corners."""
    folder = built_core
    predicted = json.loads((folder / "design/og_core.json").read_text())["predicted"]
    netlist = folder / "netlist/og_core.spice"
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(CORNERS), 8, os.cpu_count() or 1)) as pool:
        runs = {name: pool.submit(_supply, netlist, *corner) for name, corner in CORNERS.items()}
        return predicted, {name: run.result() for name, run in runs.items()}


@pytest.mark.parametrize("corner, figure", [("ff_hot", "current_ff_hot_a"), ("tt", "current_tt_a")])
def test_supply_current_against_the_schematic(supply, corner, figure):
    predicted, simulated = supply
    assert simulated[corner]["balance"] < 1e-3
    assert predicted[figure] == pytest.approx(simulated[corner]["idd"], rel=0.10)
