"""og_core_pair: the error amplifier's input pair as a common-centroid quad with dummies at its ends."""

import klayout.db as db

from ourgauge import area, core
from ourgauge.layout import draw

CELL = "og_core_pair"
HALVES = 2
MIN_FINGER = area.MOS_MIN_W
FINGER_LIMIT = area.FINGER_LIMIT

# only the pin stubs may enter the band above the pin edge
BAND = 1500
PIN_Y = BAND + 500

# between the rows' ring centre lines, which leaves 380 nm between their nsdm rings while their wells still overlap
ROW_GAP = 920

# drain tracks above and below the source track in each row
TRACK_PITCH = 1000

# gate tracks in the channel between the rows, either side of its centre
CHANNEL_OFFSET = 300

# trunk offsets from the quad's centre
DRAIN_TRUNK = 1500
GATE_UPPER = 3000
GATE_LOWER = 4500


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
    half = draw.device(first["kind"], w=finger, l=first["l"], nf=fingers, guard=1)
    dummy = draw.device(first["kind"], w=finger, l=first["l"], nf=1, guard=1)
    return [half, dummy]


def _frame(mos):
    """(left, bottom, width, height) of the centre line of a cell's guard ring."""
    outer, inner = mos.ring
    left, bottom = (outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2
    return left, bottom, (outer.right + inner.right) // 2 - left, (outer.top + inner.top) // 2 - bottom


class _Placed:
    """A device cell placed in the block, drawing in its own coordinates."""

    def __init__(self, block, mos, trans):
        self.block, self.mos, self.trans = block, mos, trans
        block.insert(db.CellInstArray(mos.cell.cell_index(), trans))

    def point(self, x, y):
        placed = self.trans * db.Point(x, y)
        return draw.um(placed.x / 1000), draw.um(placed.y / 1000)

    def box(self, layer, shape):
        placed = self.trans * shape
        draw.box(self.block, layer, placed.left, placed.bottom, placed.right, placed.top)

    def strip_x(self, index):
        return self.point(self.mos.strips[index].center().x, 0)[0]

    def track_y(self, local):
        return self.point(0, local)[1]


def build(layout, design):
    first, second = pair(design)
    half_name, dummy_name = (name for name, _, _ in devices(design))
    half, dummy = draw.mos(layout, half_name), draw.mos(layout, dummy_name)
    tail = first["pins"]["S"]
    gate = {first["name"]: first["pins"]["G"], second["name"]: second["pins"]["G"]}
    drain = {first["name"]: first["pins"]["D"], second["name"]: second["pins"]["D"]}

    _, _, half_width, height = _frame(half)
    _, _, dummy_width, dummy_height = _frame(dummy)
    if dummy_height != height:
        raise draw.DrawError(f"{dummy_name} is {dummy_height} nm tall, {half_name} {height} nm")
    reach = GATE_LOWER + draw.MIN_PAD["met1"] // 2
    if min(half.top[-1].right - _frame(half)[0], half_width + _frame(half)[0] - half.top[0].left) < reach:
        raise draw.DrawError(f"{half_name}: its gate bars do not reach the gate legs {reach} nm from the quad's centre")
    if layout.cell(CELL) is not None:
        raise draw.DrawError(f"the layout already holds a cell {CELL}")
    cell = layout.create_cell(CELL)

    # rows of A B over B A between dummies, the upper one mirrored to face the channel
    margin = max(_frame(mos)[0] - mos.cell.bbox().left for mos in (half, dummy))
    base = BAND + max(_frame(mos)[1] - mos.cell.bbox().bottom for mos in (half, dummy))
    upper = base + 2 * height + ROW_GAP
    columns = [margin, margin + dummy_width, margin + dummy_width + half_width,
               margin + dummy_width + 2 * half_width, margin + 2 * dummy_width + 2 * half_width]
    centre = columns[2]
    rows = []
    for y, mirror, order in ((base, False, (second, first)), (upper, True, (first, second))):
        placed = []
        for x, mos, device in zip(columns, (dummy, half, half, dummy), (None, *order, None)):
            left, bottom, _, _ = _frame(mos)
            shift = y + bottom if mirror else y - bottom
            placed.append((_Placed(cell, mos, db.Trans(0, mirror, x - left, shift)), device))
        rows.append(placed)

    middle = (half.strips[0].bottom + half.strips[0].top) // 2 // 5 * 5
    pins = []

    # sources, drains and rings of each row on met2 tracks
    tracks = []
    for row in rows:
        left_device, right_device = row[1][1], row[2][1]
        source_y = row[0][0].track_y(middle)
        found = {tail: source_y,
                 drain[left_device["name"]]: row[1][0].track_y(middle - TRACK_PITCH),
                 drain[right_device["name"]]: row[2][0].track_y(middle + TRACK_PITCH)}
        tracks.append(found)
        draw.wire(cell, "met2", columns[0], source_y, columns[-1], source_y)
        for device in (left_device, right_device):
            y = found[drain[device["name"]]]
            draw.wire(cell, "met2", columns[1], y, columns[3], y)
        for placed, device in row:
            for index in range(len(placed.mos.strips)):
                net = tail if device is None or index % 2 == 0 else drain[device["name"]]
                draw.via(cell, placed.strip_x(index), found[net], "met1", "met2")
        for x in columns:
            draw.via(cell, x, source_y, "li", "met3" if x == centre else "met2")

    # gates strapped along their bars on the channel side, dummy gates tied to their first strip
    bar_y = []
    for row in rows:
        for placed, device in row:
            mos = placed.mos
            if device is None:
                strip, bar = mos.strips[0], mos.bottom[0]
                placed.box("met1", db.Box(strip.left, bar.bottom, bar.left + bar.height(), strip.bottom + bar.height()))
                continue
            placed.box("met1", db.Box(mos.top[0].left, mos.top[0].bottom, mos.top[-1].right, mos.top[-1].top))
        bar_y.append(row[1][0].track_y(half.top[0].center().y))

    # the gates cross in the channel, each on its own track from its upper half down through its lower half
    channel = (bar_y[0] + bar_y[1]) // 2 // 5 * 5
    for device, sign, track in ((first, -1, channel + CHANNEL_OFFSET), (second, 1, channel - CHANNEL_OFFSET)):
        start, end = centre + sign * GATE_UPPER, centre - sign * GATE_LOWER
        draw.via(cell, start, bar_y[1], "met1", "met3")
        draw.wire(cell, "met3", start, bar_y[1], start, track)
        draw.via(cell, start, track, "met2", "met3")
        draw.wire(cell, "met2", start, track, end, track)
        draw.via(cell, end, track, "met2", "met3")
        draw.wire(cell, "met3", end, track, end, PIN_Y)
        draw.via(cell, end, bar_y[0], "met1", "met3")
        draw.via(cell, end, PIN_Y, "met2", "met3")
        draw.pin(cell, pins, gate[device["name"]], end, PIN_Y)

    # trunks down to the pins
    # both drain trunks end at the higher drain track to give the two drains the same met3
    drains = (drain[first["name"]], drain[second["name"]])
    drain_top = max(found[net] for found in tracks for net in drains) + (draw.MIN_PAD["met3"] - draw.WIDTH["met3"]) // 2
    for net, x in ((drains[0], centre - DRAIN_TRUNK), (tail, centre), (drains[1], centre + DRAIN_TRUNK)):
        ys = [found[net] for found in tracks]
        draw.wire(cell, "met3", x, PIN_Y, x, max(ys) if net == tail else drain_top)
        if net != tail:
            for y in ys:
                draw.via(cell, x, y, "met2", "met3")
        draw.via(cell, x, PIN_Y, "met2", "met3")
        draw.pin(cell, pins, net, x, PIN_Y)

    return draw.Block(cell, sorted(pins, key=lambda pin: pin[1])).check()
