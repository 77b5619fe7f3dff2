import dataclasses
import json
import re
import tomllib
from pathlib import Path

import pytest

from ourgauge import spec

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs/sky130_3v3.toml"
CASES = Path(__file__).parent / "cases"
LIMITS = spec.RANGES | spec.CORE_RANGES


def _toml(value):
    if isinstance(value, list):
        return "[" + ", ".join(map(_toml, value)) + "]"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, bool):
        return str(value).lower()
    return repr(value)


def write(folder, changes):
    """The default file with some keys changed, and those set to None left out."""
    document = tomllib.loads(DEFAULT.read_text())
    for key, value in changes.items():
        table, _, inner = key.rpartition(".")
        contents = document.setdefault(table, {}) if table else document
        if value is None:
            del contents[inner]
        else:
            contents[inner] = value

    lines = [f"{key} = {_toml(value)}" for key, value in document.items() if not isinstance(value, dict)]
    for table, contents in document.items():
        if isinstance(contents, dict):
            lines += ["", f"[{table}]"] + [f"{key} = {_toml(value)}" for key, value in contents.items()]
    path = folder / "spec_case.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def written(key, number):
    unit = LIMITS[key].unit
    return number if unit is None else f"{number!r} {unit}"


def defaults():
    figures = spec.read(DEFAULT)
    return {key: getattr(figures, limit.field) for key, limit in LIMITS.items()}


def test_default_figures():
    figures = spec.read(DEFAULT)
    assert (figures.name, figures.kit) == ("og_vref", "sky130")
    assert figures.vdd_v == 3.3
    assert (figures.temp_low_c, figures.temp_high_c) == (-40.0, 125.0)
    assert (figures.load_ohm, figures.load_f) == (10e3, 20e-12)
    assert figures.drift_ppm_per_k == 40.0
    assert figures.sigma_v == 0.010
    assert figures.samples == 40
    assert figures.current_a == 40e-6
    assert (figures.swing_low_v, figures.swing_high_v) == (0.15, 3.15)
    assert (figures.psrr_db, figures.psrr_hz) == (50.0, 1e3)
    assert (figures.area_um2, figures.area_stretch_um2) == (30000.0, 15000.0)
    assert figures.units == ("w3p40", "w0p68")
    assert (figures.core_unit, figures.core_current_a, figures.bias_multiple) == ("w3p40", 1e-6, 1)


def test_ranges_cover_every_field():
    fields = {field.name for field in dataclasses.fields(spec.Spec)}
    assert fields == {limit.field for limit in LIMITS.values()} | {"name", "kit", "units", "core_unit"}


@pytest.mark.parametrize("text, unit, value", [
    ("20 pF", "F", 20e-12),
    ("10 kOhm", "Ohm", 1e4),
    ("0.64 uA", "A", 0.64e-6),
    ("10 mV", "V", 0.010),
    ("-40 C", "C", -40.0),
    ("+125 C", "C", 125.0),
    ("40 ppm/K", "ppm/K", 40.0),
    ("50 dB", "dB", 50.0),
    ("30000 um2", "um2", 30000.0),
    (".5 nA", "A", 0.5e-9),
    ("1 MHz", "Hz", 1e6),
    # m and M
    ("1 mOhm", "Ohm", 1e-3),
    ("1 MOhm", "Ohm", 1e6),
    # the prefix f and the unit F
    ("1 fF", "F", 1e-15),
    ("1 F", "F", 1.0),
    # every spelling of micro
    ("2 uA", "A", 2e-6),
    ("2 \u00b5A", "A", 2e-6),
    ("2 \u03bcA", "A", 2e-6),
    # exponent or prefix, with or without a space
    ("1e3 Hz", "Hz", 1e3),
    ("1 kHz", "Hz", 1e3),
    ("3.3V", "V", 3.3),
    ("3.3 V", "V", 3.3),
])
def test_quantity(text, unit, value):
    assert spec.quantity(text, unit) == value


