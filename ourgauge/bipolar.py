"""Diode-connected substrate PNP units: VEB, beta, dVBE of the 8:1 array and its random error."""

import math

from ourgauge import kit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
# Pelgrom coefficient of IS for units whose card carries too little mismatch, in %*um
A_IS = 1.0


class WindowError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def _card(unit, table=None):
    cards = table or kit.read_table()
    if unit not in cards:
        raise KeyError(f"no card for unit {unit!r}")
    return cards[unit]


def _at(card, celsius):
    """The card's parameters moved to a temperature, as ngspice's level-1 model does."""
    t, tnom = celsius + KELVIN, card["tnom"] + KELVIN
    vt = thermal_voltage(celsius)
    ratio = t / tnom
    factlog = (ratio - 1) * card["eg"] / vt + card["xti"] * math.log(ratio)
    bfactor = math.exp(card["xtb"] * math.log(ratio))
    dt = t - tnom
    return {
        "vt": vt,
        "is": card["is"] * math.exp(factlog),
        "bf": card["bf"] * bfactor,
        "ise": card["ise"] * math.exp(factlog / card["ne"]) / bfactor,
        "nf": card["nf"] * (1 + card["tnf1"] * dt + card["tnf2"] * dt * dt),
        "ne": card["ne"],
        "ikf": card["ikf"] * (1 + card["tikf1"] * dt),
        "var": card["var"],
        "re": card["re"],
        "rb": card["rb"],
    }


def _currents(p, vbe):
    """Collector and base current at an inner base-emitter voltage, collector tied to base."""
    ibe = p["is"] * (math.exp(vbe / (p["nf"] * p["vt"])) - 1)
    q1 = 1 / (1 - vbe / p["var"])
    q2 = ibe / p["ikf"]
    qb = q1 / 2 * (1 + math.sqrt(1 + 4 * q2))
    ib = ibe / p["bf"] + p["ise"] * (math.exp(vbe / (p["ne"] * p["vt"])) - 1)
    return ibe / qb, ib


def operating_point(unit, current, celsius, table=None):
    """VEB and beta of one diode-connected unit fed with an emitter current."""
    if current <= 0:
        raise ValueError(f"emitter current {current} A is not positive")
    p = _at(_card(unit, table), celsius)
    low, high = 0.0, 1.5
    # 64 halvings of 1.5 V reach the spacing of adjacent floats near 0.7 V, where the bisection stops moving
    for _ in range(64):
        middle = (low + high) / 2
        collector, base = _currents(p, middle)
        if collector + base < current:
            low = middle
        else:
            high = middle
    collector, base = _currents(p, low)
    return low + p["re"] * current + p["rb"] * base, collector / base


def veb(unit, current, celsius, table=None):
    return operating_point(unit, current, celsius, table)[0]


def beta(unit, current, celsius, table=None):
    return operating_point(unit, current, celsius, table)[1]


def dvbe(unit, current, celsius, table=None):
    """dVBE of one unit at current against eight at the same total, from the full model."""
    return veb(unit, current, celsius, table) - veb(unit, current / 8, celsius, table)


def dvbe_eq28_2(unit, current, celsius, table=None):
    """nVT ln 8 with the beta term of Bipolar Transistors and Diodes, Eq. 28.2."""
    card = _card(unit, table)
    p = _at(card, celsius)
    one, eight = beta(unit, current, celsius, table), beta(unit, current / 8, celsius, table)
    return p["nf"] * p["vt"] * math.log(8) + p["vt"] * math.log((1 + 1 / eight) / (1 + 1 / one))


def sigma_is(unit, table=None):
    """Relative sigma of one unit's IS: the card's own term or A_IS over the emitter side, whichever is larger."""
    return max(_card(unit, table)["sigma_is"], A_IS / 100 / kit.UNITS[unit].emitter_um)


def sigma_dvbe(unit, celsius=27, table=None):
    """Bipolar Transistors and Diodes, Eq. 28.3, for a 1:8 array, with the larger IS term."""
    card = _card(unit, table)
    return card["nf"] * thermal_voltage(celsius) * sigma_is(unit, table) * math.sqrt(1 + 1 / 8)


