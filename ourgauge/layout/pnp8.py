"""Places and wires the 8:1 PNP array og_pnp8_UNIT from the kit device that Magic drew."""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from ourgauge.kit import UNITS
from ourgauge.layout import read_gds

LI, LI_LABEL, LI_PIN = (67, 20), (67, 5), (67, 16)
MET1, MET1_LABEL = (68, 20), (68, 5)
VIA1 = (68, 44)
MET2, MET2_LABEL, MET2_PIN = (69, 20), (69, 5), (69, 16)
VIA2 = (69, 44)
MET3, MET3_LABEL, MET3_PIN = (70, 20), (70, 5), (70, 16)
TAP = (65, 44)

# via rules in nm: cut, space, enclosure by the metal below and above
VIA1_RULE = (150, 170, 85, 85)
VIA2_RULE = (200, 200, 85, 65)

# Q1 in the centre, Q2 around it, dummies outside; row 0 is the bottom row
ROLES = (
    "DDDDD",
    "D222D",
    "D212D",
    "D222D",
    "DDDDD",
)


class LayoutError(Exception):
    pass


@dataclasses.dataclass
class Unit:
    """Edges of the kit cell's rings and emitter, in nm from the cell's origin."""

    cell: db.Cell
    size: int
    ring: int
    collector_inner: int
    base_outer: int
    base_inner: int
    emitter: db.Box
    emitter_metal: db.Box

    @property
    def pitch(self):
        # the collector rings abut
        return self.size - 2 * self.ring

    @property
    def centre(self):
        return self.emitter.center().x


def _layer(layout, pair):
    return layout.layer(*pair)


