"""og_core_comp: the compensation capacitor CC as a bare MIM plate, which og_core places over another block."""

import dataclasses
import math

import klayout.db as db

from ourgauge import area, core
from ourgauge.layout import draw

CELL = "og_core_comp"

# plate sides, in nm; a side on 10 nm puts the generator's centred plate on the 5 nm grid
SIDE = draw.um(area.MIM_SIDE)
MIN_SIDE = 2000
STEP = 10
# sides tried either side of the squarest plate
SEARCH = 40
TOLERANCE = 1e-3

# the generator's array: met3 beyond capm, met3 out to the bottom plate's contact, space between the plates' met3,
# and the met4 that joins its rows past the array
EDGE = 200
CONTACT = 1660
SPACING = 1200
STUB = 600

# capm.2b_a: other met3 keeps 1.2 um from capm grown by 0.14 um
PLATE_CLEAR = 1340
# m3.3cd and m4.5ab: other metal keeps 0.4 um from metal wider than 3 um
WIDE_SPACE = 400

# met4 that joins the top plates below the array, and the terminal pads
BAR = 400
RISER = 1000
PAD = 1000

LEFT = max(PLATE_CLEAR - EDGE, WIDE_SPACE)
RIGHT = max(PLATE_CLEAR - CONTACT, WIDE_SPACE)
TOP = max(PLATE_CLEAR - EDGE, STUB + WIDE_SPACE)
BOTTOM = max(PLATE_CLEAR - EDGE, STUB + WIDE_SPACE + BAR + WIDE_SPACE) + PAD


# the array of plates

def capacitor(design):
    found = [device for device in core.devices(design)
             if device["part"] == "compensation" and device["kind"] == "cap_mim_m3_1"]
    if len(found) != 1:
        raise draw.DrawError(f"the design has {len(found)} compensation capacitors, expected one")
    return found[0]


def outline(columns, rows, w, l):
    """(width, height) in nm that an array of w x l nm plates takes with its keep-out and its pads."""
    width = columns * (w + EDGE + CONTACT) + (columns - 1) * SPACING + LEFT + RIGHT
    height = rows * (l + 2 * EDGE) + (rows - 1) * SPACING + TOP + BOTTOM
    return width, height


