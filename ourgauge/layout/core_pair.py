"""og_core_pair: the error amplifier's input pair as a common-centroid quad, B A over A B, with a dummy at each end of
both rows that shares the outer source strip of its half. All eight cells stand in one n-well on the common source
inside one guard ring, whose crossbar between the rows keeps every diffusion within the kit's latch-up reach of a
tap."""

import klayout.db as db

from ourgauge import area, core
from ourgauge.layout import draw

CELL = "og_core_pair"
HALVES = 2
MIN_FINGER = area.MOS_MIN_W
FINGER_LIMIT = area.FINGER_LIMIT

# kit rules that set the quad's spacing, in nm
DIFF_SPACE = 300
TAP_SPACE = 270
CONTACT_SPACE = 190
WELL_OVER_TAP = 330
IMPLANT_SPACE = 380

# between the diffusions of the two halves of a row
GAP = DIFF_SPACE


PIN_Y = draw.ROUTE_BAND + draw.MIN_PAD["met3"] // 2
# the vias on the lower row's lowest met2 track keep this far above the pins' vias
PIN_CLEAR = max(draw.MIN_PAD[metal] + draw.SPACE[metal] for metal in ("met2", "met3"))
# no diffusion lies farther than this from the line of a tap bar (LU.3)
REACH = 15000

# drain tracks above and below the source track in each row
TRACK_PITCH = 1000

# trunk offsets from the quad's centre
DRAIN_TRUNK = 1500
GATE_UPPER = 3000
GATE_LOWER = 4500
# the gate tracks run this far below the lower row's gate bars, one pitch apart
GATE_DROP = 1500
GATE_PITCH = 1000
# a met3 leg that ends on a via runs on past it, so that the via's pad adds the same area on every leg
OVERRUN = (draw.MIN_PAD["met3"] - draw.WIDTH["met3"]) // 2


def pair(design):
    """The two input devices from og_core's table, checked to be one size with their wells on the common source."""
    found = [device for device in core.devices(design) if device["part"] == "pair"]
    if len(found) != 2:
        raise draw.DrawError(f"og_core has {len(found)} devices in its pair, expected two")
    first, second = found
    if (first["kind"], first["w"], first["l"]) != (second["kind"], second["w"], second["l"]):
        raise draw.DrawError(f"{first['name']} and {second['name']} differ in kind or size")
    tail = first["pins"]["S"]
    for device in found:
        if device["kind"] != "pfet":
            raise draw.DrawError(f"{device['name']} is a {device['kind']}, expected a pfet")
        if device["pins"]["S"] != tail or device["pins"]["B"] != tail:
            raise draw.DrawError(f"{device['name']}: source and body must both be on {tail}")
    return first, second


def fold(w):
    """(fingers, finger width) of each half: the fewest fingers that keep every strip in reach of the ring."""
    for fingers in range(1, 65):
        finger = round(w / (HALVES * fingers), 2)
        if finger < MIN_FINGER:
            break
        if finger <= FINGER_LIMIT and abs(finger * fingers * HALVES - w) <= 1e-3 * w:
            return fingers, finger
    raise draw.DrawError(f"no folding of W = {w:g} um into {HALVES} halves within {FINGER_LIMIT:g} um fingers")


def devices(design):
    first, _ = pair(design)
    fingers, finger = fold(first["w"])
    half = draw.device(first["kind"], w=finger, l=first["l"], nf=fingers, guard=0)
    dummy = draw.device(first["kind"], w=finger, l=first["l"], nf=1, guard=0)
    return [half, dummy]


# device cells without their own rings


class _Placed:
    """A device cell placed in the block, its diffusion's lower left corner at (x, y) after any flip."""

    def __init__(self, block, mos, x, y, flip_x=False, flip_y=False):
        self.block, self.mos = block, mos
        rotation, mirror = (2, not flip_y) if flip_x else (0, flip_y)
        moved = db.Trans(rotation, mirror, 0, 0) * mos.diff
        self.trans = db.Trans(rotation, mirror, x - moved.left, y - moved.bottom)
        block.insert(db.CellInstArray(mos.cell.cell_index(), self.trans))

    @property
    def diff(self):
        return self.trans * self.mos.diff

    def strip(self, index):
        return self.trans * self.mos.strips[index]

    def bars(self, which):
        return [self.trans * bar for bar in getattr(self.mos, which)]

    def box(self, name, shape):
        placed = self.trans * shape
        draw.box(self.block, name, placed.left, placed.bottom, placed.right, placed.top)


