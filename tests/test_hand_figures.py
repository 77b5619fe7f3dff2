import concurrent.futures
import os
import statistics

import pytest

from ourgauge import bipolar, kit, ngspice

SAMPLES = range(1000)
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


def _dvbe_samples(deck, count):
    found = ngspice.values(ngspice.run(deck), [f"dvbe_{sample}" for sample in range(count)])
    return [found[f"dvbe_{sample}"] for sample in range(count)]


def _kit_deck(unit):
    """Arrays on the kit's mismatch section, each instance with its own draw of the card's IS and BF terms."""
    body, control = [], ["op"]
    for sample in SAMPLES:
        body += _array(str(sample), kit.UNITS[unit].model, "1u")
        control += [f"let dvbe = v(e1_{sample})-v(e2_{sample})", f'echo "dvbe_{sample} = $&dvbe"']
    return _deck(body, control, "tt_mm", seed=SEED)


def _offset_deck(unit):
    """Arrays on the mismatch-free section, each unit's emitter offset by nF VT sigma_IS of the design term."""
    nf = kit.read_table()[unit]["nf"]
    spread = nf * bipolar.thermal_voltage(27) * bipolar.sigma_is(unit)
    body = [".subckt og_offset_unit e", f".param shift={{agauss(0, {spread:.6e}, 1)}}", "vshift e inner {shift}",
            f"xq 0 0 inner {kit.UNITS[unit].model}", ".ends"]
    control = ["op"]
    for sample in SAMPLES:
        body += [f"i1_{sample} 0 e1_{sample} 1u", f"i2_{sample} 0 e2_{sample} 1u", f"xq1_{sample} e1_{sample} og_offset_unit"]
        body += [f"xq2_{sample}_{index} e2_{sample} og_offset_unit" for index in range(8)]
        control += [f"let dvbe = v(e1_{sample})-v(e2_{sample})", f'echo "dvbe_{sample} = $&dvbe"']
    return _deck(body, control, "tt", seed=SEED)


@pytest.fixture(scope="module")
def monte_carlo():
    """A thousand arrays of each unit in one deck per model, the four decks run side by side."""
    decks = {(unit, kind): build(unit) for unit in kit.UNITS for kind, build in (("kit", _kit_deck), ("offset", _offset_deck))}
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(decks), os.cpu_count() or 1)) as pool:
        runs = {key: pool.submit(_dvbe_samples, deck, len(SAMPLES)) for key, deck in decks.items()}
        return {key: run.result() for key, run in runs.items()}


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


@pytest.mark.parametrize("unit, hand", [("w3p40", 0.0727e-3), ("w0p68", 0.478e-3)])
def test_kit_sigma_of_dvbe_against_monte_carlo(monte_carlo, unit, hand):
    simulated = statistics.stdev(monte_carlo[unit, "kit"])
    assert bipolar.sigma_dvbe_kit(unit) == pytest.approx(hand, rel=0.01)
    assert simulated == pytest.approx(bipolar.sigma_dvbe_kit(unit), rel=0.06)


@pytest.mark.parametrize("unit, hand", [("w3p40", 0.0808e-3), ("w0p68", 0.469e-3)])
def test_design_is_term_against_offset_simulation(monte_carlo, unit, hand):
    # W3p40 takes A_IS = 1 %um, W0p68 its card's larger IS term
    simulated = statistics.stdev(monte_carlo[unit, "offset"])
    assert bipolar.sigma_dvbe(unit) == pytest.approx(hand, rel=0.01)
    assert simulated == pytest.approx(bipolar.sigma_dvbe(unit), rel=0.06)
