from pathlib import Path

import pytest

from ourgauge import kit

CASES = Path(__file__).parent / "cases"
W3P40 = kit.UNITS["w3p40"].model
W0P68 = kit.UNITS["w0p68"].model


def test_ideality_from_the_kit_cards():
    # nf = 1.000 * dknfpp5x with dknfpp5x = 1.0009, and nf = 1.028 written out
    assert kit.ideality(W3P40) == pytest.approx(1.0009, abs=1e-9)
    assert kit.ideality(W0P68) == pytest.approx(1.028, abs=1e-9)


@pytest.mark.parametrize("case, words", [
    ("bjt_garbled.spice", "is not a product"),
    ("bjt_no_nf.spice", "sets no nf"),
    ("bjt_unknown_parameter.spice", "does not set"),
    ("bjt_high_nf.spice", "outside 0.9 to 1.2"),
])
def test_bad_cards_stop(case, words):
    with pytest.raises(kit.KitError, match=words):
        kit.ideality(W3P40, CASES / case)


def test_missing_card_file_stops(tmp_path):
    with pytest.raises(kit.KitError, match="no model file"):
        kit.ideality(W3P40, tmp_path / "models_bjt.spice")


def test_missing_model_stops():
    with pytest.raises(kit.KitError, match="no subcircuit"):
        kit.ideality(W0P68, CASES / "bjt_no_nf.spice")


def test_missing_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.ideality(W3P40)