@pytest.mark.parametrize("text, unit, words", [
    ("3.3 mA", "V", "is not in V"),
    ("3.3", "V", "is not in V"),
    ("3.3 v", "V", "is not in V"),
    ("1 xV", "V", "is not in V"),
    ("1 k", "Ohm", "is not in Ohm"),
    ("1 kC", "C", "is not in C"),
    ("1 mdB", "dB", "is not in dB"),
    ("three V", "V", "is not a number"),
    ("nan V", "V", "is not a number"),
    ("", "V", "is not a number"),
    ("3.3 V V", "V", "is not a number"),
])
def test_quantity_rejects(text, unit, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.quantity(text, unit)


def test_ranges_as_chosen():
    chosen = {
        "supply.vdd": (3.0, 3.6),
        "temperature.low": (-55.0, 0.0),
        "temperature.high": (85.0, 150.0),
        "load.resistance": (1e3, 1e6),
        "load.capacitance": (0.0, 1e-9),
        "limits.drift": (1.0, 200.0),
        "limits.sigma": (0.1e-3, 100e-3),
        "limits.samples": (10, 1000),
        "limits.current": (1e-6, 1000e-6),
        "limits.swing_low": (0.0, 1.0),
        "limits.swing_high": (2.3, 3.3),
        "limits.psrr": (0.0, 120.0),
        "limits.psrr_frequency": (10.0, 1e6),
        "limits.area": (100.0, 1e6),
        "limits.area_stretch": (100.0, 30000.0),
        "core.current": (50e-9, 10e-6),
        "core.bias_multiple": (1, 8),
    }
    assert list(chosen) == list(LIMITS)
    for key, limit in LIMITS.items():
        assert limit.ends(defaults()) == pytest.approx(chosen[key], rel=1e-12, abs=1e-18), key


ENDS = [(key, side) for key in LIMITS for side in ("low", "high")]
# the range of core.current holds every unit's window, so its ends fall to the window check
WINDOWED = ("core.current",)


@pytest.mark.parametrize("key, side", ENDS)
def test_just_past_an_end_fails(tmp_path, key, side):
    limit = LIMITS[key]
    low, high = limit.ends(defaults())
    end, direction = (low, -1) if side == "low" else (high, 1)
    step = 1 if limit.unit is None else 1e-3 * (abs(end) or high - low)
    with pytest.raises(spec.SpecError, match=re.escape(f"{key} = ") + ".* is outside"):
        spec.read(write(tmp_path, {key: written(key, end + direction * step)}))


@pytest.mark.parametrize("key, side", [end for end in ENDS if end[0] not in WINDOWED])
def test_an_end_passes(tmp_path, key, side):
    values = defaults()
    values[key] = LIMITS[key].ends(values)[0 if side == "low" else 1]

    # values that follow this one are moved into their new range
    for other, limit in LIMITS.items():
        if other != key:
            low, high = limit.ends(values)
            values[other] = min(max(values[other], low), high)

    figures = spec.read(write(tmp_path, {other: written(other, number) for other, number in values.items()}))
    assert getattr(figures, LIMITS[key].field) == values[key]


@pytest.mark.parametrize("key, side", [end for end in ENDS if end[0] in WINDOWED])
def test_an_end_reaches_the_window(tmp_path, key, side):
    end = LIMITS[key].ends(defaults())[0 if side == "low" else 1]
    with pytest.raises(spec.SpecError, match=re.escape(f"{key} = {written(key, end)!r}: ") + ".* outside its window"):
        spec.read(write(tmp_path, {key: written(key, end)}))


@pytest.mark.parametrize("unit, current", [
    ("w3p40", "0.12 uA"),
    ("w3p40", "6.4 uA"),
    ("w0p68", "0.12 uA"),
    ("w0p68", "0.6 uA"),
    ("w0p68", "0.64 uA"),
])
def test_inside_the_window_passes(tmp_path, unit, current):
    figures = spec.read(write(tmp_path, {"core.unit": unit, "core.current": current}))
    assert (figures.core_unit, figures.core_current_a) == (unit, spec.quantity(current, "A"))


@pytest.mark.parametrize("unit, current, window", [
    ("w3p40", "0.119 uA", "0.12 to 6.4 uA"),
    ("w3p40", "6.5 uA", "0.12 to 6.4 uA"),
    ("w0p68", "0.119 uA", "0.12 to 0.64 uA"),
    ("w0p68", "0.65 uA", "0.12 to 0.64 uA"),
    ("w0p68", "0.7 uA", "0.12 to 0.64 uA"),
])
def test_outside_the_window_fails(tmp_path, unit, current, window):
    words = f"core.current = {current!r}: {unit} at "
    with pytest.raises(spec.SpecError, match=re.escape(words) + ".* is outside its window of " + re.escape(window)):
        spec.read(write(tmp_path, {"core.unit": unit, "core.current": current}))


@pytest.mark.parametrize("key", spec.KEYS)
def test_missing_key_fails(tmp_path, key):
    with pytest.raises(spec.SpecError, match=re.escape(f"{key} is missing")):
        spec.read(write(tmp_path, {key: None}))


@pytest.mark.parametrize("changes, words", [
    ({"limits.noise": "1 mV"}, "limits.noise is not a known key"),
    ({"owner": "og"}, "owner is not a known key"),
    ({"budget.core": "20 uA"}, "budget is not a known key"),
    ({"supply": "3.3 V"}, "supply = '3.3 V' must be a table"),
    ({"supply.vdd": "3.3 mA"}, "supply.vdd = '3.3 mA' is not in V"),
    ({"load.capacitance": "20 pOhm"}, "load.capacitance = '20 pOhm' is not in F"),
    ({"limits.area": "3 mum2"}, "limits.area = '3 mum2' is not in um2"),
    ({"supply.vdd": "three V"}, "supply.vdd = 'three V' is not a number"),
    ({"limits.psrr_frequency": "1 kHz 2"}, "limits.psrr_frequency = '1 kHz 2' is not a number"),
    ({"supply.vdd": 3.3}, "supply.vdd = 3.3 must be a string"),
    ({"limits.samples": "40"}, "limits.samples = '40' is not an integer"),
    ({"limits.samples": 40.0}, "limits.samples = 40.0 is not an integer"),
    ({"name": "vref"}, "name = 'vref' is not a cell name"),
    ({"kit": "nokit"}, "kit = 'nokit'"),
    ({"pnp.units": []}, "pnp.units = []"),
    ({"pnp.units": ["w3p40", "w3p40"]}, "pnp.units = ['w3p40', 'w3p40']"),
    ({"pnp.units": "w3p40"}, "pnp.units = 'w3p40'"),
    ({"core": "w3p40"}, "core = 'w3p40' must be a table"),
    ({"core": None}, "core.unit is missing"),
    ({"core.size": 1}, "core.size is not a known key"),
    ({"core.unit": "nokit"}, "core.unit = 'nokit' is not one of pnp.units (w3p40, w0p68)"),
    ({"core.unit": "W3P40"}, "core.unit = 'W3P40' is not one of pnp.units"),
    ({"core.unit": ["w3p40"]}, "core.unit = ['w3p40'] is not one of pnp.units"),
    ({"pnp.units": ["w0p68"]}, "core.unit = 'w3p40' is not one of pnp.units (w0p68)"),
    ({"core.current": "1 uV"}, "core.current = '1 uV' is not in A"),
    ({"core.current": "one uA"}, "core.current = 'one uA' is not a number"),
    ({"core.current": 1e-6}, "core.current = 1e-06 must be a string"),
    ({"core.bias_multiple": 1.5}, "core.bias_multiple = 1.5 is not an integer"),
    ({"core.bias_multiple": "1"}, "core.bias_multiple = '1' is not an integer"),
    ({"core.bias_multiple": True}, "core.bias_multiple = True is not an integer"),
])
def test_wrong_value_fails(tmp_path, changes, words):
    with pytest.raises(spec.SpecError, match=re.escape(words)):
        spec.read(write(tmp_path, changes))


@pytest.mark.parametrize("case, words", [
    ("missing.toml", "no specification at"),
    ("spec_garbled.toml", "spec_garbled.toml is not valid TOML"),
    ("spec_nokit.toml", "kit = 'nokit', and only sky130 is supported"),
    ("spec_bad_unit.toml", "pnp.units = ['w3p40', 'w1p00']"),
    ("spec_core_window.toml", "core.current = '0.7 uA': w0p68 at 0.7 uA is outside its window"),
])
def test_bad_files_fail(case, words):
    with pytest.raises(spec.SpecError, match=re.escape(words)):
        spec.read(CASES / case)


def test_core_window_case_is_otherwise_valid(tmp_path):
    path = tmp_path / "spec_case.toml"
    path.write_text((CASES / "spec_core_window.toml").read_text().replace('"0.7 uA"', '"0.6 uA"'))
    assert spec.read(path).core_current_a == 0.6e-6


def test_single_unit_passes(tmp_path):
    figures = spec.read(write(tmp_path, {"pnp.units": ["w0p68"], "core.unit": "w0p68", "core.current": "0.5 uA"}))
    assert (figures.units, figures.core_unit) == (("w0p68",), "w0p68")


def test_default_limits_equal_the_locked_ones():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/og_vref.limits.toml").read_text())["spec"]}
    figures = spec.read(DEFAULT)
    assert rows["drift"]["max"] == figures.drift_ppm_per_k
    assert rows["sigma"]["max"] == pytest.approx(figures.sigma_v * 1e3)
    assert rows["sigma"]["samples"] == figures.samples
    assert rows["current"]["max"] == pytest.approx(figures.current_a * 1e6)
    assert rows["swing_low"]["max"] == figures.swing_low_v
    assert rows["swing_high"]["min"] == figures.swing_high_v
    assert rows["psrr"]["min"] == figures.psrr_db
    assert rows["area"]["max"] == figures.area_um2
    assert rows["area_stretch"]["max"] == figures.area_stretch_um2