# card entries that each mismatch term scales, and the sign, as the kit's cards apply mm_is and mm_bf;
# the card's vaf term drops out with the collector on the base
TERMS = {
    "card_is": {"is": 1, "xti": 1},
    "card_bf": {"bf": 1, "ise": -1},
    "a_is": {"is": 1},
}


def _scaled(unit, table, entries, change):
    cards = dict(table or kit.read_table())
    card = dict(_card(unit, cards))
    for key, sign in entries.items():
        card[key] *= 1 + sign * change
    cards[unit] = card
    return cards


def veb_sensitivity(unit, term, current, celsius=27, table=None, step=1e-3):
    """dVEB per unit relative change of one mismatch term, at a fixed emitter current."""
    entries = TERMS[term]
    up = veb(unit, current, celsius, _scaled(unit, table, entries, step))
    down = veb(unit, current, celsius, _scaled(unit, table, entries, -step))
    return (up - down) / (2 * step)


def dvbe_sigma_terms(unit, current=1e-6, celsius=27, table=None):
    """sigma(dVBE) of the 1:8 array from each mismatch term alone, each unit at its own current and beta."""
    card = _card(unit, table)
    spread = {"card_is": card["sigma_is"], "card_bf": card["sigma_bf"], "a_is": A_IS / 100 / kit.UNITS[unit].emitter_um}
    found = {}
    for term, sigma in spread.items():
        one = veb_sensitivity(unit, term, current, celsius, table)
        eighth = veb_sensitivity(unit, term, current / 8, celsius, table)
        found[term] = sigma * math.sqrt(one ** 2 + eighth ** 2 / 8)
    return found


def sigma_dvbe_kit(unit, current=1e-6, celsius=27, table=None):
    """The kit's own figure: the card's IS and BF terms in root sum."""
    terms = dvbe_sigma_terms(unit, current, celsius, table)
    return math.hypot(terms["card_is"], terms["card_bf"])


def sigma_dvbe_design(unit, current=1e-6, celsius=27, table=None):
    """The design term: the larger of the card's IS term and A_IS, with the card's BF term in root sum."""
    terms = dvbe_sigma_terms(unit, current, celsius, table)
    return math.hypot(max(terms["card_is"], terms["a_is"]), terms["card_bf"])


def slope_constant(unit, current, celsius=27, table=None):
    """dVEB/dT at constant current, from Eq. 14.3: (VBE - XTI VT - EG) / T."""
    card = _card(unit, table)
    vt = thermal_voltage(celsius)
    return (veb(unit, current, celsius, table) - card["xti"] * vt - card["eg"]) / (celsius + KELVIN)


def _fit(points):
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_v = sum(v for _, v in points) / count
    return sum((t - mean_t) * (v - mean_v) for t, v in points) / sum((t - mean_t) ** 2 for t, _ in points)


def temperatures(low=-40, high=125, step=5):
    return list(range(low, high + 1, step))


def slope_fit(unit, current, low=-40, high=125, table=None):
    """Straight-line slope of VEB over the range at constant current."""
    return _fit([(t, veb(unit, current, t, table)) for t in temperatures(low, high)])


def slope_ptat(unit, current, low=-40, high=125, reference=27, table=None):
    """Straight-line slope of VEB over the range when the current is proportional to absolute temperature."""
    scale = [(t, current * (t + KELVIN) / (reference + KELVIN)) for t in temperatures(low, high)]
    return _fit([(t, veb(unit, value, t, table)) for t, value in scale])


def window(unit):
    """The nominal current window of a unit, inside which every corner's current keeps it PTAT."""
    return kit.UNITS[unit].window


def check_window(unit, current):
    if unit not in kit.UNITS:
        raise WindowError(f"unknown unit {unit!r}")
    low, high = window(unit)
    if not low <= current <= high:
        raise WindowError(f"{unit} at {current * 1e6:.4g} uA is outside its window of "
                          f"{low * 1e6:.4g} to {high * 1e6:.4g} uA")
    return current