def _rings(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return sorted(db.Region(cell.begin_shapes_rec(index)).merged().each(), key=lambda polygon: polygon.bbox().width())


def read_unit(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"kit cell {name} is not in the device gds")
    li = _rings(layout, cell, LI)
    taps = _rings(layout, cell, TAP)
    metal = _rings(layout, cell, MET1)
    if len(li) != 3 or len(taps) != 2 or len(metal) != 1:
        raise LayoutError(f"{name}: expected an emitter and two rings on li1, two tap rings and one emitter plate on met1")
    emitter, base, collector = li
    if base.holes() != 1 or collector.holes() != 1:
        raise LayoutError(f"{name}: the base and collector li1 shapes are not rings")
    size = cell.bbox().width()
    if cell.bbox().height() != size:
        raise LayoutError(f"{name}: the unit is not square")
    hole = db.Polygon(list(collector.each_point_hole(0))).bbox()
    base_hole = db.Polygon(list(base.each_point_hole(0))).bbox()
    return Unit(cell, size, taps[-1].bbox().left, hole.left, base.bbox().left, base_hole.left,
                emitter.bbox(), metal[0].bbox())


def via_array(cell, layout, box, rule, layer):
    """Fills box with cuts, centred, leaving the enclosure of the larger rule on every side."""
    cut, space, below, above = rule
    margin = max(below, above)
    inner = box.enlarged(-margin, -margin)
    if inner.width() < cut or inner.height() < cut:
        raise LayoutError(f"no room for a {cut} nm cut in {box}")
    columns = (inner.width() + space) // (cut + space)
    rows = (inner.height() + space) // (cut + space)
    width = columns * cut + (columns - 1) * space
    height = rows * cut + (rows - 1) * space
    x0 = inner.left + (inner.width() - width) // 2
    y0 = inner.bottom + (inner.height() - height) // 2
    shapes = cell.shapes(_layer(layout, layer))
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (cut + space)
            y = y0 + row * (cut + space)
            shapes.insert(db.Box(x, y, x + cut, y + cut))


def label(cell, layout, text_layer, pin_layer, text, box):
    cell.shapes(_layer(layout, text_layer)).insert(db.Text(text, db.Trans(box.center())))
    if pin_layer:
        cell.shapes(_layer(layout, pin_layer)).insert(box)


def build(unit_name, device_gds, output, roles=ROLES):
    if unit_name not in UNITS:
        raise LayoutError(f"unknown unit {unit_name}; the units are {', '.join(UNITS)}")
    layout = read_gds(device_gds, LayoutError)
    unit = read_unit(layout, UNITS[unit_name].kit_cell)
    top = layout.create_cell(f"og_pnp8_{unit_name}")
    wire = 1000 if unit.emitter_metal.width() > 2000 else 600
    pitch, centre = unit.pitch, unit.centre
    li = top.shapes(_layer(layout, LI))
    met2 = top.shapes(_layer(layout, MET2))
    met3 = top.shapes(_layer(layout, MET3))

    # units, diode straps, dummy ties
    for row, line in enumerate(roles):
        for column, role in enumerate(line):
            origin = db.Vector(column * pitch, row * pitch)
            top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(origin)))
            for x0, x1 in ((unit.collector_inner - 120, unit.base_outer + 120),
                           (unit.size - unit.base_outer - 120, unit.size - unit.collector_inner + 120)):
                li.insert(db.Box(x0, centre - 300, x1, centre + 300).moved(origin))
            if role == "D":
                li.insert(db.Box(centre - 300, unit.emitter.top - 120, centre + 300,
                                 unit.size - unit.base_inner + 120).moved(origin))
            elif role in "12":
                plate = unit.emitter_metal.moved(origin)
                met2.insert(plate)
                via_array(top, layout, plate, VIA1_RULE, VIA1)
                net = "E1" if role == "1" else "E2"
                label(top, layout, MET1_LABEL, None, net, plate)
            else:
                raise LayoutError(f"unknown role {role!r} at column {column}, row {row}")

    span = 4 * pitch + unit.size
    left, right = centre, 4 * pitch + centre
    low, high = centre - wire // 2, 4 * pitch + centre + wire // 2

    # E2 on met2: row tracks, stubs, spines over the dummy columns and bars over the dummy rows
    for row in (0, 1, 3, 4):
        y = row * pitch + centre
        met2.insert(db.Box(left - wire // 2, y - wire // 2, right + wire // 2, y + wire // 2))
    y = 2 * pitch + centre
    met2.insert(db.Box(left - wire // 2, y - wire // 2, pitch + centre, y + wire // 2))
    met2.insert(db.Box(3 * pitch + centre, y - wire // 2, right + wire // 2, y + wire // 2))
    for x in (left, right):
        met2.insert(db.Box(x - wire // 2, low, x + wire // 2, high))
    bottom = db.Box(left - wire // 2, low, right + wire // 2, low + wire)

    # E1 on met3 straight up and down the centre column
    for row, line in enumerate(roles):
        for column, role in enumerate(line):
            if role == "1":
                plate = unit.emitter_metal.moved(db.Vector(column * pitch, row * pitch))
                x = column * pitch + centre
                via_array(top, layout, db.Box(x - wire // 2, plate.bottom, x + wire // 2, plate.top), VIA2_RULE, VIA2)
                met3.insert(db.Box(x - wire // 2, 0, x + wire // 2, span))
                label(top, layout, MET3_LABEL, MET3_PIN, "E1", db.Box(x - wire // 2, span - wire, x + wire // 2, span))

    label(top, layout, MET2_LABEL, MET2_PIN, "E2", bottom)
    ring = unit.collector_inner - unit.ring
    label(top, layout, LI_LABEL, LI_PIN, "VSS", db.Box(centre - 300, unit.ring, centre + 300, unit.ring + ring))

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(output), options)
    return top.bbox()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ourgauge.layout.pnp8")
    parser.add_argument("unit", help=" or ".join(UNITS))
    parser.add_argument("device_gds")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        box = build(args.unit, args.device_gds, args.output)
    except LayoutError as error:
        print(f"pnp8: {error}", file=sys.stderr)
        return 1
    print(f"og_pnp8_{args.unit}: {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
