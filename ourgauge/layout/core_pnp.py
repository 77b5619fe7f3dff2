"""og_core's bipolars: the 8:1 array as drawn by ourgauge.layout.pnp8, with Q3 and its dummy on the array's axis.

The array and both side units are turned a quarter turn, so that E1's met3 runs across the block and Q3 sits in the
routing band under the array with its dummy over it."""

import klayout.db as db

from ourgauge import kit
from ourgauge.layout import draw, pnp8

CELL = "og_core_pnp"
# a stub that rises beside the array keeps this far from its E2 wiring
LANE = 640


def devices(design):
    # the array's gds brings its own unit cell
    return []


def _straps(cell, unit, trans, dummy):
    """The unit's base tied to its collector ring on both sides and, for a dummy, its emitter to its base."""
    centre = unit.centre
    boxes = [db.Box(x0, centre - 300, x1, centre + 300)
             for x0, x1 in ((unit.collector_inner - 120, unit.base_outer + 120),
                            (unit.size - unit.base_outer - 120, unit.size - unit.collector_inner + 120))]
    if dummy:
        boxes.append(db.Box(centre - 300, unit.emitter.top - 120, centre + 300, unit.size - unit.base_inner + 120))
    for box in boxes:
        placed = trans * box
        draw.box(cell, "li", placed.left, placed.bottom, placed.right, placed.top)


def _unit(layout, design):
    try:
        return pnp8.read_unit(layout, kit.UNITS[design["unit"]].kit_cell)
    except pnp8.LayoutError as error:
        raise draw.DrawError(str(error)) from None


def build(layout, design):
    name = f"og_pnp8_{design['unit']}"
    array = layout.cell(name)
    if array is None:
        raise draw.DrawError(f"no array cell {name} in the layout")
    unit = _unit(layout, design)
    if layout.cell(CELL) is not None:
        raise draw.DrawError(f"the layout already holds a cell {CELL}")
    pitch, centre = unit.pitch, unit.centre
    span = array.bbox().width()
    if array.bbox() != db.Box(0, 0, span, span) or span != 4 * pitch + unit.size:
        raise draw.DrawError(f"{name}: {array.bbox()} is not five units of {unit.cell.name} a side")
    wiring = db.Region(array.begin_shapes_rec(layout.layer(*draw.LAYERS["met2"]))).bbox()
    cell = layout.create_cell(CELL)
    pins = []

    # the array turned so that its lowest E2 track lies on the routing band's edge; array coordinates map to the
    # block through turn, Q3 left of the middle row and its dummy right of it
    y0 = draw.ROUTE_BAND - wiring.left
    turn = db.Trans(db.Trans.R90, db.Vector(span, y0))
    if y0 - pitch < draw.PIN_BAND:
        raise draw.DrawError(f"Q3 under {name} would reach into the pin band")
    cell.insert(db.CellInstArray(array.cell_index(), turn))
    q3 = turn * db.Trans(db.Vector(-pitch, 2 * pitch))
    dummy = turn * db.Trans(db.Vector(5 * pitch, 2 * pitch))
    for trans, is_dummy in ((q3, False), (dummy, True)):
        cell.insert(db.CellInstArray(unit.cell.cell_index(), trans))
        _straps(cell, unit, trans, is_dummy)

    # lanes left and right of the E2 wiring, where a stub may rise above the band
    placed = turn * wiring
    left = placed.left - LANE - draw.PIN_WIDTH // 2
    right = placed.right + LANE + draw.PIN_WIDTH // 2

    # e3 from Q3's emitter plate across the band on met1 to the right lane
    plate = q3 * unit.emitter_metal
    x, y = plate.center().x, plate.center().y
    draw.wire(cell, "met1", x, y, right, y, draw.MIN_PAD["met1"])
    draw.via(cell, right, y, "met1", "met2")
    draw.pin(cell, pins, "e3", right, draw.ROUTE_BAND)

    # E1 runs on met3 across the middle row; the left lane rises to it
    x, y = left, y0 + 2 * pitch + centre
    draw.via(cell, x, y, "met2", "met3")
    draw.pin(cell, pins, "a", x, y)

    # E2's lowest track lies along the band's edge
    draw.pin(cell, pins, "e2", centre + pitch // 2, y0 + centre)

    # substrate: the lowest collector ring, left of the E1 stub
    x, y = left - draw.PIN_PITCH, y0 + (unit.ring + unit.collector_inner) // 2
    draw.via(cell, x, y, "li", "met2")
    draw.pin(cell, pins, "VSS", x, draw.ROUTE_BAND)
    return draw.Block(cell, sorted(pins, key=lambda pin: pin[1])).check()
