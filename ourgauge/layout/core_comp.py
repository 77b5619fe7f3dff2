"""og_core_comp: the error amplifier's compensation capacitor CC and the sink's gate resistor RG.

RZ, in series with CC, is drawn in og_core_res; the two blocks meet on cz in the routing channel."""

import dataclasses
import math

import klayout.db as db

from ourgauge import area, core
from ourgauge.layout import draw

CELL = "og_core_comp"
# the band above the pin edge that holds nothing but the pin stubs
BAND = 1500
# capm.2b_a: a met3 shape off the bottom plate keeps 1.2 um from capm grown by 0.14 um
PLATE_CLEAR = 1200 + 140
# offset of a terminal via from the end of its contact pad
PAD_END = 160
MIM_SIDE = area.MIM_SIDE


def _grid(value):
    return int(round(value / 5)) * 5


def _floor(value):
    return int(value) // 5 * 5


# the block's devices

def split(w, l):
    """(columns, rows, unit w, unit l) of the squarest-plated MIM array within the generator's largest plate."""
    columns, rows = math.ceil(w / MIM_SIDE - 1e-9), math.ceil(l / MIM_SIDE - 1e-9)
    unit_w, unit_l = round(w / columns, 2), round(l / rows, 2)
    if abs(unit_w * columns * unit_l * rows - w * l) > 1e-3 * w * l:
        raise draw.DrawError(f"a {w:g} x {l:g} um MIM does not split into {columns} x {rows} plates on the 10 nm grid")
    return columns, rows, unit_w, unit_l


@dataclasses.dataclass
class Parts:
    cc: dict
    rg: list


def _chain(found, part, what):
    chain = [device for device in found if device["part"] == part and device["kind"] == "res_high_po"]
    if not chain:
        raise draw.DrawError(f"the design has no {what} resistor in part {part}")
    for device in chain[1:]:
        if (device["w"], device["l"]) != (chain[0]["w"], chain[0]["l"]):
            raise draw.DrawError(f"{device['name']}: {what} segments of unequal size")
    for first, second in zip(chain, chain[1:]):
        if first["pins"]["M"] != second["pins"]["P"]:
            raise draw.DrawError(f"{first['name']} and {second['name']} are not in series")
    return chain


def parts(design):
    found = core.devices(design)
    caps = [device for device in found if device["part"] == "compensation" and device["kind"] == "cap_mim_m3_1"]
    if len(caps) != 1:
        raise draw.DrawError(f"the design has {len(caps)} compensation capacitors, expected one")
    return Parts(caps[0], _chain(found, "sink", "gate"))


def _resistor_entry(chain):
    kind = "res" + f"{chain[0]['w']:.2f}".replace(".", "p")
    if kind not in draw.GENERATORS:
        raise draw.DrawError(f"{chain[0]['name']}: no generator draws res_high_po {chain[0]['w']:g} um wide")
    return draw.device(kind, w=chain[0]["w"], l=chain[0]["l"], nx=len(chain), guard=1)


def _mim_entry(cc):
    columns, rows, unit_w, unit_l = split(cc["w"], cc["l"])
    return draw.device("mim", w=unit_w, l=unit_l, nx=columns, ny=rows)


def devices(design):
    found = parts(design)
    return [_mim_entry(found.cc), _resistor_entry(found.rg)]


# the mim array as the generator draws it

@dataclasses.dataclass
class Mim:
    """Columns of a cap_mim_m3_1 array, left to right, in the cell's own coordinates."""

    cell: db.Cell
    bottom: list
    plates: list
    top: list


def _boxes(region):
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda b: (b.left, b.bottom))


