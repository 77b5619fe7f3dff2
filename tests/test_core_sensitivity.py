import concurrent.futures
import json
import os
import re
import statistics

import pytest

from ourgauge import core, ngspice, resistor


# each case is a term of the tool, the way the schematic is perturbed and the size of the step
CASES = {
    "offset": ("offset", "source", 1e-3),
    "q1_q2": ("q1_q2", "source", 1e-3),
    "m2_width": ("m2", "width", 5e-3),
    "m2_multiplier": ("m2", "multiplier", 5e-3),
    "m3_width": ("m3", "width", 5e-3),
    "m3_multiplier": ("m3", "multiplier", 5e-3),
    "r2_r1": ("r2_r1", "length", 5e-3),
}
SENSITIVITY = {"offset": "offset_v_per_v", "q1_q2": "dvbe_v_per_v", "m2": "m2_v_per_unit", "m3": "m3_v_per_unit",
               "r2_r1": "r2_v_per_unit"}
VOLTAGE_TERMS = ("offset", "q1_q2")

WIDTH_SHORT = ("a W step of d moves the source current by only 0.942 d at 27 C (0.911 d at -40 C, 0.970 d at 125 C) "
               "at the 2.92 um source fingers, because the kit's width-dependent model terms scale the current less "
               "than W")
WIDTH_TILT = ("the current's move under a W step rises from 0.911 d at -40 C to 0.970 d at 125 C, and that rise "
              "alone tilts VREF by about {rise} ppm/K per % on top of 0.94 times the tool's tilt")
KNOWN = {
    ("sensitivity", "m2_width"): f"-0.729 V per unit W against -0.771 of the tool (5.4 % low): {WIDTH_SHORT}",
    ("sensitivity", "m3_width"): f"0.554 V per unit W against 0.588 of the tool (5.8 % low): {WIDTH_SHORT}",
    ("current", "m2_width"): f"the M2 to M1 current ratio moved by 0.942 d: {WIDTH_SHORT}",
    ("current", "m3_width"): f"the M3 to M1 current ratio moved by 0.942 d: {WIDTH_SHORT}",
    ("tilt", "m2_width"): "-22.2 ppm/K per % of W against -21.1 of the tool (5.5 % high): " + WIDTH_TILT.format(rise=-2.2),
    ("tilt", "m3_width"): "16.8 ppm/K per % of W against 15.9 of the tool (5.7 % high): " + WIDTH_TILT.format(rise=1.7),
}


def _cases(check, names=CASES):
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=KNOWN[check, name]))
            if (check, name) in KNOWN else name for name in names]


def _group(design, prefix):
    return {f"X{device['name']}" for device in core.devices(design) if device["name"].startswith(prefix)}


def _perturbed(netlist, design, case=None, amount=0.0):
    """The og_core netlist with one error and a 0 V source in series with MC1's drain, which reads the current of
    every M1 finger; also the error made."""
    term, method, _ = CASES[case] if case else (None, None, None)
    targets = {"offset": {"XMPB2"}, "q1_q2": {"XQ"}, "m2": _group(design, "MP2_"), "m3": _group(design, "MP3_"),
               "r2_r1": _group(design, "R2_"), None: set()}[term]
    made = amount
    found = set()
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        name = fields[0] if fields else ""
        if name == "XMC1":
            fields[1] = "a_m1"
            line = " ".join(fields) + "\nvm1 a_m1 a 0"
        elif name in targets:
            found.add(name)

            # both sources add to dVBE across R1
            if term == "offset":
                fields[2] = "b_offset"
                line = " ".join(fields) + f"\nvoffset b b_offset {amount}"
            elif term == "q1_q2":
                fields[2] = "e2_offset"
                line = " ".join(fields) + f"\nvdvbe e2_offset e2 {amount}"
            elif method == "width":
                line = re.sub(r"(?<= )W=(\S+)", lambda match: f"W={float(match[1]) * (1 + amount):.6g}", line)
            elif method == "multiplier":
                line = re.sub(r"(?<= )m=(\S+)", lambda match: f"m={float(match[1]) * (1 + amount):.6g}", line)
            else:
                width = float(re.search(r"(?<= )W=(\S+)", line)[1])
                length = float(re.search(r"(?<= )L=(\S+)", line)[1])
                ohms = resistor.resistance(width, length)
                stretched = resistor.length_for(width, ohms * (1 + amount))
                made = resistor.resistance(width, stretched) / ohms - 1
                line = re.sub(r"(?<= )L=\S+", f"L={stretched}", line)
        lines.append(line)
    assert found == targets, f"{case}: not in the netlist: {sorted(targets - found)}"
    return "\n".join(lines) + "\n", made


