"""og_core_res: R1 and R2 of the bandgap interleaved in one row of res_high_po segments, then the compensation's RZ and
the cascode bias's RB each in its own ring above the row.

Every cell is turned so that its segments run along the pin edge, with the ends that the generator draws at the
bottom on the block's left. The chains' ends leave on met3 to lanes beside the row and come down to the pin edge on
met2."""

import dataclasses

import klayout.db as db

from ourgauge import core
from ourgauge.layout import draw

CELL = "og_core_res"
ZERO = "compensation"
BIAS = "vcbias"
# the chains above the row, nearest first
STACKED = ((ZERO, "RZ"), (BIAS, "RB"))
# R2 spans the row from its first active segment to its last, R1 sits inside it
OUTER, INNER = "r2", "r1"
LEFT, RIGHT = 0, 1
TURN = db.Trans.M45

# clearance of the row's cell from the pin band
BAND = 1500
CLEARANCE = 300
# the vias and met3 of R1's links add to R1 alone and lower R2/R1, so its stacks fill the pad's width and its met3
# is as wide as they are tall (about 13 ohm in the default design's 54 kohm by a hand estimate, 0.02 %)
STACK = 1000
HOP = 400
# each psdm keeps more than psdm.1 (0.38 um) from the next ring's, and li bridges join the rings across the gap
RING_GAP = 500
BRIDGE = 500
LANE = draw.PIN_PITCH
# the first lane keeps its via's met3 a met3 space from the row's stacks
LANE_CLEARANCE = draw.MIN_PAD["met3"] // 2 + draw.SPACE["met3"]
# a lane passes a via stack of another chain end no nearer than this
LANE_KEEP = draw.PIN_WIDTH // 2 + draw.SPACE["met2"] + draw.MIN_PAD["met2"] // 2
# a terminal via sits this far in from the end of a 0.35 um segment's contact pad, so its met1 ends flush with the pad
PAD_END = (draw.CUTS["met1"][1] + 2 * draw.CUTS["met1"][3] + 4 * draw.GRID) // 2


def chain(design, part):
    """The resistors of one series chain in order."""
    found = [device for device in core.devices(design) if device["part"] == part and device["kind"] == "res_high_po"]
    if not found:
        raise draw.DrawError(f"og_core has no {part} chain")
    for before, after in zip(found, found[1:]):
        if before["pins"]["M"] != after["pins"]["P"]:
            raise draw.DrawError(f"{before['name']} and {after['name']} are not in series")
    return found


def _generator(found, what):
    sizes = {(device["w"], device["l"]) for device in found}
    if len(sizes) != 1:
        raise draw.DrawError(f"{what} segments differ in size: {sorted(sizes)}")
    w, l = sizes.pop()
    name = "res" + f"{w:.2f}".replace(".", "p")
    if name not in draw.GENERATORS:
        raise draw.DrawError(f"no res_high_po generator draws W = {w:g} um")
    return name, w, l


def _segment(design):
    return _generator(chain(design, INNER) + chain(design, OUTER), "R1 and R2")


