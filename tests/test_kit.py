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


def test_mismatch_terms_from_the_card():
    # 0.13 and 0.45 times the W0p68 switches of 1.662 % and 5.537 %
    assert kit.mismatch(W3P40) == pytest.approx({"sigma_is": 0.13 * 0.01662, "sigma_bf": 0.45 * 0.05537})
    assert kit.mismatch(W0P68) == pytest.approx({"sigma_is": 0.01662, "sigma_bf": 0.05537})


def test_mismatch_needs_its_terms():
    with pytest.raises(kit.KitError, match="no mm_is term"):
        kit.mismatch(W3P40, CASES / "bjt_no_nf.spice")


def test_committed_table_reads():
    table = kit.read_table()
    assert table["w3p40"]["nf"] == pytest.approx(1.0009)
    assert table["w0p68"]["re"] == pytest.approx(219)
    assert table["w3p40"]["tnom"] == 30


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("unit\tis", "unit\tiss"), "header"),
    (lambda text: text.replace("1.0009", "one"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("w0p68")), "no row for w0p68"),
    (lambda text: text.replace("w0p68\t", "w0p68\t1\t"), "row 3"),
    (lambda text: "", "header"),
])
def test_bad_tables_stop(tmp_path, change, words):
    path = tmp_path / "pnp_tt.tsv"
    path.write_text(change(kit.TABLE.read_text()))
    with pytest.raises(kit.KitError, match=words):
        kit.read_table(path)


def test_missing_table_stops(tmp_path):
    with pytest.raises(kit.KitError, match="no kit table"):
        kit.read_table(tmp_path / "pnp_tt.tsv")


def test_table_from_ngspice_equals_the_committed_one():
    assert kit.table() == kit.TABLE.read_text()
