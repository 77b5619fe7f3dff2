import re

import pytest

from ourgauge import benches


@pytest.fixture(scope="module")
def deck():
    return benches.pnp8()


def test_title_and_cells(deck):
    lines = deck.splitlines()
    assert lines[0] == "og_pnp8 ptat window and dvbe"
    assert re.search(r"(?m)^xw3p40 e1_w3p40 e2_w3p40 0 og_pnp8_w3p40$", deck)
    assert re.search(r"(?m)^xw0p68 e1_w0p68 e2_w0p68 0 og_pnp8_w0p68$", deck)


def test_window_ends(deck):
    # 0.675 x 120 nA at the low end, 1.56 x 6.4 uA and 1.56 x 0.64 uA at the high end
    assert ".param i_w3p40=81n" in deck
    assert ".param i_w0p68=81n" in deck
    assert "alterparam i_w3p40=9.984u" in deck
    assert "alterparam i_w0p68=998.4n" in deck


def test_both_sides_carry_the_same_current(deck):
    for name in ("w3p40", "w0p68"):
        assert f"i1_{name} 0 e1_{name} {{i_{name}}}" in deck
        assert f"i2_{name} 0 e2_{name} {{i_{name}}}" in deck


def test_ratio_uses_card_ideality_and_kt_over_q(deck):
    assert "(1.0009*v(vt)*ln(8))" in deck
    assert "(1.028*v(vt)*ln(8))" in deck
    assert "v=(temper+273.15)*8.617333262e-5" in deck
    assert deck.count('echo "ratio = ') == 4
    assert deck.count('echo "dvbe_mv = ') == 1


def test_current_below_a_nanoampere_is_refused():
    with pytest.raises(ValueError, match="below 1 nA"):
        benches._si(0.5e-9)


def test_missing_card_stops(tmp_path):
    from ourgauge import kit
    with pytest.raises(kit.KitError):
        benches.pnp8(tmp_path / "nothing.spice")