def _most(room, count, overhead):
    """The longest plate side, in nm, of count plates in a row within room."""
    if room is None:
        return SIDE
    side = (room + SPACING) // count - overhead - SPACING
    return min(SIDE, side // STEP * STEP)


def _sides(target, most_w, most_l):
    """(aspect, w, l) of the squarest plate of target nm2 within most_w x most_l, its area within TOLERANCE."""
    low, high = max(MIN_SIDE, target / most_l), min(most_w, target / MIN_SIDE)
    if low > high:
        return None
    centre = round(min(max(math.sqrt(target), low), high) / STEP) * STEP
    best = None
    for w in range(centre - SEARCH * STEP, centre + (SEARCH + 1) * STEP, STEP):
        if not MIN_SIDE <= w <= most_w:
            continue
        l = round(target / w / STEP) * STEP
        if not MIN_SIDE <= l <= most_l or abs(w * l - target) > TOLERANCE * target:
            continue
        key = (max(w, l) / min(w, l), abs(w * l - target), w, l)
        if best is None or key < best:
            best = key
    if best is None:
        return None
    return best[0], best[2], best[3]


def split(w, l, width=None, height=None):
    """(columns, rows, plate w, plate l in um) of CC's array in a width x height nm site, or in any room without one.

    The fewest plates win, then the squarest plates, then the squarest outline; so an array chosen without a site
    is also the one chosen for every site it fits."""
    target = w * l * 1e6
    least = math.ceil(target / (SIDE * SIDE) - 1e-9)
    most = int(target // (MIN_SIDE * MIN_SIDE))
    for plates in range(least, most + 1):
        found = []
        for columns in range(1, plates + 1):
            if plates % columns:
                continue
            rows = plates // columns
            most_w = _most(None if width is None else width - LEFT - RIGHT, columns, EDGE + CONTACT)
            most_l = _most(None if height is None else height - TOP - BOTTOM, rows, 2 * EDGE)
            if most_w < MIN_SIDE or most_l < MIN_SIDE:
                continue
            sides = _sides(target / plates, most_w, most_l)
            if sides is None:
                continue
            aspect, plate_w, plate_l = sides
            size = outline(columns, rows, plate_w, plate_l)
            found.append((aspect, max(size) / min(size), columns, rows, plate_w, plate_l))
        if found:
            _, _, columns, rows, plate_w, plate_l = min(found)
            return columns, rows, plate_w / 1000, plate_l / 1000
    site = "any site" if width is None else f"a {width / 1000:g} x {height / 1000:g} um site"
    raise draw.DrawError(f"CC's {w:g} x {l:g} um MIM fits no array of equal plates of "
                         f"{MIN_SIDE / 1000:g} to {area.MIM_SIDE:g} um in {site}")


def _entry(columns, rows, w, l):
    return draw.device("mim", w=w, l=l, nx=columns, ny=rows)


def devices(design, width=None, height=None):
    cc = capacitor(design)
    return [_entry(*split(cc["w"], cc["l"], width, height))]


# the array as the generator draws it

@dataclasses.dataclass
class Mim:
    """Columns of a cap_mim_m3_1 array, left to right, in the device cell's coordinates."""

    cell: db.Cell
    plates: list
    bottom: list
    top: list
    contacts: list


def _boxes(region):
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda b: (b.left, b.bottom))


def mim(layout, name):
    """Each column's capm plates bottom to top, the bbox of its met3 bottom plates, its met4 top plate and the met4
    strip over its bottom plates' contacts."""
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
        under, over = met3.interacting(plates), met4.interacting(plates)
        if under.count() != len(column) or over.count() != 1:
            raise draw.DrawError(f"{name}: a column of {len(column)} plates on {under.count()} met3 and "
                                 f"{over.count()} met4 shapes, expected one of each per plate and one top plate")
        bottom.append(under.bbox())
        top.append(next(over.each()))

    # the bottom plates' contact strip lies right of its column, clear of the next one
    contacts = _boxes(met4.not_interacting(capm))
    limits = [column[0].left for column in columns[1:]] + [cell.bbox().right + 1]
    for index, (column, limit) in enumerate(zip(columns, limits)):
        strips = [strip for strip in contacts if column[0].right < strip.left and strip.right < limit]
        if len(strips) != 1:
            raise draw.DrawError(f"{name}: {len(strips)} bottom plate contacts right of column {index}, expected one")
    if len(contacts) != len(columns):
        raise draw.DrawError(f"{name}: {len(contacts)} met4 shapes off the plates for {len(columns)} columns")
    return Mim(cell, [sorted(column, key=lambda b: b.bottom) for column in columns], bottom, top, contacts)


# the plate cell

@dataclasses.dataclass
class Plate:
    """og_core_comp, with its outline at the origin: the box that other nets' via2, met3 and met4 keep out of,
    and (net, centre) of the met4 pad of each terminal below it."""

    cell: db.Cell
    keepout: db.Box
    terminals: list
    outline: db.Box


def _put(cell, name, box):
    return draw.box(cell, name, box.left, box.bottom, box.right, box.top)


def plate(layout, design, width, height):
    """Draws CC as og_core_comp within a width x height nm site, from the device cell that devices() names for it."""
    cc = capacitor(design)
    columns, rows, plate_w, plate_l = split(cc["w"], cc["l"], width, height)
    name = _entry(columns, rows, plate_w, plate_l)[0]
    if layout.cell(name) is None:
        raise draw.DrawError(f"no device cell {name}, the {columns} x {rows} array for a {width / 1000:g} x "
                             f"{height / 1000:g} um site that devices(design, width, height) names")
    cap = mim(layout, name)
    counts = [len(column) for column in cap.plates]
    if counts != [rows] * columns:
        raise draw.DrawError(f"{name}: columns of {', '.join(map(str, counts))} plates, expected {columns} of {rows}")
    size = (draw.um(plate_w), draw.um(plate_l))
    for column in cap.plates:
        for box in column:
            if (box.width(), box.height()) != size:
                raise draw.DrawError(f"{name}: a plate of {box.width()} x {box.height()} nm, expected "
                                     f"{size[0]} x {size[1]}")
    if layout.cell(CELL) is not None:
        raise draw.DrawError(f"the layout already holds a cell {CELL}")
    o1, cz = cc["pins"]["c0"], cc["pins"]["c1"]

    # top plates joined on met4 below the array, clear of the contact strips
    centres = [column[0].center().x for column in cap.plates]
    plates = db.Box()
    for column in cap.plates:
        for box in column:
            plates += box
    metal = db.Box()
    for box in cap.bottom + cap.contacts + [polygon.bbox() for polygon in cap.top]:
        metal += box
    lowest = min(box.bottom for box in cap.contacts + [polygon.bbox() for polygon in cap.top])
    bar_top = min(lowest, min(box.bottom for box in cap.bottom) - STUB) - WIDE_SPACE
    bar = db.Box(centres[0] - RISER // 2, bar_top - BAR, centres[-1] + RISER // 2, bar_top)
    risers = [db.Box(x - RISER // 2, bar.bottom, x + RISER // 2, plates.bottom + RISER) for x in centres]
    keepout = plates.enlarged(PLATE_CLEAR, PLATE_CLEAR) + (metal + bar).enlarged(WIDE_SPACE, WIDE_SPACE)

    # pads just below the keep-out, o1 under the last top plate and cz under its contact strip; cz's pad ends
    # with the strip so that met4 beyond the keep-out's side stays clear of it
    strip = cap.contacts[-1]
    pads = [(o1, centres[-1]), (cz, strip.right - PAD // 2)]
    boxes = {net: db.Box(x - PAD // 2, keepout.bottom - PAD, x + PAD // 2, keepout.bottom) for net, x in pads}
    extent = keepout + boxes[o1] + boxes[cz]
    if extent.width() > width or extent.height() > height:
        raise draw.DrawError(f"{name}: takes {extent.width()} x {extent.height()} nm with its keep-out and pads, "
                             f"more than the {width} x {height} nm site")
    place = db.Trans(-extent.left, -extent.bottom)
    cell = layout.create_cell(CELL)
    cell.insert(db.CellInstArray(cap.cell.cell_index(), place))

    # bottom plates joined on met3 across the gaps between columns
    for left, right in zip(cap.bottom, cap.bottom[1:]):
        gap = db.Box(left.right, min(left.bottom, right.bottom), right.left, max(left.top, right.top))
        _put(cell, "met3", place * gap)

    for box in [bar] + risers:
        _put(cell, "met4", place * box)
    _put(cell, "met4", place * db.Box(centres[-1] - RISER // 2, keepout.bottom, centres[-1] + RISER // 2, bar.bottom))
    _put(cell, "met4", place * db.Box(strip.left, keepout.bottom, strip.right, strip.bottom + PAD))
    terminals = []
    for net, _ in pads:
        box = place * boxes[net]
        _put(cell, "met4", box)
        draw.label(cell, "met4", net, box)
        terminals.append((net, box.center()))
    return Plate(cell, place * keepout, terminals, place * extent)
