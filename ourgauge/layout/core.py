"""og_core's devices as the kit's Magic generators draw them, one cell for each distinct size."""

import argparse
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

from ourgauge import core, resistor
from ourgauge.layout import DBU, read_gds

MOS = {"pfet": "sky130_fd_pr__pfet_g5v0d10v5", "nfet": "sky130_fd_pr__nfet_g5v0d10v5"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
DRAW_SCRIPT = "core_devices.tcl"
CHECK_SCRIPT = "core_checks.tcl"
DRC_TABLE = "core_drc.tsv"
MOS_MIN_W = 0.42

# an inner source or drain strip lies half a finger and about 1 um from the ring's contacts, within the 15 um of
# LU.2 and LU.3, while a single finger has its strips beside the ring and may be of any width
FINGER_LIMIT = 27.0
# margins of the 5 V cells around their gates, measured on the generator's cells
FINGER_PITCH = 0.29
RING_X = 2.1
RING_Y = 2.8
# the generator clamps a larger plate to its wmax and lmax, so a larger cap is drawn as an array
MIM_SIDE = 30.0


class LayoutError(Exception):
    pass


@dataclasses.dataclass
class Variant:
    cell: str
    kind: str
    generator: str
    parameters: dict
    w: float | None = None
    l: float | None = None
    devices: list = dataclasses.field(default_factory=list)

    def expected(self):
        """(model, count, w, l) of the devices that the cell must extract as, with None where the model fixes the size."""
        given = self.parameters
        if self.kind in MOS:
            return self.generator, given["nf"], given["w"], given["l"]
        if self.kind == "res_high_po":
            return self.generator, 1, None, given["l"]
        if self.kind == "cap_mim_m3_1":
            return self.generator, given["nx"] * given["ny"], given["w"], given["l"]
        return self.generator, 1, None, None


def _tag(value):
    return f"{value:g}".replace(".", "p")


def fold(w, l):
    """(fingers, finger width) of the squarest cell whose every finger keeps its strips in reach of the ring."""
    best = None
    for fingers in range(1, 65):
        finger = round(w / fingers, 2)
        if finger < MOS_MIN_W:
            break
        if abs(finger * fingers - w) > 1e-3 * w or (fingers > 1 and finger > FINGER_LIMIT):
            continue
        width, height = fingers * (l + FINGER_PITCH) + RING_X, finger + RING_Y
        aspect = max(width, height) / min(width, height)
        if best is None or aspect < best[0] - 1e-9:
            best = (aspect, fingers, finger)
    if best is None:
        raise LayoutError(f"no folding of W = {w:g} um keeps its fingers within {FINGER_LIMIT:g} um")
    return best[1], best[2]


def split(w, l):
    """(columns, rows, unit w, unit l) of a MIM array within the generator's largest plate."""
    columns, rows = math.ceil(w / MIM_SIDE - 1e-9), math.ceil(l / MIM_SIDE - 1e-9)
    unit_w, unit_l = round(w / columns, 2), round(l / rows, 2)
    if abs(unit_w * columns * unit_l * rows - w * l) > 1e-3 * w * l:
        raise LayoutError(f"a {w:g} x {l:g} um MIM does not split into {columns} x {rows} plates on the 10 nm grid")
    return columns, rows, unit_w, unit_l


def _variant(design, device):
    kind, w, l = device["kind"], device.get("w"), device.get("l")
    if kind in MOS:
        fingers, finger = fold(w, l)
        return Variant(f"og_dev_{kind}_w{_tag(w)}_l{_tag(l)}", kind, MOS[kind],
                       {"w": finger, "l": l, "nf": fingers, "guard": 1}, w, l)
    if kind == "res_high_po":
        if w not in resistor.WIDTHS:
            raise LayoutError(f"{device['name']}: res_high_po comes in {', '.join(map(str, resistor.WIDTHS))} um, not {w:g}")
        generator = "sky130_fd_pr__res_high_po_" + f"{w:.2f}".replace(".", "p")
        return Variant(f"og_dev_res_w{_tag(w)}_l{_tag(l)}", kind, generator, {"w": w, "l": l, "guard": 1}, w, l)
    if kind == "cap_mim_m3_1":
        columns, rows, unit_w, unit_l = split(w, l)
        return Variant(f"og_dev_mim_w{_tag(w)}_l{_tag(l)}", kind, MIM,
                       {"w": unit_w, "l": unit_l, "nx": columns, "ny": rows}, w, l)
    if kind == "pnp":
        # the unit that devices.tcl draws for the arrays, under the same name
        return Variant(f"og_dev_{design['unit']}", kind, "sky130_fd_pr__" + device["model"], {})
    raise LayoutError(f"{device['name']}: no generator draws a {kind}")


def variants(design):
    """The distinct devices of og_core, in the order of its device table, each with the devices it stands for."""
    found = {}
    for device in core.devices(design):
        # the 8:1 array is its own cell, placed by ourgauge.layout.pnp8
        if device["kind"].startswith("og_pnp8_"):
            continue
        key = (device["kind"], device.get("w"), device.get("l"), device.get("model"))
        if key not in found:
            found[key] = _variant(design, device)
        found[key].devices.append(device["name"])
    return list(found.values())


# magic scripts

def _words(parameters):
    return " ".join(f"{key} {value:g}" for key, value in parameters.items())


def draw_script(found, command):
    generators = sorted({variant.generator for variant in found})
    lines = [
        f"# generated by {command}; edit ourgauge/layout/core.py instead",
        f"# run in its folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc {DRAW_SCRIPT}",
        "",
        "proc fail {message} {",
        "    puts stderr $message",
        "    exit 1",
        "}",
        "",
        "# a generator's check clamps a size it refuses and gencell only prints a drawing error, so both are tested here",
        "proc draw {cell device parameters} {",
        "    set checked [sky130::${device}_check [dict merge [sky130::${device}_defaults] $parameters]]",
        "    dict for {key value} $parameters {",
        "        if {[dict get $checked $key] != $value} {",
        '            fail "$cell: $device takes $key [dict get $checked $key], not $value"',
        "        }",
        "    }",
        "    file delete -force $cell.gds",
        "    load $cell",
        "    box 0 0 0 0",
        "    if {[catch {magic::gencell sky130::$device device {*}$parameters} message]} {",
        '        fail "$cell: gencell $device failed: $message"',
        "    }",
        "    select top cell",
        "    lassign [box values] left bottom right top",
        "    if {$right <= $left || $top <= $bottom} {",
        '        fail "$cell: $device drew nothing"',
        "    }",
        "    gds write $cell.gds",
        "    if {![file exists $cell.gds]} {",
        '        fail "$cell: no gds written"',
        "    }",
        '    puts "drew $cell: $device $parameters"',
        "}",
        "",
        "# parameters each generator takes",
        f"foreach device {{{' '.join(generators)}}} {{",
        '    puts "defaults $device: [sky130::${device}_defaults]"',
        "}",
        "",
    ]
    for variant in found:
        lines.append(f"draw {variant.cell} {variant.generator} {{{_words(variant.parameters)}}}")
    lines += ["", "quit -noprompt", ""]
    return "\n".join(lines)


def check_script(found, command):
    cells = " ".join(variant.cell for variant in found)
    return "\n".join([
        f"# generated by {command}; edit ourgauge/layout/core.py instead",
        f"# run after {DRAW_SCRIPT} in the same folder",
        "",
        f"set cells {{{cells}}}",
        "foreach cell $cells {",
        "    gds read $cell.gds",
        "}",
        "",
        "# extraction comes before the rule check because Magic 8.3 drops resistors and nfets from an extraction",
        "# that follows a gds write or a drc(full) check in the same session",
        "foreach cell $cells {",
        "    load $cell",
        "    extract all",
        "    ext2spice lvs",
        "    ext2spice",
        "}",
        "",
        "# full rules as sign-off runs them",
        "drc euclidean on",
        "drc style drc(full)",
        f"set table [open {DRC_TABLE} w]",
        "foreach cell $cells {",
        "    load $cell",
        "    select top cell",
        "    box grow center 10um",
        "    drc check",
        "    drc catchup",
        "    set count 0",
        "    foreach {why boxes} [drc listall why] {",
        "        incr count [llength $boxes]",
        '        puts "drc $cell: [llength $boxes] x $why"',
        "    }",
        '    puts $table "$cell\\t$count"',
        "}",
        "close $table",
        "",
        "quit -noprompt",
        "",
    ])


def write_scripts(found, folder, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in ((DRAW_SCRIPT, draw_script(found, command)), (CHECK_SCRIPT, check_script(found, command))):
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written


# results

def cell_box(path, cell):
    layout = read_gds(path, LayoutError)
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != cell:
        raise LayoutError(f"{path}: top cells {', '.join(top.name for top in tops) or 'none'}, expected {cell} alone")
    box = tops[0].bbox()
    if box.empty():
        raise LayoutError(f"{path}: {cell} is empty")
    return box


def area(design, device_folder):
    """Summed bounding-box area in um2 of every device's cell, and each variant's cell size (w, h) in um."""
    cells, total = {}, 0.0
    for variant in variants(design):
        box = cell_box(Path(device_folder) / f"{variant.cell}.gds", variant.cell)
        size = (box.width() * DBU, box.height() * DBU)
        cells[variant.cell] = size
        total += size[0] * size[1] * len(variant.devices)
    return {"total_um2": total, "cells": cells}


def drc_counts(folder):
    path = Path(folder) / DRC_TABLE
    if not path.is_file():
        raise LayoutError(f"{path}: no drc table; run {CHECK_SCRIPT} first")
    counts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("\t")
        if len(words) != 2 or not words[1].isdigit():
            raise LayoutError(f"{path}: line {number} is not a cell and a count")
        counts[words[0]] = int(words[1])
    return counts


def extracted(folder, cell):
    """(model, {parameter: value}) of every device that Magic extracted from a variant's cell."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise LayoutError(f"{path}: no extracted netlist; run {CHECK_SCRIPT} first")
    text = path.read_text(errors="replace")
    subcircuits = set(re.findall(r"(?m)^\.subckt\s+(\S+)", text))
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XQCRMxqcrm":
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__") and word not in subcircuits), None)
        if model:
            try:
                values = {key: float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
            except ValueError:
                raise LayoutError(f"{path}: can't read the sizes in {line!r}") from None
            found.append((model, values))
    return found


# command line

def _design(path):
    if not path:
        return core.size()
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LayoutError(f"{path}: can't be read as og_core's table: {error}") from None


def devices_command(args):
    found = variants(_design(args.design))
    command = f"python3 -m ourgauge.layout.core devices {Path(args.folder).as_posix()}"
    for path in write_scripts(found, args.folder, command):
        print(f"wrote {path}")
    return 0


def area_command(args):
    design = _design(args.design)
    found = area(design, args.folder)
    for variant in variants(design):
        width, height = found["cells"][variant.cell]
        print(f"{variant.cell:28} {len(variant.devices):3} x {width:8.2f} x {height:7.2f} um  {_words(variant.parameters)}")
    print(f"cells {found['total_um2']:.0f} um2 for {core.area(design):.0f} um2 of gates and bodies")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ourgauge.layout.core")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, text in (("devices", devices_command, f"write {DRAW_SCRIPT} and {CHECK_SCRIPT} into FOLDER"),
                            ("area", area_command, "print the cell of each variant drawn in FOLDER and their summed area")):
        command = commands.add_parser(name, help=text)
        command.add_argument("folder")
        command.add_argument("--design", help="og_core.json as the build writes it; by default the tool sizes og_core")
        command.set_defaults(run=run)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (LayoutError, core.CoreError) as error:
        print(f"layout.core: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
