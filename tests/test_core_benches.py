import cmath
import math

import pytest

from ourgauge import benches, core, ngspice


@pytest.fixture(scope="module")
def design():
    return core.size()


def _run(deck, cell, section="tt", celsius=27):
    """A generated bench with a stand-in og_core, on the kit's models, as signoff would run it."""
    title, rest = deck.split("\n", 1)
    head = [title, ngspice.library(section), f".temp {celsius}", ".param vdd=3.3", cell]
    return ngspice.run("\n".join(head) + "\n" + rest)


def _values(text, *names):
    return ngspice.values(text, names)


def _two_pole(design, gain, first, second):
    """A loop of known gain and poles through RG: gn drives an inverting stage, o2 returns through RG."""
    rg = design["groups"]["rg"]
    r1 = 1e3
    return "\n".join([
        ".subckt og_core VDD VSS VREF IBIAS",
        f"egain x VSS gn VSS {-gain}",
        f"rp1 x y {r1}", f"cp1 y VSS {1 / (2 * math.pi * first * r1)}",
        "ebuffer z VSS y VSS 1",
        f"rp2 z o2 {r1}", f"cp2 o2 VSS {1 / (2 * math.pi * second * r1)}",
        f"xrg o2 gn VSS sky130_fd_pr__res_high_po w={rg['w']} l={rg['l']}",
        "rvref VREF VSS 1k", "rbias IBIAS VSS 1k",
        ".ends",
    ])


def _margin(gain, first, second):
    loop = lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low))), low


@pytest.mark.parametrize("gain, first, second", [(1000, 100, 300e3), (1000, 100, 60e3), (3000, 30, 1e6)])
def test_loop_bench_against_a_known_loop(design, gain, first, second):
    margin, crossing = _margin(gain, first, second)
    found = _values(_run(benches.core_loop(design), _two_pole(design, gain, first, second)), "pm_deg", "gain_db", "ugf_khz")
    assert found["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert found["ugf_khz"] == pytest.approx(crossing / 1e3, rel=0.03)
    assert found["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.1)


def _ramped(level, tau):
    """VREF follows VDD times a fixed fraction through an RC of time constant tau."""
    return "\n".join([".subckt og_core VDD VSS VREF IBIAS", f"evref x VSS VDD VSS {level / 3.3}",
                      f"rdelay x VREF 1k", f"cdelay VREF VSS {tau / 1e3}", "rbias IBIAS VSS 1k", ".ends"])


@pytest.mark.parametrize("level, tau, passed", [
    (1.24, 1e-6, True),
    # 200 us after the fast ramp is 20 tau, and e^-20 is far inside 1 %; 60 us leaves 3.6 % on the fast ramp
    (1.24, 60e-6, False),
    (1.36, 1e-6, False),
    (1.14, 1e-6, False),
])
def test_start_bench_against_known_settling(design, level, tau, passed):
    text = _run(benches.core_start(design), _ramped(level, tau))
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("settle_pct =")]
    assert len(values) == 2
    assert (max(values) <= 1) is passed, values
    if not passed and 1.15 <= level <= 1.35:
        assert max(values) == pytest.approx(100 * math.exp(-200e-6 / tau) * 1.0, rel=0.3)


def _tilted(tc):
    """VREF = 1 uA through a resistor with a first-order coefficient of tc per kelvin about 27 C."""
    return "\n".join([".subckt og_core VDD VSS VREF IBIAS", "iref VDD VREF 1u",
                      f"rref VREF VSS 1.2meg tc1={tc}", "rbias IBIAS VSS 1k", ".ends"])


@pytest.mark.parametrize("tc", [20e-6, -35e-6])
def test_drift_bench_against_a_linear_resistor(design, tc):
    found = _values(_run(benches.core_drift(design), _tilted(tc)), "tc_ppm")
    assert found["tc_ppm"] == pytest.approx(abs(tc) * 1e6, rel=0.01)


def test_psrr_bench_against_a_divider(design):
    cell = "\n".join([".subckt og_core VDD VSS VREF IBIAS", "rtop VDD VREF 999k", "rbottom VREF VSS 1k",
                      "rbias IBIAS VSS 1k", ".ends"])
    assert _values(_run(benches.core_psrr(design), cell), "psrr_db")["psrr_db"] == pytest.approx(60.0, abs=0.01)


def test_operating_point_bench_against_known_nodes(design):
    # a 1.2 V reference, A 0.7 mV above B, and 1 uA sourced into the bench's nmos diode
    cell = "\n".join([".subckt og_core VDD VSS VREF IBIAS", "vref VREF VSS 1.2", "va a VSS 0.6807",
                      "vb b VSS 0.68", "ibias VDD IBIAS 1u", "rload VDD VSS 330k", ".ends"])
    found = _values(_run(benches.core_op(design), cell), "vref", "vref_mv", "balance_mv", "idd_ua", "ibias_ratio")
    assert found["vref"] == pytest.approx(1.2) and found["vref_mv"] == pytest.approx(1200)
    assert found["balance_mv"] == pytest.approx(0.7, abs=1e-6)
    assert found["ibias_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert found["idd_ua"] == pytest.approx(11.0, rel=1e-3)