def _margins(mos):
    """(below, above) the diffusion: the least distance from it to the edge of a tap, past the poly contacts."""
    return (max(TAP_SPACE, CONTACT_SPACE + mos.diff.bottom - mos.contacts.bottom),
            max(TAP_SPACE, CONTACT_SPACE + mos.contacts.top - mos.diff.top))


def _reach(cells, lines):
    """Refuses a cell whose diffusion reaches farther than REACH from every tap line."""
    for placed in cells:
        low, high = placed.diff.bottom, placed.diff.top
        points = [low, high] + [(a + b) // 2 for a, b in zip(lines, lines[1:]) if low < (a + b) // 2 < high]
        if any(min(abs(y - line) for line in lines) > REACH for y in points):
            raise draw.DrawError(f"{placed.mos.cell.name}: its diffusion lies beyond {REACH} nm of the ring's taps")


def _row(cell, half, dummy, y, flip_y, left):
    """A dummy, a half, a gap, a mirrored half and a mirrored dummy; each dummy shares its inner strip with the
    half beside it."""
    first = _Placed(cell, dummy, left, y, flip_y=flip_y)
    x = first.strip(-1).center().x - (half.strips[0].center().x - half.diff.left)
    second = _Placed(cell, half, x, y, flip_y=flip_y)
    third = _Placed(cell, half, second.diff.right + GAP, y, flip_x=True, flip_y=flip_y)
    x = third.strip(0).center().x - (dummy.diff.right - dummy.strips[-1].center().x)
    fourth = _Placed(cell, dummy, x, y, flip_x=True, flip_y=flip_y)
    return [first, second, third, fourth]


def build(layout, design):
    first, second = pair(design)
    if GAP < DIFF_SPACE:
        raise draw.DrawError(f"{CELL}: its halves stand {GAP} nm apart, closer than the kit's {DIFF_SPACE} nm")
    half_name, dummy_name = (name for name, _, _ in devices(design))
    half, dummy = draw.bare_mos(layout, half_name), draw.bare_mos(layout, dummy_name)
    if dummy.diff.height() != half.diff.height():
        raise draw.DrawError(f"{dummy_name} is {dummy.diff.height()} nm wide, {half_name} {half.diff.height()} nm")
    if layout.cell(CELL) is not None:
        raise draw.DrawError(f"the layout already holds a cell {CELL}")
    tail = first["pins"]["S"]
    gate = {first["name"]: first["pins"]["G"], second["name"]: second["pins"]["G"]}
    drain = {first["name"]: first["pins"]["D"], second["name"]: second["pins"]["D"]}
    cell = layout.create_cell(CELL)

    # ring lines, the n-well around them on the block's left edge and at least on the pin band; the lower row
    # stands high enough for its lowest track to clear the pins' vias
    edge = draw.TAP // 2 + WELL_OVER_TAP
    below, above = (max(pair) for pair in zip(_margins(half), _margins(dummy)))
    rise = half.strips[0].center().y - half.diff.bottom - TRACK_PITCH
    floor = max(draw.PIN_BAND + edge + draw.TAP // 2 + below, PIN_Y + PIN_CLEAR - rise)
    left_line, bottom_line = edge, floor - below - draw.TAP // 2
    left = left_line + draw.TAP // 2 + TAP_SPACE

    # B A over A B: the lower row's halves face up, the upper row is turned over to face the channel
    lower = _row(cell, half, dummy, bottom_line + draw.TAP // 2 + below, False, left)
    middle_line = lower[0].diff.top + above + draw.TAP // 2
    upper = _row(cell, half, dummy, middle_line + draw.TAP // 2 + above, True, left)
    top_line = upper[0].diff.top + below + draw.TAP // 2
    right_line = lower[-1].diff.right + TAP_SPACE + draw.TAP // 2
    rows = [list(zip(lower, (None, first, second, None))), list(zip(upper, (None, second, first, None)))]
    centre = (lower[1].diff.right + lower[2].diff.left) // 2
    lines = [bottom_line, middle_line, top_line]
    _reach(lower + upper, lines)

    # one n-well on the common source, one ring with a crossbar between the rows, and the psdm of each row in one
    draw.tap_ring(cell, [left_line, right_line], lines, "nsdm")
    draw.fill_gaps(cell, "psdm", IMPLANT_SPACE)
    for name in ("nwell", "hvi"):
        draw.box(cell, name, left_line - edge, bottom_line - edge, right_line + edge, top_line + edge)

    # sources, drains and the ring of each row on met2 tracks; the left half's drain track runs below the source
    # track and the right half's above it
    tracks = []
    for row in rows:
        (_, left_device), (_, right_device) = row[1], row[2]
        middle = row[1][0].strip(0).center().y
        found = {tail: middle, drain[left_device["name"]]: middle - TRACK_PITCH,
                 drain[right_device["name"]]: middle + TRACK_PITCH}
        tracks.append(found)
        draw.wire(cell, "met2", left_line, middle, right_line, middle)
        for x in (left_line, right_line):
            draw.via(cell, x, middle, "li", "met2")
        trunk = {drain[first["name"]]: centre - DRAIN_TRUNK, drain[second["name"]]: centre + DRAIN_TRUNK}
        vias = set()
        for placed, device in row:
            for index in range(len(placed.mos.strips)):
                net = tail if device is None or index % 2 == 0 else drain[device["name"]]
                vias.add((placed.strip(index).center().x, found[net]))
        for device in (left_device, right_device):
            net = drain[device["name"]]
            xs = [x for x, y in vias if y == found[net]] + [trunk[net]]
            draw.wire(cell, "met2", min(xs), found[net], max(xs), found[net])
        for x, y in sorted(vias):
            draw.via(cell, x, y, "met1", "met2")

    # gates strapped along their bars on the channel side, dummy gates tied to their outer strip
    bar_y = []
    for row in rows:
        for placed, device in row:
            own = placed.mos
            if device is None:
                strip, bar = own.strips[0], own.bottom[0]
                placed.box("met1", db.Box(strip.left, bar.bottom, bar.left + bar.height(), strip.bottom + bar.height()))
                continue
            placed.box("met1", db.Box(own.top[0].left, own.top[0].bottom, own.top[-1].right, own.top[-1].top))
        bar_y.append(row[1][0].bars("top")[0].center().y)

    # each gate crosses below the channel on its own met2 track, from its upper half's bar down through its lower
    # half's bar to its pin; both upper legs reach past the lower track, so both gates carry the same met3
    low = bar_y[0] - GATE_DROP - GATE_PITCH
    if low - PIN_CLEAR < max(tracks[0].values()):
        raise draw.DrawError(f"{half_name} is too narrow for the gate tracks above its drain tracks")
    for device, sign, track in ((first, 1, low + GATE_PITCH), (second, -1, low)):
        start, end = centre + sign * GATE_UPPER, centre - sign * GATE_LOWER
        for x, placed in ((start, rows[1][2 if sign > 0 else 1][0]), (end, rows[0][1 if sign > 0 else 2][0])):
            if not any(bar.left + draw.MIN_PAD["met1"] <= x <= bar.right - draw.MIN_PAD["met1"]
                       for bar in placed.bars("top")):
                raise draw.DrawError(f"{CELL}: no gate bar of {device['name']} under its gate leg at x = {x} nm")
        draw.via(cell, start, bar_y[1], "met1", "met3")
        draw.wire(cell, "met3", start, bar_y[1], start, low - OVERRUN)
        draw.via(cell, start, track, "met2", "met3")
        draw.wire(cell, "met2", start, track, end, track)
        draw.via(cell, end, track, "met2", "met3")
        draw.via(cell, end, bar_y[0], "met1", "met3")
        draw.wire(cell, "met3", end, bar_y[0], end, PIN_Y)
        draw.via(cell, end, PIN_Y, "met2", "met3")

    pins = []
    for device, sign in ((first, 1), (second, -1)):
        draw.pin(cell, pins, gate[device["name"]], centre - sign * GATE_LOWER, PIN_Y)

    # trunks down to the pins; both drain trunks end at the highest drain track, so both drains carry the same met3
    drains = (drain[first["name"]], drain[second["name"]])
    drain_top = max(found[net] for found in tracks for net in drains) + OVERRUN
    for net, x in ((drains[0], centre - DRAIN_TRUNK), (tail, centre), (drains[1], centre + DRAIN_TRUNK)):
        ys = [found[net] for found in tracks]
        draw.wire(cell, "met3", x, PIN_Y, x, max(ys) if net == tail else drain_top)
        for y in ys:
            draw.via(cell, x, y, "met2", "met3")
        draw.via(cell, x, PIN_Y, "met2", "met3")
        draw.pin(cell, pins, net, x, PIN_Y)

    return draw.Block(cell, sorted(pins, key=lambda pin: pin[1])).check()