def mim(layout, name):
    """Each column's met3 bottom plate (bbox of its rows), capm plates and met4 top plate."""
    cell = layout.cell(name)
    if cell is None:
        raise draw.DrawError(f"no device cell {name}")

    def region(layer):
        index = layout.find_layer(*draw.LAYERS[layer])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    capm, met3, met4 = region("capm"), region("met3"), region("met4")
    if capm.is_empty():
        raise draw.DrawError(f"{name}: no capm")
    columns = []
    for plate in _boxes(capm):
        for column in columns:
            if column[0].left == plate.left and column[0].right == plate.right:
                column.append(plate)
                break
        else:
            columns.append([plate])
    bottom, top = [], []
    for column in columns:
        plates = db.Region()
        for plate in column:
            plates.insert(plate)
        under = met3.interacting(plates)
        over = met4.interacting(plates)
        if under.count() != len(column) or over.count() != 1:
            raise draw.DrawError(f"{name}: a column of {len(column)} plates on {under.count()} met3 and "
                                 f"{over.count()} met4 shapes, expected one of each per plate and one top plate")
        bottom.append(under.bbox())
        top.append(next(over.each()))
    return Mim(cell, bottom, [sorted(column, key=lambda b: b.bottom) for column in columns], top)


# wiring

def _inside(value, low, high):
    return max(low, min(high, value))


def _jumpers(cell, resistor, trans):
    """Joins the segments in series on met1, alternately at the top and the bottom ends of their pads."""
    shapes = draw.shapes(cell, "met1")
    for index, (first, second) in enumerate(zip(resistor.pads, resistor.pads[1:])):
        end = 1 - index % 2
        left, right = first[end], second[end]
        bottom = left.top - draw.WIDTH["met1"] if end else left.bottom
        shapes.insert(trans * db.Box(left.left, bottom, right.right, bottom + draw.WIDTH["met1"]))


def _ends(resistor):
    """Via points of the chain's first terminal (bottom of the first segment) and its last, in the cell's
    coordinates, and whether the last lies at the top."""
    start = resistor.pads[0][0]
    first = db.Point(_grid(start.center().x), start.bottom + PAD_END)
    at_top = (len(resistor.pads) - 1) % 2 == 0
    last = resistor.pads[-1][1 if at_top else 0]
    x = _grid(last.center().x)
    return first, db.Point(x, last.top - PAD_END if at_top else last.bottom + PAD_END), at_top


