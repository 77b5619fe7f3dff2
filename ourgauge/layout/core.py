"""og_core's layout: six blocks of kit devices in two rows, joined by one routing channel between the rows."""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from ourgauge import core
from ourgauge.layout import DBU, read_gds
from ourgauge.layout import core_comp, core_nload, core_pair, core_pnp, core_res, core_sources, draw

# the upper row hangs from the channel's top edge, the lower row (mirrored) from its bottom edge
UPPER = (core_sources, core_pair, core_pnp)
LOWER = (core_nload, core_res, core_comp)
PORTS = ("VDD", "VSS", "VREF", "IBIAS")
GAP = 3000
TRACK = 1000
TRACK_WIDTH = 400
MARGIN = 1000
# a stub from above and one from below must not meet when closer than this in x
CLEAR = draw.PIN_WIDTH + 400
# steps of the lower row, in dbu, tried in turn until the tracks can be ordered
SHIFT = 500
SHIFTS = 20


class LayoutError(Exception):
    pass


def devices(design):
    """Every generator call of every block, once."""
    found = {}
    for module in UPPER + LOWER:
        for name, generator, parameters in module.devices(design):
            found.setdefault(name, (name, generator, parameters))
    return list(found.values())


def _order(pins):
    """Tracks from the top of the channel down, so that no stub from above crosses one from below on met2."""
    nets = sorted({net for net, _, _ in pins}, key=lambda net: min(x for n, x, _ in pins if n == net))
    above = {net: set() for net in nets}
    for net, x, side in pins:
        if side != "upper":
            continue
        for other, x2, side2 in pins:
            if side2 == "lower" and other != net and abs(x - x2) < CLEAR:
                above[net].add(other)
    ordered, placed = [], set()
    while len(ordered) < len(nets):
        ready = [net for net in nets if net not in placed
                 and not any(net in above[other] for other in nets if other not in placed)]
        if not ready:
            left = [net for net in nets if net not in placed]
            raise LayoutError(f"the channel can't order the tracks of {', '.join(left)}: stubs from both rows meet")
        ordered.append(ready[0])
        placed.add(ready[0])
    return ordered


def assemble(layout, design):
    top = layout.create_cell("og_core")
    upper = [module.build(layout, design) for module in UPPER]
    lower = [module.build(layout, design) for module in LOWER]

    # rows, left to right; the lower row steps right until no stub from above meets two from below in a cycle
    for shift in range(0, SHIFTS * SHIFT, SHIFT):
        pins = []
        placed = []
        for row, blocks in (("upper", upper), ("lower", lower)):
            x = shift if row == "lower" else 0
            for block in blocks:
                box = block.cell.bbox()
                offset = x - box.left
                placed.append((row, block, offset))
                pins += [(net, offset + pin_x, row) for net, pin_x in block.pins]
                x += box.width() + GAP
        try:
            tracks = _order(pins)
        except LayoutError as error:
            failed = error
            continue
        break
    else:
        raise failed

    # nets leaving one block only are an open wire, unless they are ports
    for net in {net for net, _, _ in pins}:
        count = len({id(block) for row, block, offset in placed for n, _ in block.pins if n == net})
        if count < 2 and net not in PORTS:
            raise LayoutError(f"net {net} leaves only one block")

    height = 2 * MARGIN + len(tracks) * TRACK
    level = {net: height - MARGIN - TRACK // 2 - index * TRACK for index, net in enumerate(tracks)}
    for row, block, offset in placed:
        if row == "upper":
            trans = db.Trans(db.Vector(offset, height))
        else:
            trans = db.Trans(db.Trans.M0, db.Vector(offset, 0))
        top.insert(db.CellInstArray(block.cell.cell_index(), trans))

    # stubs down or up to their track, and the tracks
    for net, x, row in pins:
        y = level[net]
        if row == "upper":
            draw.box(top, "met2", x - draw.PIN_WIDTH // 2, y, x + draw.PIN_WIDTH // 2, height)
        else:
            draw.box(top, "met2", x - draw.PIN_WIDTH // 2, 0, x + draw.PIN_WIDTH // 2, y)
        draw.via(top, x, y, "met2", "met3")
    for net in tracks:
        xs = [x for n, x, _ in pins if n == net]
        y = level[net]
        left, right = min(xs), max(xs)
        if net in PORTS:
            right = max(right, left + 4000)
        draw.wire(top, "met3", left, y, right, y, TRACK_WIDTH)
        if net in PORTS:
            draw.label(top, "met3", net, db.Box(right - 2000, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2))
    return top


def build(design, device_folder, array_gds, output):
    entries = devices(design)
    layout = draw.draw_devices(entries, device_folder)
    array = read_gds(array_gds, LayoutError)
    name = f"og_pnp8_{design['unit']}"
    if array.cell(name) is None:
        raise LayoutError(f"{array_gds}: holds no cell {name}")
    layout.read(str(array_gds))
    top = assemble(layout, design)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(output), options)
    return top.bbox()


def _design(path):
    if not path:
        return core.size()
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise LayoutError(f"{path}: can't be read as og_core's table: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ourgauge.layout.core")
    parser.add_argument("devices", help="folder for the device cells that Magic draws")
    parser.add_argument("arrays", help="folder holding og_pnp8_UNIT.gds")
    parser.add_argument("output")
    parser.add_argument("--design", help="og_core.json as the build writes it; by default the tool sizes og_core")
    args = parser.parse_args(argv)
    try:
        design = _design(args.design)
        box = build(design, args.devices, Path(args.arrays) / f"og_pnp8_{design['unit']}.gds", args.output)
    except (LayoutError, draw.DrawError, core.CoreError) as error:
        print(f"layout.core: {error}", file=sys.stderr)
        return 1
    print(f"og_core: {box.width() * DBU:.2f} x {box.height() * DBU:.2f} um, {box.width() * box.height() * DBU * DBU:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
