import shutil

import pytest

from ourgauge import ngspice, resistor


@pytest.fixture(scope="module")
def card():
    return resistor.card()


def _simulated(segments, section="tt", celsius=27):
    body = []
    for index, (w, l) in enumerate(segments):
        body += [f"i{index} 0 n{index} 1u", f"xr{index} n{index} 0 0 sky130_fd_pr__res_high_po w={w} l={l}"]
    control = [".control", "op", *(f'echo "r{index} = $&v(n{index})"' for index in range(len(segments))), ".endc"]
    deck = "\n".join(["* res", ngspice.library(section), f".temp {celsius}", *body, *control, ".end"]) + "\n"
    found = ngspice.values(ngspice.run(deck), [f"r{index}" for index in range(len(segments))])
    return [found[f"r{index}"] / 1e-6 for index in range(len(segments))]


SEGMENTS = [(1.41, 46.06), (0.35, 109.59), (0.69, 7.3), (2.85, 20)]


@pytest.mark.parametrize("celsius", [-40, 27, 125])
def test_resistance_against_ngspice(card, celsius):
    for (w, l), ohms in zip(SEGMENTS, _simulated(SEGMENTS, celsius=celsius)):
        assert resistor.resistance(w, l, celsius, kit=card) == pytest.approx(ohms, rel=2e-4)


def test_corners_move_the_sheet_both_ways(card):
    nominal = resistor.resistance(1.41, 40, 27, "nom", card)
    assert resistor.resistance(1.41, 40, 27, "high", card) > nominal > resistor.resistance(1.41, 40, 27, "low", card)
    # the body rises by tc1 = 0.514e-3 per kelvin
    assert resistor.resistance(1.41, 40, 125, kit=card) / nominal == pytest.approx(1 + 0.514e-3 * 98, rel=0.02)


def test_length_for_inverts_resistance(card):
    length = resistor.length_for(1.41, 10880, kit=card)
    assert resistor.resistance(1.41, length, kit=card) == pytest.approx(10880, abs=3)
    with pytest.raises(resistor.ResistorError, match="below the head resistance"):
        resistor.length_for(1.41, 100, kit=card)


def test_sigma_falls_with_area(card):
    assert resistor.sigma(1.41, 40, 1, card) == pytest.approx(0.0206 / (1.41 * 40) ** 0.5)
    assert resistor.sigma(1.41, 40, 4, card) == pytest.approx(resistor.sigma(1.41, 40, 1, card) / 2)


def test_only_res_high_po_carries_r1_and_r2():
    assert resistor.check("res_high_po") == "res_high_po"
    with pytest.raises(resistor.ResistorError, match="drops its body temperature coefficient"):
        resistor.check("res_xhigh_po")
    with pytest.raises(resistor.ResistorError, match="unknown resistor"):
        resistor.check("nokit")


@pytest.mark.parametrize("w, l, corner", [(0.3, 10, "nom"), (1.41, 0, "nom"), (1.41, 10, "typical")])
def test_bad_segments_fail(card, w, l, corner):
    with pytest.raises(resistor.ResistorError):
        resistor.resistance(w, l, 27, corner, card)


def test_missing_and_garbled_cards_fail(tmp_path, card):
    with pytest.raises(resistor.ResistorError, match="no model file"):
        resistor.card(tmp_path)
    source = resistor._folder()
    for name in ("models_resistors.spice", "models_global.spice", *resistor.CORNERS.values()):
        shutil.copy(source / name, tmp_path / name)
    assert resistor.card(tmp_path) == card
    text = (tmp_path / "parameters_res_high.spice").read_text()
    (tmp_path / "parameters_res_high.spice").write_text(text.replace("sw_sky130_fd_pr__res_high_po_rs", "sw_other_rs"))
    with pytest.raises(resistor.ResistorError, match="parameters_res_high.spice"):
        resistor.card(tmp_path)
    shutil.copy(source / "parameters_res_high.spice", tmp_path)
    text = (tmp_path / "models_resistors.spice").read_text()
    (tmp_path / "models_resistors.spice").write_text(text.replace("rhead_ps = ", "rhead_ps = x"))
    with pytest.raises(resistor.ResistorError, match="rhead_ps"):
        resistor.card(tmp_path)
