import argparse
import json
import sys
from pathlib import Path

from ourgauge import benches, bipolar, core, kit, mos, resistor, schematic, spec

CURRENT = 1e-6


def pnp_figures(units, celsius=27):
    """Hand figures of each unit at 1 uA, as the main job prints and records them."""
    found = {}
    for unit in units:
        low, high = bipolar.window(unit)
        derate_low, derate_high = kit.DERATE
        found[unit] = {
            "veb_v": bipolar.veb(unit, CURRENT, celsius),
            "slope_constant_v_per_k": bipolar.slope_constant(unit, CURRENT, celsius),
            "slope_fit_v_per_k": bipolar.slope_fit(unit, CURRENT),
            "slope_ptat_v_per_k": bipolar.slope_ptat(unit, CURRENT),
            "beta": bipolar.beta(unit, CURRENT, celsius),
            "dvbe_v": bipolar.dvbe(unit, CURRENT, celsius),
            "dvbe_eq28_2_v": bipolar.dvbe_eq28_2(unit, CURRENT, celsius),
            "sigma_is": bipolar.sigma_is(unit),
            "sigma_dvbe_is_v": bipolar.sigma_dvbe(unit, celsius),
            "sigma_dvbe_kit_v": bipolar.sigma_dvbe_kit(unit, CURRENT, celsius),
            "sigma_dvbe_design_v": bipolar.sigma_dvbe_design(unit, CURRENT, celsius),
            "window_a": [low, high],
            "derated_window_a": [derate_low * low, derate_high * high],
        }
    return {unit: {key: [float(f"{each:.6g}") for each in value] if isinstance(value, list) else float(f"{value:.6g}")
                   for key, value in figures.items()} for unit, figures in found.items()}


def show(figures):
    rows = [f"{'unit':6} {'VEB/V':>8} {'dVEB/dT mV/K':>13} {'fit':>7} {'PTAT':>7} {'dVBE/mV':>8} {'kit sigma':>9} {'design':>7} {'window/uA':>14}"]
    for unit, each in figures.items():
        low, high = each["window_a"]
        rows.append(f"{unit:6} {each['veb_v']:8.4f} {each['slope_constant_v_per_k'] * 1e3:13.3f} "
                    f"{each['slope_fit_v_per_k'] * 1e3:7.3f} {each['slope_ptat_v_per_k'] * 1e3:7.3f} "
                    f"{each['dvbe_v'] * 1e3:8.2f} {each['sigma_dvbe_kit_v'] * 1e3:9.4f} {each['sigma_dvbe_design_v'] * 1e3:7.4f} {low * 1e6:6.3g} to {high * 1e6:4.3g}")
    return "\n".join(rows)


def _spec(path):
    try:
        return spec.read(path)
    except spec.SpecError as error:
        raise SystemExit(f"ourgauge: {error}") from None


def sized_core(chosen):
    try:
        return core.size(chosen.core_unit, chosen.core_current_a, bias_multiple=chosen.bias_multiple)
    except (core.CoreError, mos.MosError, resistor.ResistorError, kit.KitError) as error:
        raise SystemExit(f"ourgauge: og_core: {error}") from None


def show_core(design):
    predicted = design["predicted"]
    counts = design["counts"]
    rows = [f"og_core on {design['unit']} at {design['current_a'] * 1e6:g} uA: R1 {counts['r1_segments']} and R2 "
            f"{counts['r2_segments']} segments of {counts['segment_w']} x {counts['segment_l']} um, "
            f"p = {design['p']}, M1/M2/M3 {design['m1_fingers']}/{design['m2_fingers']}/{design['m3_fingers']} fingers",
            f"  predicted VREF {predicted['vref_v']:.4f} V, drift {predicted['drift_ppm_per_k']:.1f} ppm/K "
            f"(rounding {counts['rounding_ppm']:.2f}), sigma {predicted['sigma_v'] * 1e3:.2f} mV, "
            f"current {predicted['current_tt_a'] * 1e6:.2f} uA at tt and {predicted['current_ff_hot_a'] * 1e6:.2f} uA "
            f"at ff 125 C, device area {predicted['device_area_um2']:.0f} um2, "
            f"cell area with wiring {predicted['area_um2']:.0f} um2",
            f"  worst of {predicted['drift_dies']['dies']} dies {predicted['drift_dies']['worst_ppm']:.1f} ppm/K "
            f"(median of {predicted['drift_dies']['sets']} sets), source overdrive {design['source_overdrive']:g} V"]
    least = min(design["headroom"], key=lambda stack: stack["margin"])
    rows.append(f"  least headroom: {least['name']} at {least['corner']} with {least['resistors']} resistors and "
                f"{least['vdd']:.1f} V, {least['margin'] * 1e3:.0f} mV")
    return "\n".join(rows)


def core_views(design, out, command):
    record = out / "og_core.json"
    record.write_text(json.dumps(core.record(design, command), indent=2) + "\n")
    sheet = out / "og_core.sch"
    sheet.write_text(schematic.cell_text("og_core", core.PORTS, core.schematic_devices(design),
                                         f"og_core, bandgap core on {design['unit']}"))
    return [record, sheet, *benches.write_core(out / "benches", design)]


def size(args):
    chosen = _spec(args.spec)
    design = sized_core(chosen)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    record = out / "og_core.json"
    record.write_text(json.dumps(core.record(design, "python3 -m ourgauge size " + Path(args.spec).as_posix()), indent=2) + "\n")
    print(f"wrote {record}")
    print(show_core(design))
    return 0


def build(args):
    chosen = _spec(args.spec)
    out = Path(args.out)
    command = "python3 -m ourgauge build " + Path(args.spec).as_posix()
    written = schematic.write(out)
    try:
        written += benches.write(out / "benches")
        figures = pnp_figures(chosen.units)
    except kit.KitError as error:
        raise SystemExit(f"ourgauge: {error}") from None
    design = sized_core(chosen)
    written += core_views(design, out, command)
    record = out / "og_pnp8.json"
    record.write_text(json.dumps({"generated_by": command,
                                  "current_a": CURRENT, "temp_c": 27, "units": figures}, indent=2) + "\n")
    written.append(record)
    for path in written:
        print(f"wrote {path}")
    print(f"og_pnp8 units at {CURRENT * 1e6:g} uA and 27 C")
    print(show(figures))
    print(show_core(design))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ourgauge")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("size", help="size og_core and write its table of sizes and predicted figures")
    command.add_argument("spec")
    command.add_argument("--out", default="design")
    command.set_defaults(run=size)
    command = commands.add_parser("build", help="write the schematics, benches and hand figures of a specification")
    command.add_argument("spec")
    command.add_argument("--out", default="build/design")
    command.set_defaults(run=build)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
