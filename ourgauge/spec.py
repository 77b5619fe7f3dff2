import dataclasses
import decimal
import re
import tomllib
from pathlib import Path

from ourgauge import bipolar, kit


class SpecError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    vdd_v: float
    temp_low_c: float
    temp_high_c: float
    load_ohm: float
    load_f: float
    drift_ppm_per_k: float
    sigma_v: float
    samples: int
    current_a: float
    swing_low_v: float
    swing_high_v: float
    psrr_db: float
    psrr_hz: float
    area_um2: float
    area_stretch_um2: float
    units: tuple
    core_unit: str
    core_current_a: float
    bias_multiple: int


@dataclasses.dataclass(frozen=True)
class Range:
    field: str
    # None for a bare integer
    unit: str | None
    # an end is a number in the base unit, or (key, offset) to follow another value
    low: float | tuple
    high: float | tuple

    def ends(self, values):
        return tuple(values[end[0]] + end[1] if isinstance(end, tuple) else end for end in (self.low, self.high))


# inclusive, in the order they are checked
RANGES = {
    "supply.vdd": Range("vdd_v", "V", 3.0, 3.6),
    "temperature.low": Range("temp_low_c", "C", -55.0, 0.0),
    "temperature.high": Range("temp_high_c", "C", 85.0, 150.0),
    "load.resistance": Range("load_ohm", "Ohm", 1e3, 1e6),
    "load.capacitance": Range("load_f", "F", 0.0, 1e-9),
    "limits.drift": Range("drift_ppm_per_k", "ppm/K", 1.0, 200.0),
    "limits.sigma": Range("sigma_v", "V", 0.1e-3, 100e-3),
    "limits.samples": Range("samples", None, 10, 1000),
    "limits.current": Range("current_a", "A", 1e-6, 1000e-6),
    "limits.swing_low": Range("swing_low_v", "V", 0.0, 1.0),
    "limits.swing_high": Range("swing_high_v", "V", ("supply.vdd", -1.0), ("supply.vdd", 0.0)),
    "limits.psrr": Range("psrr_db", "dB", 0.0, 120.0),
    "limits.psrr_frequency": Range("psrr_hz", "Hz", 10.0, 1e6),
    "limits.area": Range("area_um2", "um2", 100.0, 1e6),
    "limits.area_stretch": Range("area_stretch_um2", "um2", 100.0, ("limits.area", 0.0)),
}

CORE_RANGES = {
    "core.current": Range("core_current_a", "A", 50e-9, 10e-6),
    "core.bias_multiple": Range("bias_multiple", None, 1, 8),
}
TABLES = ("supply", "temperature", "load", "limits", "pnp", "core")
KEYS = ("name", "kit", *RANGES, "pnp.units", "core.unit", *CORE_RANGES)

PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "\u00b5": -6, "\u03bc": -6, "m": -3, "k": 3, "M": 6}
SCALED = ("V", "A", "Ohm", "F", "Hz")
QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*")


def quantity(text, unit):
    """The value of a "number unit" string in the base unit, so "20 pF" with unit F gives 2e-11."""
    match = QUANTITY.fullmatch(text)
    if not match:
        raise SpecError(f"{text!r} is not a number with a unit")
    number, written = match.groups()
    prefix = written.removesuffix(unit)
    if written == unit:
        exponent = 0
    elif unit in SCALED and written.endswith(unit) and prefix in PREFIXES:
        exponent = PREFIXES[prefix]
    else:
        raise SpecError(f"{text!r} is not in {unit}")

    # decimal scaling keeps "20 pF" equal to the literal 20e-12, and an absurd exponent becomes inf, not a trap
    return float(decimal.Decimal(number).scaleb(exponent, decimal.Context(traps=[])))


def _flatten(document, path):
    values = {}
    for key, value in document.items():
        if key in TABLES:
            if not isinstance(value, dict):
                raise SpecError(f"{path}: {key} = {value!r} must be a table")
            values.update((f"{key}.{inner}", item) for inner, item in value.items())
        else:
            values[key] = value
    for key in values:
        if key not in KEYS:
            raise SpecError(f"{path}: {key} is not a known key")
    return values


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"no specification at {path}")
    try:
        document = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path} is not valid TOML: {error}") from None
    values = _flatten(document, path)

    def value(key):
        if key not in values:
            raise SpecError(f"{path}: {key} is missing")
        return values[key]

    # identity and units
    name = value("name")
    if not isinstance(name, str) or not re.fullmatch(r"og_[a-z0-9_]+", name):
        raise SpecError(f"{path}: name = {name!r} is not a cell name with the prefix og_")
    if value("kit") != "sky130":
        raise SpecError(f"{path}: kit = {values['kit']!r}, and only sky130 is supported")
    units = value("pnp.units")
    if (not isinstance(units, list) or not units or not all(isinstance(unit, str) for unit in units)
            or not set(units) <= set(kit.UNITS) or len(set(units)) != len(units)):
        raise SpecError(f"{path}: pnp.units = {units!r}, expected some of {', '.join(kit.UNITS)}")

    core_unit = value("core.unit")
    if core_unit not in units:
        raise SpecError(f"{path}: core.unit = {core_unit!r} is not one of pnp.units ({', '.join(units)})")

    # quantities
    found = {}
    for key, limit in (RANGES | CORE_RANGES).items():
        written = value(key)
        if limit.unit is None:
            if not isinstance(written, int) or isinstance(written, bool):
                raise SpecError(f"{path}: {key} = {written!r} is not an integer")
            number = written
        elif not isinstance(written, str):
            raise SpecError(f"{path}: {key} = {written!r} must be a string with its unit in {limit.unit}")
        else:
            try:
                number = quantity(written, limit.unit)
            except SpecError as error:
                raise SpecError(f"{path}: {key} = {error}") from None
        low, high = limit.ends(found)
        if not low <= number <= high:
            raise SpecError(f"{path}: {key} = {written!r} is outside {low:g} to {high:g} {limit.unit or ''}".rstrip())
        found[key] = number

    try:
        bipolar.check_window(core_unit, found["core.current"])
    except bipolar.WindowError as error:
        raise SpecError(f"{path}: core.current = {values['core.current']!r}: {error}") from None
    return Spec(name=name, kit="sky130", units=tuple(units), core_unit=core_unit,
                **{limit.field: found[key] for key, limit in (RANGES | CORE_RANGES).items()})