def _deck(netlist):
    body = ["* og_core one-term sensitivity", ngspice.library("tt"), netlist, "vdd vdd 0 3.3",
            "xbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4", "xdut vdd 0 vref ibias og_core"]
    control = ["op", "let vref = v(vref)", "let across_r1 = v(xdut.b)-v(xdut.e2)", "let across_r2 = v(vref)-v(xdut.e3)",
               "let m1 = i(v.xdut.vm1)", "print vref across_r1 across_r2 m1", "dc temp -40 125 5", "print v(vref)"]
    return "\n".join([*body, ".control", *control, ".endc", ".end"]) + "\n"


def _simulate(deck):
    text = ngspice.run(deck)
    found = ngspice.values(text, ["vref", "across_r1", "across_r2", "m1"])
    rows = [line.split() for line in text.splitlines() if line[:1].isdigit()]
    curve = [(float(row[1]), float(row[2])) for row in rows]
    assert [round(celsius) for celsius, _ in curve] == list(core.TEMPERATURES)
    slope = statistics.linear_regression(*zip(*curve)).slope
    return found | {"slope_ppm": slope / found["vref"] * 1e6}


@pytest.fixture(scope="module")
def design(built_core):
    """og_core built and netlisted by the tool, with its record."""
    folder = built_core
    record = json.loads((folder / "design/og_core.json").read_text())
    return record, (folder / "netlist/og_core.spice").read_text()


@pytest.fixture(scope="module")
def runs(design):
    """The nominal cell and every case stepped both ways, one ngspice each, side by side."""
    record, netlist = design
    keys = [("nominal", 0)] + [(case, sign) for case in CASES for sign in (1, -1)]
    decks, made = {}, {}
    for case, sign in keys:
        step = (case, sign * CASES[case][2]) if sign else ()
        text, made[case, sign] = _perturbed(netlist, record, *step)
        decks[case, sign] = _deck(text)
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(decks), 8, os.cpu_count() or 1)) as pool:
        futures = {key: pool.submit(_simulate, deck) for key, deck in decks.items()}
        results = {key: future.result() for key, future in futures.items()}
    return {key: results[key] | {"made": made[key]} for key in keys}


def _measured(runs, case):
    """Central difference, both halves, tilt per % or per mV, and the move of the source current per unit step."""
    term = CASES[case][0]
    up, down, nominal = runs[case, 1], runs[case, -1], runs["nominal", 0]
    span = up["made"] - down["made"]
    per = 1e3 if term in VOLTAGE_TERMS else 1e2
    found = {
        "sensitivity": (up["vref"] - down["vref"]) / span,
        "upper": (up["vref"] - nominal["vref"]) / up["made"],
        "lower": (nominal["vref"] - down["vref"]) / -down["made"],
        "tilt": (up["slope_ppm"] - down["slope_ppm"]) / (span * per),
    }
    if term in ("m2", "m3"):
        across = "across_r1" if term == "m2" else "across_r2"
        ratio = lambda run: run[across] / run["m1"]
        found["current"] = (ratio(up) - ratio(down)) / ratio(nominal) / span
    return found


@pytest.fixture(scope="module")
def measured(runs):
    return {case: _measured(runs, case) for case in CASES}


@pytest.mark.parametrize("case", _cases("sensitivity"))
def test_sensitivity(design, measured, case):
    expected = core.sensitivities(design[0])[SENSITIVITY[CASES[case][0]]]
    assert measured[case]["sensitivity"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("case", _cases("linear"))
def test_halves_agree(measured, case):
    found = measured[case]
    assert found["upper"] == pytest.approx(found["lower"], rel=0.02)


@pytest.mark.parametrize("case", _cases("current", [name for name in CASES if CASES[name][0] in ("m2", "m3")]))
def test_source_current_moves_by_the_step(measured, case):
    # the R1 current alone moves by -d / ln(8p) because M1 follows through the loop, so it is read against M1
    assert measured[case]["current"] == pytest.approx(1.0, rel=0.05)


def test_r1_reading_matches_m1(design, runs):
    record, netlist = design
    assert len(re.findall(r"(?m)^XMP1_\S+ m1d ", netlist)) == record["p"] * record["m2_fingers"]
    r1 = record["groups"]["r1"]
    ohms = r1["series"] * resistor.resistance(r1["w"], r1["l"])
    nominal = runs["nominal", 0]
    assert nominal["across_r1"] / ohms == pytest.approx(nominal["m1"] / record["p"], rel=0.02)


@pytest.mark.parametrize("case", _cases("tilt"))
def test_tilt(design, measured, case):
    expected = core.tilts(design[0])[CASES[case][0]]
    assert measured[case]["tilt"] == pytest.approx(expected, rel=0.05)
