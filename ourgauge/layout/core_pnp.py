"""og_core's bipolars: the 8:1 array as drawn by ourgauge.layout.pnp8, with Q3 and its dummy on the array's axis."""

import klayout.db as db

from ourgauge import kit
from ourgauge.layout import draw, pnp8

BAND = 1500
ARRAY_Y = 4000


def devices(design):
    # the array's gds brings its own unit cell
    return []


def _straps(cell, unit, origin, dummy):
    """The unit's base tied to its collector ring on both sides and, for a dummy, its emitter to its base."""
    centre = unit.centre
    for x0, x1 in ((unit.collector_inner - 120, unit.base_outer + 120),
                   (unit.size - unit.base_outer - 120, unit.size - unit.collector_inner + 120)):
        draw.box(cell, "li", x0 + origin.x, centre - 300 + origin.y, x1 + origin.x, centre + 300 + origin.y)
    if dummy:
        draw.box(cell, "li", centre - 300 + origin.x, unit.emitter.top - 120 + origin.y,
                 centre + 300 + origin.x, unit.size - unit.base_inner + 120 + origin.y)


def build(layout, design):
    name = f"og_pnp8_{design['unit']}"
    array = layout.cell(name)
    if array is None:
        raise draw.DrawError(f"no array cell {name} in the layout")
    unit = pnp8.read_unit(layout, kit.UNITS[design["unit"]].kit_cell)
    pitch, centre = unit.pitch, unit.centre
    cell = layout.create_cell("og_core_pnp")
    pins = []

    # the array one pitch in from the left, Q3 left of its middle row and the dummy right of it
    x0, y0 = pitch, ARRAY_Y
    cell.insert(db.CellInstArray(array.cell_index(), db.Trans(db.Vector(x0, y0))))
    q3 = db.Vector(x0 - pitch, y0 + 2 * pitch)
    dummy = db.Vector(x0 + 5 * pitch, y0 + 2 * pitch)
    for origin, is_dummy in ((q3, False), (dummy, True)):
        cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(origin)))
        _straps(cell, unit, origin, is_dummy)

    # e3 from Q3's emitter plate straight down its column
    plate = unit.emitter_metal.moved(q3)
    x, y = plate.center().x, plate.center().y
    draw.via(cell, x, y, "met1", "met2", plate.width() - 200, plate.height() - 200)
    draw.pin(cell, pins, "e3", x, y)

    # E1 runs on met3 up the centre column; it is carried down to the pin band
    x = x0 + 2 * pitch + centre
    draw.wire(cell, "met3", x, y0 + 1000, x, BAND + 600, 1000)
    draw.via(cell, x, BAND + 600, "met2", "met3", 600, 600)
    draw.pin(cell, pins, "a", x, BAND + 600)

    # E2's bottom bar (met2) is at the centre of the array's lowest row, over a dummy
    x, y = x0 + centre, y0 + centre
    draw.pin(cell, pins, "e2", x + pitch // 2, y)

    # substrate: the lowest collector ring, under units that carry no metal
    ring = unit.collector_inner - unit.ring
    y = y0 + unit.ring + ring // 2
    for x in (x0 + 3 * pitch + pitch // 2, x0 + pitch + pitch // 2 - 2000):
        draw.via(cell, x, y, "li", "met2")
        draw.pin(cell, pins, "VSS", x, y)
    return draw.Block(cell, pins).check()