def _ring(resistor, trans):
    """Centre lines (left, bottom, right, top) of the guard ring after trans."""
    outer, inner = (trans * box for box in resistor.ring)
    return ((outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2,
            (outer.right + inner.right) // 2, (outer.top + inner.top) // 2)


def _feet(cap):
    """Per column, the via point below the array that takes the top plate down, and the met4 stub that reaches it.

    The met3 of that via must keep PLATE_CLEAR from the plates (capm.2b_a), which no point inside the array does, so
    each top plate is carried on met4 about 1 um below the generator's own met4 before it turns down to met2."""
    feet, half = [], draw.MIN_PAD["met3"] // 2
    for plates, top in zip(cap.plates, cap.top):
        edge = top.bbox()
        foot = (db.Region(top) & db.Region(db.Box(edge.left, edge.bottom, edge.right, edge.bottom + 5))).bbox()
        x = _grid(foot.center().x)
        y = _floor(plates[0].bottom - PLATE_CLEAR - half)
        if foot.width() > 2 * draw.MIN_PAD["met4"]:
            foot = db.Box(x - half, 0, x + half, 0)
        stub = db.Box(min(foot.left, x - half), y - half, max(foot.right, x + half), edge.bottom)
        feet.append((db.Point(x, y), stub))
    return feet


def build(layout, design):
    found = parts(design)
    names = [entry[0] for entry in devices(design)]
    cap = mim(layout, names[0])
    rg = draw.resistor(layout, names[1])
    if len(rg.pads) != len(found.rg):
        raise draw.DrawError(f"{rg.cell.name}: {len(rg.pads)} segments for {len(found.rg)} resistors")
    columns, rows, _, _ = split(found.cc["w"], found.cc["l"])
    if (len(cap.plates), len(cap.plates[0])) != (columns, rows):
        raise draw.DrawError(f"{cap.cell.name}: {len(cap.plates)} x {len(cap.plates[0])} plates, "
                             f"expected {columns} x {rows}")
    if layout.cell(CELL) is not None:
        raise draw.DrawError(f"the layout already holds a cell {CELL}")
    o1, cz = found.cc["pins"]["c0"], found.cc["pins"]["c1"]
    o2, gn = found.rg[0]["pins"]["P"], found.rg[-1]["pins"]["M"]
    body = {device["pins"]["B"] for device in found.rg}
    if len(body) != 1:
        raise draw.DrawError(f"the resistors' bodies are on {', '.join(sorted(body))}, expected one net")
    vss = body.pop()
    cell = layout.create_cell(CELL)
    pins = []

    # mim at the lower left, its top plates carried below it on met4
    feet = _feet(cap)
    extent = cap.cell.bbox()
    lowest = min(extent.bottom, *(stub.bottom for _, stub in feet))
    place = db.Trans(-extent.left, BAND - lowest)
    cell.insert(db.CellInstArray(cap.cell.cell_index(), place))
    for point, stub in feet:
        draw.shapes(cell, "met4").insert(place * stub)
        point = place * point
        draw.via(cell, point.x, point.y, "met2", "met4")
    first, last = (place * point for point, _ in (feet[0], feet[-1]))
    if first != last:
        draw.wire(cell, "met2", first.x, first.y, last.x, last.y)
    draw.pin(cell, pins, o1, first.x, first.y)

    # bottom plates joined across the gaps between columns
    plates = [place * box for box in cap.bottom]
    for left, right in zip(plates, plates[1:]):
        draw.box(cell, "met3", left.right, min(left.bottom, right.bottom), right.left, max(left.top, right.top))

    # cz on a met3 tongue of the last bottom plate, down beside the last foot
    half = draw.MIN_PAD["met3"] // 2
    x_cz = plates[-1].right - half
    draw.via(cell, x_cz, last.y, "met2", "met3")
    draw.box(cell, "met3", x_cz - half, last.y, x_cz + half, plates[-1].bottom + draw.MIN_PAD["met3"])
    draw.pin(cell, pins, cz, x_cz, last.y)

    # rg against the mim's right edge, its pins a pin pitch apart after cz
    start, end, at_top = _ends(rg)
    x_o2 = x_cz + draw.PIN_PITCH
    left = max(plates[-1].right, (place * extent).right, x_o2 - (start.x - rg.cell.bbox().left))
    rg_trans = db.Trans(left - rg.cell.bbox().left, BAND - rg.cell.bbox().bottom)
    cell.insert(db.CellInstArray(rg.cell.cell_index(), rg_trans))
    _jumpers(cell, rg, rg_trans)
    start, end = rg_trans * start, rg_trans * end
    ring_left, ring_bottom, ring_right, _ = _ring(rg, rg_trans)
    x_vss = x_o2 + draw.PIN_PITCH
    x_gn = max(x_vss + draw.PIN_PITCH, end.x)
    if at_top:
        # the top terminal comes down clear of the first one's via
        x_gn = max(x_gn, start.x + draw.PIN_PITCH)

    # o2 and gn out on met2 to their pins, o2 to the left and gn to the right
    for net, point, x in ((o2, start, x_o2), (gn, end, x_gn)):
        draw.via(cell, point.x, point.y, "met1", "met2")
        if x != point.x:
            draw.wire(cell, "met2", point.x, point.y, x, point.y)
        draw.pin(cell, pins, net, x, point.y)

    # the p-tap ring to VSS from its bottom side
    x_ring = _inside(x_vss, ring_left, ring_right)
    draw.via(cell, x_ring, ring_bottom, "li", "met2")
    if x_ring != x_vss:
        draw.wire(cell, "met2", x_ring, ring_bottom, x_vss, ring_bottom)
    draw.pin(cell, pins, vss, x_vss, ring_bottom)
    return draw.Block(cell, sorted(pins, key=lambda pin: pin[1])).check()
