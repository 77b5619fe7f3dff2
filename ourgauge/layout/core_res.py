"""og_core_res: R1 and R2 of the bandgap interleaved in one row of res_high_po segments, and the compensation's RZ
in its own ring along the far side of the row."""

import klayout.db as db

from ourgauge import core
from ourgauge.layout import draw

CELL = "og_core_res"
ZERO = "compensation"
# R2 spans the row from its first active segment to its last, R1 sits inside it
OUTER, INNER = "r2", "r1"
BOTTOM, TOP = 0, 1

# clearance of the device cell from the pin band, and width of the band left and right of it for the side runs
BAND = 1500
CLEARANCE = 300
SIDE = 1500
# the vias and met3 of R1's links add to R1 alone and lower R2/R1, so its stacks fill the pad's width and its met3
# is as wide as they are tall (about 13 ohm in the default design's 54 kohm by a hand estimate, 0.02 %)
STACK = 1000
HOP = 400
RUN = 1000
# RZ's psdm keeps more than psdm.1 (0.38 um) from the row's, and li bridges join the two rings across the gap.
# RZ's ends come down in lanes outside the row's side runs, one pin pitch apart.
ZERO_GAP = 500
BRIDGE = 500
LANE = draw.PIN_PITCH
# a terminal via sits this far in from the end of RZ's contact pad, so its met1 ends flush with the pad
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
    """The part of each segment left to right, None for the dummy at either end.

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
    kind, w, l = _segment(design)
    zero = chain(design, ZERO)
    zero_kind, zero_w, zero_l = _generator(zero, "RZ")
    return [draw.device(kind, w=w, l=l, nx=len(row(design)), guard=1),
            draw.device(zero_kind, w=zero_w, l=zero_l, nx=len(zero), guard=1)]


def _links(positions, first_end):
    """(left, right, end) of each link of a serpentine chain, and its two free ends as (position, end)."""
    links = [(left, right, first_end ^ (k % 2)) for k, (left, right) in enumerate(zip(positions, positions[1:]))]
    if not links:
        return links, (positions[0], BOTTOM), (positions[0], TOP)
    return links, (positions[0], 1 - links[0][2]), (positions[-1], 1 - links[-1][2])


def _grid(value):
    return value // 5 * 5


def _zero_ends(found):
    """RZ's links, and its two ends as {BOTTOM: [(net, position)], TOP: [...]}, innermost first on each side.

    RZ's first segment lies nearest the row and the chain starts at its bottom end, the block's left side."""
    links, start, finish = _links(list(range(len(found))), TOP)
    lanes = {BOTTOM: [], TOP: []}
    for net, (position, end) in ((found[0]["pins"]["P"], start), (found[-1]["pins"]["M"], finish)):
        lanes[end].append((net, position))
    for side in lanes.values():
        side.sort(key=lambda lane: lane[1])
    return links, lanes


def _lane_band(count):
    """Width of count lanes at the block's edge, up to a met3 space from the row's side run."""
    return count and (count - 1) * LANE + draw.MIN_PAD["met3"] + draw.SPACE["met3"]


def build(layout, design):
    (name, _, _), (zero_name, _, _) = devices(design)
    resistor = draw.resistor(layout, name)
    parts = row(design)
    if len(resistor.pads) != len(parts):
        raise draw.DrawError(f"{name} has {len(resistor.pads)} segments, the row needs {len(parts)}")
    zero = draw.resistor(layout, zero_name)
    zero_chain = chain(design, ZERO)
    if len(zero.pads) != len(zero_chain):
        raise draw.DrawError(f"{zero_name} has {len(zero.pads)} segments, RZ needs {len(zero_chain)}")
    zero_links, lanes = _zero_ends(zero_chain)

    cell = layout.create_cell(CELL)
    frame = resistor.cell.bbox()
    left_lanes, right_lanes = (_lane_band(len(lanes[side])) for side in (BOTTOM, TOP))
    x0 = left_lanes + SIDE - frame.left
    y0 = BAND + CLEARANCE - frame.bottom
    cell.insert(db.CellInstArray(resistor.cell.cell_index(), db.Trans(db.Vector(x0, y0))))
    pads = [tuple(pad.moved(x0, y0) for pad in pair) for pair in resistor.pads]
    outer_ring, inner_ring = (box.moved(x0, y0) for box in resistor.ring)
    x = [_grid(pair[0].center().x) for pair in pads]

    # tracks: R1 stacks and hops on met3 at the outer edge of each pad, R2 hops on met2 at its inner edge
    low, high = pads[0]
    outer_track = (low.bottom + STACK // 2, high.top - STACK // 2)
    inner_track = (low.top - HOP // 2, high.bottom + HOP // 2)
    if low.height() < STACK + HOP + draw.SPACE["met2"]:
        raise draw.DrawError(f"{name}: contact pads too short for two wire tracks")
    pad_width = low.width()

    pins = []
    left_run = left_lanes + RUN // 2
    right_run = frame.right + x0 + SIDE - RUN // 2
    run_bottom = BAND + RUN // 2
    edge = frame.right + x0 + SIDE + right_lanes

    def stack(position, end, top):
        if top == "met3":
            draw.via(cell, x[position], outer_track[end], "met1", top, pad_width, STACK)
        else:
            draw.via(cell, x[position], inner_track[end], "met1", top, pad_width, HOP)

    def terminal(net, position, end, part):
        top = "met3" if part == INNER or end == TOP else "met2"
        draw.via(cell, x[position], outer_track[end], "met1", top, pad_width, STACK)
        if end == BOTTOM:
            draw.pin(cell, pins, net, x[position], outer_track[end])
            return
        # a terminal at the top of the row runs round the end of the ring on met3 to the pin edge
        run = right_run if part == INNER else left_run
        draw.wire(cell, "met3", x[position], outer_track[end], run, outer_track[end], STACK)
        draw.wire(cell, "met3", run, outer_track[end], run, run_bottom, RUN)
        draw.via(cell, run, run_bottom, "met2", "met3", RUN, RUN)
        draw.pin(cell, pins, net, run, run_bottom)

    for part in (INNER, OUTER):
        found = chain(design, part)
        positions = [index for index, role in enumerate(parts) if role == part]
        # an odd chain has one end at the top, R1's last segment and R2's first, so they leave on opposite sides
        first_end = TOP if part == INNER or len(positions) % 2 == 0 else BOTTOM
        links, start, finish = _links(positions, first_end)
        for left, right, end in links:
            if right == left + 1:
                draw.box(cell, "met1", pads[left][end].right, pads[left][end].bottom,
                         pads[right][end].left, pads[left][end].top)
            elif part == OUTER:
                stack(left, end, "met2")
                stack(right, end, "met2")
                draw.wire(cell, "met2", x[left], inner_track[end], x[right], inner_track[end], HOP)
            else:
                stack(left, end, "met3")
                stack(right, end, "met3")
                draw.wire(cell, "met3", x[left], outer_track[end], x[right], outer_track[end], STACK)
        terminal(found[0]["pins"]["P"], *start, part)
        terminal(found[-1]["pins"]["M"], *finish, part)

    # dummies tied to the ring by li at both ends, the ring to VSS below each dummy
    ring_line = _grid((outer_ring.bottom + inner_ring.bottom) // 2)
    for position in (0, len(parts) - 1):
        for pad in pads[position]:
            if position == 0:
                draw.box(cell, "li", outer_ring.left, pad.bottom, pad.left + draw.WIDTH["li"], pad.top)
            else:
                draw.box(cell, "li", pad.right - draw.WIDTH["li"], pad.bottom, outer_ring.right, pad.top)
        draw.via(cell, x[position], ring_line, "li", "met2")
        draw.pin(cell, pins, "VSS", x[position], ring_line)

    # rz above the row, turned so that its segments run along it
    code = db.Trans.M45
    extent = db.Trans(code, 0, 0) * zero.cell.bbox()
    if extent.width() > frame.width():
        raise draw.DrawError(f"{zero_name} is {extent.width()} nm long, longer than the row's {frame.width()} nm")
    corner = _grid(x0 + frame.center().x - extent.width() // 2)
    trans = db.Trans(code, corner - extent.left, y0 + frame.top + ZERO_GAP - extent.bottom)
    cell.insert(db.CellInstArray(zero.cell.cell_index(), trans))
    zero_pads = [tuple(trans * pad for pad in pair) for pair in zero.pads]
    for left, right, end in zero_links:
        joint = db.Box(zero.pads[left][end].right, zero.pads[left][end].bottom,
                       zero.pads[right][end].left, zero.pads[left][end].top)
        draw.shapes(cell, "met1").insert(trans * joint)

    # rz's ends on met3 out to their lanes and down to the pin edge
    half = draw.MIN_PAD["met3"] // 2
    lane_bottom = BAND + half
    for side, ends in lanes.items():
        for k, (net, position) in enumerate(ends):
            pad = zero_pads[position][side]
            y = pad.center().y
            outward = (len(ends) - 1 - k) * LANE
            if side == BOTTOM:
                via_x, lane = pad.left + PAD_END, half + outward
            else:
                via_x, lane = pad.right - PAD_END, edge - half - outward
            draw.via(cell, via_x, y, "met1", "met3")
            draw.wire(cell, "met3", via_x, y, lane, y)
            draw.wire(cell, "met3", lane, y, lane, lane_bottom)
            draw.via(cell, lane, lane_bottom, "met2", "met3")
            draw.pin(cell, pins, net, lane, lane_bottom)

    # rz's ring joined to the row's by li near each end
    zero_outer, zero_inner = (trans * box for box in zero.ring)
    row_line = _grid((outer_ring.top + inner_ring.top) // 2)
    zero_line = _grid((zero_outer.bottom + zero_inner.bottom) // 2)
    for middle in (zero_outer.left + BRIDGE, zero_outer.right - BRIDGE):
        draw.box(cell, "li", middle - BRIDGE // 2, row_line, middle + BRIDGE // 2, zero_line)

    return draw.Block(cell, sorted(pins, key=lambda pin: pin[1])).check()