def row(design):
    """The part of each segment from the bottom of the row up, None for the dummy at either end.

    R1 segments are spread over the row at mirrored positions, so an odd count leaves one of them half a pitch off
    the row's centre."""
    inner, outer = len(chain(design, INNER)), len(chain(design, OUTER))
    active = inner + outer
    if inner > outer:
        raise draw.DrawError(f"{inner} R1 segments can't be interleaved with {outer} R2 segments")
    found = [None] + [OUTER] * active + [None]
    for k in range(inner // 2):
        position = int(1 + (k + 0.5) * active / inner)
        found[position] = INNER
        found[active + 1 - position] = INNER
    if inner % 2:
        found[(active + 1) // 2] = INNER
    if found.count(INNER) != inner or found[1] != OUTER or found[active] != OUTER:
        raise draw.DrawError(f"{inner} R1 segments don't fit mirrored inside {outer} R2 segments")
    return found


def centroid_offset(design):
    """Distance in segment pitches between the centroids of R1 and R2."""
    parts = row(design)
    centres = {}
    for part in (INNER, OUTER):
        positions = [index for index, name in enumerate(parts) if name == part]
        centres[part] = sum(positions) / len(positions)
    return centres[INNER] - centres[OUTER]


def devices(design):
    """The row's cell, then RZ's and RB's."""
    kind, w, l = _segment(design)
    entries = [draw.device(kind, w=w, l=l, nx=len(row(design)), guard=1)]
    for part, what in STACKED:
        found = chain(design, part)
        kind, w, l = _generator(found, what)
        entries.append(draw.device(kind, w=w, l=l, nx=len(found), guard=1))
    return entries


def _links(positions, first_end):
    """(lower, upper, end) of each link of a serpentine chain, and its two free ends as (position, end)."""
    links = [(lower, upper, first_end ^ (k % 2)) for k, (lower, upper) in enumerate(zip(positions, positions[1:]))]
    if not links:
        return links, (positions[0], LEFT), (positions[0], RIGHT)
    return links, (positions[0], 1 - links[0][2]), (positions[-1], 1 - links[-1][2])


def _grid(value):
    return value // 5 * 5


@dataclasses.dataclass
class End:
    """A chain end to be pinned: its net, the side it leaves by and the via stack it leaves from."""

    net: str
    side: int
    x: int
    y: int
    height: int


@dataclasses.dataclass
class Placed:
    """A resistor cell turned and placed in the block: its pads by segment as (left, right), and its ring."""

    pads: list
    outer: db.Box
    inner: db.Box


def _place(cell, resistor, y):
    """The turned cell centred on x = 0 with its lower edge at y."""
    extent = TURN * resistor.cell.bbox()
    trans = db.Trans(TURN, _grid(-extent.width() // 2) - extent.left, y - extent.bottom)
    cell.insert(db.CellInstArray(resistor.cell.cell_index(), trans))
    pads = [tuple(trans * pad for pad in pair) for pair in resistor.pads]
    return trans, Placed(pads, *(trans * box for box in resistor.ring))


def _row(cell, design, placed):
    """R1 and R2 linked along the row, the dummies tied down; their ends as End."""
    parts = row(design)
    pads = placed.pads
    y = [_grid(pair[LEFT].center().y) for pair in pads]

    # tracks: R1 stacks and hops on met3 at the outer end of each pad, R2 hops on met2 at its inner end
    left, right = pads[0]
    outer_track = (left.left + STACK // 2, right.right - STACK // 2)
    inner_track = (left.right - HOP // 2, right.left + HOP // 2)
    if left.width() < STACK + HOP + draw.SPACE["met2"]:
        raise draw.DrawError("the row's contact pads are too short for two wire tracks")
    pad_width = left.height()

    def stack(position, end, top):
        if top == "met3":
            draw.via(cell, outer_track[end], y[position], "met1", top, STACK, pad_width)
        else:
            draw.via(cell, inner_track[end], y[position], "met1", top, HOP, pad_width)

    ends = []
    for part in (INNER, OUTER):
        found = chain(design, part)
        positions = [index for index, role in enumerate(parts) if role == part]
        # an odd chain has one end on the right, R1's last segment and R2's first, so they leave on opposite sides
        first_end = RIGHT if part == INNER or len(positions) % 2 == 0 else LEFT
        links, start, finish = _links(positions, first_end)
        for lower, upper, end in links:
            if upper == lower + 1:
                draw.box(cell, "met1", pads[lower][end].left, pads[lower][end].top,
                         pads[lower][end].right, pads[upper][end].bottom)
            elif part == OUTER:
                stack(lower, end, "met2")
                stack(upper, end, "met2")
                draw.wire(cell, "met2", inner_track[end], y[lower], inner_track[end], y[upper], HOP)
            else:
                stack(lower, end, "met3")
                stack(upper, end, "met3")
                draw.wire(cell, "met3", outer_track[end], y[lower], outer_track[end], y[upper], STACK)
        for net, (position, end) in ((found[0]["pins"]["P"], start), (found[-1]["pins"]["M"], finish)):
            stack(position, end, "met3")
            ends.append(End(net, end, outer_track[end], y[position], STACK))

    # dummies tied to the ring by li at both ends
    for pad in pads[0]:
        draw.box(cell, "li", pad.left, placed.outer.bottom, pad.right, pad.bottom + draw.WIDTH["li"])
    for pad in pads[-1]:
        draw.box(cell, "li", pad.left, pad.top - draw.WIDTH["li"], pad.right, placed.outer.top)
    return ends


def _stacked(cell, found, placed, first_end):
    """A chain above the row linked along its cell on met1; its ends as End."""
    links, start, finish = _links(list(range(len(found))), first_end)
    for lower, upper, end in links:
        below, above = placed.pads[lower][end], placed.pads[upper][end]
        draw.box(cell, "met1", below.left, below.top, below.right, above.bottom)
    ends = []
    for net, (position, side) in ((found[0]["pins"]["P"], start), (found[-1]["pins"]["M"], finish)):
        pad = placed.pads[position][side]
        x = pad.left + PAD_END if side == LEFT else pad.right - PAD_END
        draw.via(cell, x, pad.center().y, "met1", "met3")
        ends.append(End(net, side, x, pad.center().y, draw.WIDTH["met3"]))
    return ends


def _bridge(cell, lower, upper):
    """li across the gap between the rings of two stacked cells, a quarter of their common length in from each end."""
    left, right = max(lower.outer.left, upper.outer.left), min(lower.outer.right, upper.outer.right)
    bottom = _grid((lower.outer.top + lower.inner.top) // 2)
    top = _grid((upper.outer.bottom + upper.inner.bottom) // 2)
    for middle in (left + (right - left) // 4, right - (right - left) // 4):
        middle = _grid(middle)
        draw.box(cell, "li", middle - BRIDGE // 2, bottom, middle + BRIDGE // 2, top)


def _lanes(cell, pins, ends, row_pads):
    """Each end's met3 out to a lane of its own beside the row and the lane down to the pin edge on met2.

    The lanes are filled from the row outwards in order of height, each passing clear of the other ends' stacks."""
    first = (row_pads[LEFT].left - LANE_CLEARANCE, row_pads[RIGHT].right + LANE_CLEARANCE)
    for side, outward in ((LEFT, -1), (RIGHT, 1)):
        taken = []
        for end in sorted((end for end in ends if end.side == side), key=lambda end: end.y):
            others = [other for other in ends if other is not end and other.y < end.y + LANE_KEEP]
            k = 0
            while True:
                lane = first[side] + outward * k * LANE
                if k not in taken and all(abs(lane - other.x) >= LANE_KEEP for other in others):
                    break
                k += 1
            taken.append(k)
            half = draw.MIN_PAD["met3"] // 2
            draw.box(cell, "met3", min(end.x, lane) - half, end.y - end.height // 2,
                     max(end.x, lane) + half, end.y + end.height // 2)
            draw.via(cell, lane, end.y, "met2", "met3")
            draw.pin(cell, pins, end.net, lane, end.y)


def build(layout, design):
    entries = devices(design)
    resistor = draw.resistor(layout, entries[0][0])
    parts = row(design)
    if len(resistor.pads) != len(parts):
        raise draw.DrawError(f"{entries[0][0]} has {len(resistor.pads)} segments, the row needs {len(parts)}")
    stacked = []
    for (name, _, _), (part, what) in zip(entries[1:], STACKED):
        found = chain(design, part)
        drawn = draw.resistor(layout, name)
        if len(drawn.pads) != len(found):
            raise draw.DrawError(f"{name} has {len(drawn.pads)} segments, {what} needs {len(found)}")
        stacked.append((found, drawn))
    if layout.cell(CELL) is not None:
        raise draw.DrawError(f"{CELL} is already in the layout")

    cell = layout.create_cell(CELL)
    pins = []
    trans, placed = _place(cell, resistor, BAND + CLEARANCE)
    ends = _row(cell, design, placed)

    # the ring to VSS below the middle of the row
    ring_line = _grid((placed.outer.bottom + placed.inner.bottom) // 2)
    x = _grid(placed.outer.center().x)
    draw.via(cell, x, ring_line, "li", "met2")
    draw.pin(cell, pins, "VSS", x, ring_line)

    # rz then rb above the row; an even chain has both ends on one side, the side with fewer ends so far
    below = placed
    y = (trans * resistor.cell.bbox()).top + RING_GAP
    for found, drawn in stacked:
        trans, above = _place(cell, drawn, y)
        count = [sum(end.side == side for end in ends) for side in (LEFT, RIGHT)]
        start = LEFT if len(found) % 2 or count[LEFT] <= count[RIGHT] else RIGHT
        ends += _stacked(cell, found, above, 1 - start)
        _bridge(cell, below, above)
        below = above
        y = (trans * drawn.cell.bbox()).top + RING_GAP

    _lanes(cell, pins, ends, placed.pads[0])
    return draw.Block(cell, sorted(pins, key=lambda pin: pin[1])).check()
