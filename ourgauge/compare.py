"""The tool's predicted VREF, drift and area of og_core against the figures of the last signoff run."""

import argparse
import csv
import json
import sys
from pathlib import Path

VREF_PERCENT = 2.0
DRIFT_PPM = 10.0
AREA_PERCENT = 10.0
AREA_FIGURE = "og_core.area_um2"
CORNER = "tt"


class CompareError(Exception):
    pass


def predicted(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no design table at {path}")
    try:
        figures = json.loads(path.read_text())["predicted"]
        return float(figures["vref_v"]), float(figures["drift_ppm_per_k"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path}: no predicted vref_v and drift_ppm_per_k ({error})") from None


def predicted_area(path):
    try:
        return float(json.loads(Path(path).read_text())["predicted"]["area_um2"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CompareError(f"{path}: no predicted area_um2 ({error})") from None


def measured_area(path):
    """og_core's area as signoff's lvs check gives it in report.json."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no signoff report at {path}")
    try:
        value = json.loads(path.read_text())["figures"][AREA_FIGURE]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CompareError(f"{path}: no figure {AREA_FIGURE} ({error})") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise CompareError(f"{path}: {AREA_FIGURE} = {value!r} is not an area")
    return float(value)


def measured(path, netlist="schematic"):
    """VREF and drift at the typical corner from signoff's values.csv, each row exactly once."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"no signoff values at {path}")
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except csv.Error as error:
        raise CompareError(f"{path}: {error}") from None
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise CompareError(f"{path}: not a signoff values table (row, where, value, netlist)")
    found = {}
    for name in ("vref", "core_drift"):
        hits = [row for row in rows if row["row"] == name and row["where"] == CORNER and row["netlist"] == netlist]
        if len(hits) != 1:
            raise CompareError(f"{path}: {len(hits)} {name} rows at {CORNER} on the {netlist}, expected one")
        try:
            found[name] = float(hits[0]["value"])
        except ValueError:
            raise CompareError(f"{path}: {name} = {hits[0]['value']!r} is not a number") from None
    return found["vref"], found["core_drift"]


def compare(design, values, netlist="schematic", report=None):
    """Lines to print and whether every figure lies within its limit."""
    vref, drift = predicted(design)
    signed_vref, signed_drift = measured(values, netlist)
    vref_off = 100 * (vref - signed_vref) / signed_vref
    drift_off = drift - signed_drift
    passed = abs(vref_off) <= VREF_PERCENT and abs(drift_off) <= DRIFT_PPM
    lines = [
        f"og_core at {CORNER} on the {netlist}: VREF predicted {vref:.4f} V, signoff {signed_vref:.4f} V, "
        f"{vref_off:+.2f} % (limit {VREF_PERCENT:g} %)",
        f"og_core at {CORNER} on the {netlist}: drift predicted {drift:.2f} ppm/K, signoff {signed_drift:.2f} ppm/K, "
        f"{drift_off:+.2f} ppm/K (limit {DRIFT_PPM:g} ppm/K)",
    ]
    if report is not None:
        cells, drawn = predicted_area(design), measured_area(report)
        area_off = 100 * (cells - drawn) / drawn
        lines.append(f"og_core area: predicted {cells:.0f} um2, signoff {drawn:.0f} um2, {area_off:+.1f} % "
                     f"(limit {AREA_PERCENT:g} %)")
        passed = passed and abs(area_off) <= AREA_PERCENT
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ourgauge.compare")
    parser.add_argument("design", help="design/og_core.json")
    parser.add_argument("values", help="build/signoff/og_vref/spec/values.csv")
    parser.add_argument("--netlist", default="schematic", choices=["schematic", "layout"])
    parser.add_argument("--report", help="build/signoff/og_vref/report.json, for og_core's area")
    args = parser.parse_args(argv)
    try:
        lines, passed = compare(args.design, args.values, args.netlist, args.report)
    except CompareError as error:
        print(f"compare: FAIL, {error}")
        return 1
    for line in lines:
        print(line)
    print("compare: pass" if passed else "compare: FAIL, a prediction is outside its limit")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
