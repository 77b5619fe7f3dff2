import argparse
import sys
import tomllib
from pathlib import Path

from ourgauge import benches, kit, schematic


def read_spec(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"ourgauge: no specification at {path}")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SystemExit(f"ourgauge: {path} is not valid TOML: {error}") from None
    if spec.get("kit") != "sky130":
        raise SystemExit(f"ourgauge: {path}: kit = {spec.get('kit')!r}, and only sky130 is supported")
    units = spec.get("pnp", {}).get("units")
    if not units or not set(units) <= set(kit.UNITS):
        raise SystemExit(f"ourgauge: {path}: pnp.units = {units!r}, expected some of {', '.join(kit.UNITS)}")
    return spec


def build(args):
    read_spec(args.spec)
    out = Path(args.out)
    written = schematic.write(out)
    try:
        written += benches.write(out / "benches")
    except kit.KitError as error:
        raise SystemExit(f"ourgauge: {error}") from None
    for path in written:
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ourgauge")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the schematics and benches of a specification")
    command.add_argument("spec")
    command.add_argument("--out", default="build/design")
    command.set_defaults(run=build)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
