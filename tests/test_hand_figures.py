import statistics

import pytest

from ourgauge import bipolar, kit, ngspice

SAMPLES = range(100)
SEED = 7


def _array(name, model, current):
    lines = [f"i1_{name} 0 e1_{name} {current}", f"i2_{name} 0 e2_{name} {current}", f"xq1_{name} 0 0 e1_{name} {model}"]
    lines += [f"xq2_{name}_{index} 0 0 e2_{name} {model}" for index in range(8)]
    return lines


def _deck(body, control, section="tt", seed=None):
    head = ["* hand figures", ngspice.library(section)] + [f".option seed={seed}"] * bool(seed)
    return "\n".join([*head, *body, ".control", *control, ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def sweeps():
    """VEB of each unit over temperature, at 1 uA and at a PTAT current of 1 uA at 27 C."""
    body, control = [], ["dc temp -40 125 5"]
    for name, unit in kit.UNITS.items():
        body += [f"i{name} 0 e{name} 1u", f"x{name} 0 0 e{name} {unit.model}",
                 f"b{name} 0 p{name} i=1u*(temper+273.15)/300.15", f"xp{name} 0 0 p{name} {unit.model}"]
        control.append(f"print v(e{name}) v(p{name}) > sweep_{name}.txt")
    deck = _deck(body, ["op", *(f'echo "veb_{name} = $&v(e{name})"' for name in kit.UNITS)])
    at_27 = ngspice.values(ngspice.run(deck), [f"veb_{name}" for name in kit.UNITS])
    found = {}
    for name in kit.UNITS:
        text = ngspice.run(_deck(body, ["dc temp -40 125 5", f"print v(e{name}) v(p{name})"]))
        rows = [line.split() for line in text.splitlines() if line[:1].isdigit()]
        points = [(float(row[1]), float(row[2]), float(row[3])) for row in rows]
        assert [round(t) for t, _, _ in points] == bipolar.temperatures()
        found[name] = {"veb": at_27[f"veb_{name}"], "constant": [(t, v) for t, v, _ in points],
                       "ptat": [(t, v) for t, _, v in points]}
    return found


@pytest.fixture(scope="module")
def monte_carlo():
    """One hundred arrays of each unit in one deck, each instance with its own mismatch draw."""
    body, control = [], ["op"]
    for name, unit in kit.UNITS.items():
        for sample in SAMPLES:
            body += _array(f"{name}_{sample}", unit.model, "1u")
            control += [f"let dvbe = v(e1_{name}_{sample})-v(e2_{name}_{sample})", f'echo "dvbe_{name}_{sample} = $&dvbe"']
    names = [f"dvbe_{name}_{sample}" for name in kit.UNITS for sample in SAMPLES]
    found = ngspice.values(ngspice.run(_deck(body, control, "tt_mm", seed=SEED)), names)
    return {name: [found[f"dvbe_{name}_{sample}"] for sample in SAMPLES] for name in kit.UNITS}


@pytest.mark.parametrize("unit", kit.UNITS)
def test_veb_at_one_microampere(sweeps, unit):
    assert bipolar.veb(unit, 1e-6, 27) == pytest.approx(sweeps[unit]["veb"], abs=2e-3)


def test_veb_of_w3p40_is_the_chapter_figure(sweeps):
    # Bipolar Transistors and Diodes, Worked example 28.1: 0.680 V simulated
    assert sweeps["w3p40"]["veb"] == pytest.approx(0.680, abs=2e-3)
    assert bipolar.veb("w3p40", 1e-6, 27) == pytest.approx(0.680, abs=2e-3)


@pytest.mark.parametrize("unit", kit.UNITS)
def test_slope_at_constant_current(sweeps, unit):
    simulated = bipolar._fit(sweeps[unit]["constant"])
    assert bipolar.slope_fit(unit, 1e-6) == pytest.approx(simulated, abs=0.05e-3)


def test_slope_of_w3p40_is_the_chapter_figure(sweeps):
    assert bipolar._fit(sweeps["w3p40"]["constant"]) == pytest.approx(-1.94e-3, abs=0.05e-3)
    assert bipolar.slope_constant("w3p40", 1e-6) == pytest.approx(-1.92e-3, abs=0.05e-3)


@pytest.mark.parametrize("unit", kit.UNITS)
def test_slope_at_ptat_current(sweeps, unit):
    simulated = bipolar._fit(sweeps[unit]["ptat"])
    assert bipolar.slope_ptat(unit, 1e-6) == pytest.approx(simulated, abs=0.05e-3)


def test_ptat_slope_of_w3p40_is_shallower(sweeps):
    assert bipolar.slope_ptat("w3p40", 1e-6) == pytest.approx(-1.84e-3, abs=0.05e-3)


@pytest.mark.parametrize("unit", kit.UNITS)
def test_dvbe_of_the_array(unit):
    body = _array(unit, kit.UNITS[unit].model, "1u")
    text = ngspice.run(_deck(body, ["op", f"let dvbe = v(e1_{unit})-v(e2_{unit})", 'echo "dvbe = $&dvbe"']))
    simulated = ngspice.values(text, ["dvbe"])["dvbe"]
    assert bipolar.dvbe(unit, 1e-6, 27) == pytest.approx(simulated, abs=0.05e-3)


@pytest.mark.parametrize("unit, hand", [("w3p40", 0.081e-3), ("w0p68", 0.46e-3)])
def test_sigma_of_dvbe(monte_carlo, unit, hand):
    simulated = statistics.stdev(monte_carlo[unit])
    assert bipolar.sigma_dvbe(unit) == pytest.approx(hand, rel=0.03)
    assert simulated == pytest.approx(bipolar.sigma_dvbe(unit), rel=0.20)
