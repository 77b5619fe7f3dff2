import math

import pytest

from ourgauge import bipolar, kit


@pytest.fixture(scope="module")
def table():
    return kit.read_table()


def test_thermal_voltage():
    assert bipolar.thermal_voltage(27) == pytest.approx(25.865e-3, abs=1e-6)


def test_sigma_of_dvbe_by_hand(table):
    # Eq. 28.3: nVT * (1 %um / 3.4 um) * sqrt(1 + 1/8)
    hand = 1.0009 * 25.865e-3 * (0.01 / 3.4) * math.sqrt(9 / 8)
    assert bipolar.sigma_dvbe("w3p40", table=table) == pytest.approx(hand, rel=1e-3)
    # the W0p68 card carries 1.662 %, more than A_IS gives
    hand = 1.028 * 25.865e-3 * 0.01662 * math.sqrt(9 / 8)
    assert bipolar.sigma_dvbe("w0p68", table=table) == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("card, expected", [(0.002, 0.01 / 3.4), (0.004, 0.004)])
def test_sigma_of_is_takes_the_larger_term(table, card, expected):
    changed = {name: dict(values) for name, values in table.items()}
    changed["w3p40"]["sigma_is"] = card
    assert bipolar.sigma_is("w3p40", changed) == pytest.approx(expected)


def test_is_term_moves_veb_by_nf_vt(table):
    # the card's xti = 5 (1 + mm_is) takes 5 ln(T/Tnom) off the IS term, with Tnom at 30 C
    factor = 1 + 5 * math.log(300.15 / 303.15)
    nf_vt = 1.0009 * bipolar.thermal_voltage(27)
    assert bipolar.veb_sensitivity("w3p40", "card_is", 1e-6, table=table) == pytest.approx(-nf_vt * factor, rel=0.02)
    assert bipolar.veb_sensitivity("w3p40", "a_is", 1e-6, table=table) == pytest.approx(-nf_vt, rel=0.02)


@pytest.mark.parametrize("current", [1e-6, 1e-6 / 8])
def test_bf_term_moves_veb_through_the_base_current(table, current):
    # at a fixed emitter current, 1/beta scaled by (1 - m) moves VEB by nF VT m / (beta + 1)
    hand = 1.0009 * bipolar.thermal_voltage(27) / (bipolar.beta("w3p40", current, 27, table) + 1)
    assert bipolar.veb_sensitivity("w3p40", "card_bf", current, table=table) == pytest.approx(hand, rel=0.05)


def test_kit_and_design_sigma_by_hand(table):
    nf_vt = 1.0009 * bipolar.thermal_voltage(27)
    card_is = nf_vt * (1 + 5 * math.log(300.15 / 303.15)) * 0.0021606 * math.sqrt(9 / 8)
    one, eighth = (bipolar.beta("w3p40", current, 27, table) for current in (1e-6, 1e-6 / 8))
    card_bf = nf_vt * 0.0249165 * math.sqrt(1 / (one + 1) ** 2 + 1 / (eighth + 1) ** 2 / 8)
    a_is = nf_vt * 0.01 / 3.4 * math.sqrt(9 / 8)
    assert bipolar.sigma_dvbe_kit("w3p40", table=table) == pytest.approx(math.hypot(card_is, card_bf), rel=0.03)
    assert bipolar.sigma_dvbe_design("w3p40", table=table) == pytest.approx(math.hypot(a_is, card_bf), rel=0.03)


@pytest.mark.parametrize("card, larger", [(0.002, "a_is"), (0.004, "card_is")])
def test_design_sigma_takes_the_larger_is_term(table, card, larger):
    changed = {name: dict(values) for name, values in table.items()}
    changed["w3p40"]["sigma_is"] = card
    terms = bipolar.dvbe_sigma_terms("w3p40", table=changed)
    assert max(terms["card_is"], terms["a_is"]) == terms[larger]
    assert bipolar.sigma_dvbe_design("w3p40", table=changed) == pytest.approx(math.hypot(terms[larger], terms["card_bf"]))
    assert bipolar.sigma_dvbe_kit("w3p40", table=changed) == pytest.approx(math.hypot(terms["card_is"], terms["card_bf"]))


def test_dvbe_is_near_ideal(table):
    # 1.0009 * VT ln 8 = 53.88 mV, and the beta term of Eq. 28.2 adds a tenth of a millivolt or so
    ideal = 1.0009 * bipolar.thermal_voltage(27) * math.log(8)
    assert bipolar.dvbe_eq28_2("w3p40", 1e-6, 27, table) == pytest.approx(ideal + 0.1e-3, abs=0.1e-3)
    assert bipolar.beta("w3p40", 1e-6, 27, table) > bipolar.beta("w3p40", 1e-6 / 8, 27, table)


def test_ptat_slope_is_shallower_by_vt_over_t(table):
    difference = bipolar.slope_ptat("w3p40", 1e-6, table=table) - bipolar.slope_fit("w3p40", 1e-6, table=table)
    assert difference == pytest.approx(bipolar.thermal_voltage(27) / 300.15, rel=0.1)


def test_veb_needs_a_positive_current(table):
    with pytest.raises(ValueError, match="not positive"):
        bipolar.veb("w3p40", 0, 27, table)


def test_unknown_unit(table):
    with pytest.raises(KeyError):
        bipolar.veb("nokit", 1e-6, 27, table)


@pytest.mark.parametrize("unit, current, accepted", [
    ("w0p68", 0.7e-6, False), ("w0p68", 0.6e-6, True),
    ("w3p40", 6.5e-6, False), ("w3p40", 6.3e-6, True),
    ("w3p40", 110e-9, False), ("w0p68", 110e-9, False),
    ("w3p40", 120e-9, True), ("w0p68", 0.64e-6, True),
])
def test_ptat_window(unit, current, accepted):
    if accepted:
        assert bipolar.check_window(unit, current) == current
    else:
        with pytest.raises(bipolar.WindowError, match="outside its window"):
            bipolar.check_window(unit, current)


def test_window_of_unknown_unit():
    with pytest.raises(bipolar.WindowError, match="unknown unit"):
        bipolar.check_window("nokit", 1e-6)
