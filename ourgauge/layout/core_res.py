"""og_core_res: every resistor of og_core's core in one p-tap ring.

R1 and R2 of the bandgap are interleaved in one row of res_high_po segments with a dummy at each end, and the row lies
on top. Below it lie the compensation's RZ and the cascode bias's RB, each in a tier of its own, with the sink's RG at
the far end of the shorter one, or in a tier of its own where that takes less area. Every cell is turned so that its
segments run along the pin edge, the generators draw no ring, and neighbouring cells keep the spacing that the
generator keeps between its own segments.

The chains' ends come down to the pin edge on met2 stubs, those of the row beside it. Nothing is drawn on via2 or
above, so CC's plate can be placed over the row (plate_site)."""

import dataclasses
import itertools

import klayout.db as db

from ourgauge import core
from ourgauge.layout import draw

CELL = "og_core_res"
ZERO, BIAS, SINK = "compensation", "vcbias", "sink"
# the chains below the row, from the pin edge up; RG takes the far end of one of their tiers or a tier of its own
TIERS = ((ZERO, "RZ"), (BIAS, "RB"))
GATE = (SINK, "RG")
# R2 spans the row from its first active segment to its last, R1 sits inside it
OUTER, INNER = "r2", "r1"
LEFT, RIGHT = 0, 1
TURN = db.Trans.M45
POLY = (66, 20)
RPM = (86, 20)

# segments of two cells keep the generator's own spacing between segments, side by side and end to end
SPACING = 480
# the ring: poly.9 from the resistors, tap and li as wide as a contact, contacts as the generator spaces them
TAP_SPACE = 480
TAP = 170
CONTACT = 170
CONTACT_PITCH = 340
CONTACT_CORNER = 420
PSDM_OVER = 125
RING = TAP_SPACE + TAP // 2
EDGE = TAP_SPACE + TAP + PSDM_OVER

# R1's links fill the outer end of the pad and R2's hops its inner end, both on met2. The vias and met2 of R1's links
# add to R1 alone and lower R2/R1 (about 3 ohm a link in the default design's 81 kohm by a hand estimate, 0.007 %)
STACK = 1000
HOP = 400

# room beside the row for two stubs and the ring's VSS stub, as first tried; the block widens a pitch a side at a time
SIDE = 1745
WIDENINGS = 8
# capm.2b_a: CC's plate keeps met3 and via2 of other nets this far off, and the site holds that margin
PLATE_CLEAR = 1340
PLATE_ASPECT = 1.5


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
    """The row's cell, then RZ's, RB's and RG's, all without a ring."""
    kind, w, l = _segment(design)
    entries = [draw.device(kind, w=w, l=l, nx=len(row(design)), guard=0)]
    for part, what in TIERS + (GATE,):
        found = chain(design, part)
        kind, w, l = _generator(found, what)
        entries.append(draw.device(kind, w=w, l=l, nx=len(found), guard=0))
    return entries


# the generators' cells

@dataclasses.dataclass
class Segments:
    """A ringless res_high_po cell: per segment left to right, its poly and its bottom and top met1 contact pads."""

    cell: db.Cell
    poly: list
    pads: list
    rpm: db.Box


def _boxes(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return sorted((polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()),
                  key=lambda box: (box.left, box.bottom))


def segments(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise draw.DrawError(f"no device cell {name}")
    poly = _boxes(layout, cell, POLY)
    metal = _boxes(layout, cell, draw.LAYERS["met1"])
    rpm = _boxes(layout, cell, RPM)
    if not poly or len(rpm) != 1:
        raise draw.DrawError(f"{name}: {len(poly)} poly segments under {len(rpm)} rpm shapes, expected one rpm")
    if len(metal) != 2 * len(poly):
        raise draw.DrawError(f"{name}: {len(metal)} met1 pads for {len(poly)} segments")
    pads = [tuple(metal[i:i + 2]) for i in range(0, len(metal), 2)]
    for segment, (low, high) in zip(poly, pads):
        if not (segment.left <= low.left and low.right <= segment.right) or low.left != high.left \
                or low.top >= high.bottom:
            raise draw.DrawError(f"{name}: the met1 pads do not pair onto the segments")
    for below, above in zip(poly, poly[1:]):
        if above.left <= below.right:
            raise draw.DrawError(f"{name}: poly segments overlap")
    return Segments(cell, poly, pads, rpm[0])


def kit_spacing(cells):
    """The space that the generator keeps between two segments of one cell, the widest found."""
    gaps = [above.left - below.right for found in cells for below, above in zip(found.poly, found.poly[1:])]
    if not gaps:
        raise draw.DrawError("no cell has two segments to take the generator's spacing from")
    return max(gaps)


@dataclasses.dataclass
class Placed:
    """A cell turned and placed: its segments' poly bottom to top, their pads as (left, right), and its rpm."""

    name: str
    trans: db.Trans
    poly: list
    pads: list
    rpm: db.Box

    @property
    def core(self):
        found = db.Box()
        for box in self.poly:
            found += box
        return found


def _place(found, x, y):
    """The turned cell with the lower left corner of its poly at (x, y)."""
    extent = TURN * db.Box(found.poly[0].p1, found.poly[-1].p2)
    trans = db.Trans(TURN, x - extent.left, y - extent.bottom)
    return Placed(found.cell.name, trans, [trans * box for box in found.poly],
                  [tuple(trans * pad for pad in pair) for pair in found.pads], trans * found.rpm)


def check_spacing(placed, kit):
    """Raises unless every two segments of different cells stand at least the generator's spacing apart."""
    for first, second in itertools.combinations(placed, 2):
        for one in first.poly:
            for other in second.poly:
                dx = max(other.left - one.right, one.left - other.right, 0)
                dy = max(other.bottom - one.top, one.bottom - other.top, 0)
                gap = (dx * dx + dy * dy) ** 0.5
                if gap < kit:
                    raise draw.DrawError(f"segments of {first.name} and {second.name} stand {gap:.0f} nm apart "
                                         f"at {one.center()} and {other.center()}, the generator keeps {kit}")


# the plan: shapes to draw, and the met1 and met2 of each net that the routes must clear

class Plan:
    def __init__(self, bounds):
        self.bounds = bounds
        self.shapes = []
        self.vias = []
        self.metal = {"met1": [], "met2": []}
        self.pins = []
        self.length = 0

    def box(self, layer, box, net=None):
        self.shapes.append((layer, box))
        if layer in self.metal:
            self.metal[layer].append((box, net))

    def wire(self, layer, x0, y0, x1, y1, width, net):
        half = width // 2
        self.box(layer, db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net)

    def via(self, x, y, low, high, net, width=0, height=0):
        self.vias.append((x, y, low, high, width, height))
        levels = draw.METALS[draw.METALS.index(low):draw.METALS.index(high) + 1]
        for below, above in zip(levels, levels[1:]):
            for metal in (below, above):
                if metal in self.metal:
                    w, h = _pad(below, metal, width, height)
                    self.metal[metal].append((db.Box(x - w // 2, y - h // 2, x + w - w // 2, y + h - h // 2), net))

    def pin(self, net, x, y):
        top = max(box.top for box, owner in self.metal["met2"] if owner == net and box.contains(db.Point(x, y)))
        stub = db.Box(x - draw.PIN_WIDTH // 2, 0, x + draw.PIN_WIDTH // 2, top)
        self.shapes.append(("met2", stub))
        self.metal["met2"].append((stub, net))
        self.pins.append((net, x))

    def draw(self, cell):
        for layer, box in self.shapes:
            if isinstance(layer, tuple):
                cell.shapes(cell.layout().layer(*layer)).insert(box)
            else:
                draw.box(cell, layer, box.left, box.bottom, box.right, box.top)
        for x, y, low, high, width, height in self.vias:
            draw.via(cell, x, y, low, high, width, height)


def _pad(below, metal, width, height):
    """(width, height) of the pad that draw.via puts on metal for the cut above below."""
    _, cut, _, enclose_below, enclose_above = draw.CUTS[below]
    side = cut + 2 * max(enclose_below, enclose_above) + 4 * draw.GRID
    w, h = draw._up(max(width, side)), draw._up(max(height, side))
    return max(draw.MIN_PAD[metal], w), max(draw.MIN_PAD[metal], h)


# wiring of the chains

def _links(positions, first_end):
    """(lower, upper, end) of each link of a serpentine chain, and its two free ends as (position, end)."""
    links = [(lower, upper, first_end ^ (k % 2)) for k, (lower, upper) in enumerate(zip(positions, positions[1:]))]
    if not links:
        return links, (positions[0], 1 - first_end), (positions[0], first_end)
    return links, (positions[0], 1 - links[0][2]), (positions[-1], 1 - links[-1][2])


def _nets(found, positions, links, start):
    """{(position, end): net} of every pad of a chain."""
    nets = {}
    ends = [start[1]] + [end for _, _, end in links]
    for device, position, end in zip(found, positions, ends):
        nets[(position, end)] = device["pins"]["P"]
        nets[(position, 1 - end)] = device["pins"]["M"]
    return nets


@dataclasses.dataclass
class End:
    """A chain end to be pinned: its net, its contact pad, the width of its met1 and the way it must leave."""

    net: str
    pad: db.Box
    width: int
    side: int
    outward: bool


def _width(pad):
    """The met1 that leaves a pad: as tall as the pad, and no narrower than a via's pad so that none juts out."""
    return max(_pad("met1", "met1", 0, 0)[1], pad.height())


def _row(plan, design, placed):
    """R1 and R2 linked along the row, the dummies' pads on VSS; their ends as End."""
    parts = row(design)
    pads = placed.pads
    y = [pair[LEFT].center().y for pair in pads]

    # tracks: R1 stacks and links at the outer end of each pad, R2 hops at its inner end
    left, right = pads[0]
    outer_track = (left.left + STACK // 2, right.right - STACK // 2)
    inner_track = (left.right - HOP // 2, right.left + HOP // 2)
    if left.width() < STACK + HOP + draw.SPACE["met2"]:
        raise draw.DrawError("the row's contact pads are too short for two wire tracks")
    pad_width = left.height()

    ends = []
    nets = {(0, LEFT): "VSS", (0, RIGHT): "VSS", (len(parts) - 1, LEFT): "VSS", (len(parts) - 1, RIGHT): "VSS"}
    for part in (INNER, OUTER):
        found = chain(design, part)
        positions = [index for index, role in enumerate(parts) if role == part]
        # an odd chain has one end on the right, R1's last segment and R2's first, so they leave on opposite sides
        first_end = RIGHT if part == INNER or len(positions) % 2 == 0 else LEFT
        links, start, finish = _links(positions, first_end)
        chain_nets = _nets(found, positions, links, start)
        nets.update(chain_nets)
        for lower, upper, end in links:
            net = chain_nets[(upper, end)]
            if lower + 1 == upper:
                plan.box("met1", db.Box(pads[lower][end].left, pads[lower][end].top,
                                        pads[upper][end].right, pads[upper][end].bottom), net)
                continue
            track, width = (outer_track[end], STACK) if part == INNER else (inner_track[end], HOP)
            for position in (lower, upper):
                if y[position] - pad_width // 2 < draw.ROUTE_BAND:
                    raise draw.DrawError(f"{part} link at segment {position} lies in the routing band")
                plan.via(track, y[position], "met1", "met2", net, width, pad_width)
            plan.wire("met2", track, y[lower], track, y[upper], width, net)
        for position, end in (start, finish):
            pad = pads[position][end]
            ends.append(End(chain_nets[(position, end)], pad, _width(pad), end, True))
    for (position, end), net in nets.items():
        plan.metal["met1"].append((pads[position][end], net))
    return ends


def _lower(plan, found, placed, flip, first_end):
    """A chain below the row linked along its cell on met1, first device at the top if flip; its ends as End."""
    positions = list(range(len(found)))
    if flip:
        positions.reverse()
    links, start, finish = _links(positions, first_end)
    nets = _nets(found, positions, links, start)
    for lower, upper, end in links:
        below, above = sorted((placed.pads[lower][end], placed.pads[upper][end]), key=lambda box: box.bottom)
        plan.box("met1", db.Box(below.left, below.top, below.right, above.bottom), nets[(upper, end)])
    for (position, end), net in nets.items():
        plan.metal["met1"].append((placed.pads[position][end], net))
    ends = []
    for position, end in (start, finish):
        pad = placed.pads[position][end]
        ends.append(End(nets[(position, end)], pad, _width(pad), end, False))
    return ends


# lanes: each end leaves its pad on met1 along its own segment, climbs on met1 to the routing band's edge if it lies
# below it, and goes down to the pin edge on a met2 stub

def _blocked(intervals, x):
    return any(low < x < high for low, high in intervals)


def _candidates(anchor, low, high, intervals):
    """Points of [low, high] on the grid outside every open interval, nearest anchor first."""
    points = {anchor, draw._up(low), draw._down(high)}
    for a, b in intervals:
        points.update((draw._down(a), draw._up(b)))
    points = [draw._down(x) for x in points]
    return sorted((x for x in set(points) if low <= x <= high and not _blocked(intervals, x)),
                  key=lambda x: (abs(x - anchor), x))


def _route(plan, net, ends):
    """One stub for ends (all of net), or None when no x takes them all."""
    met1_space, met2_space = draw.SPACE["met1"], draw.SPACE["met2"]
    heights = [end.pad.center().y for end in ends]
    via_y = max(min(heights), draw.ROUTE_BAND)
    low_y, high_y = min(heights), max(max(heights), via_y)
    on_via = [end.width for end in ends if end.pad.center().y == via_y]
    via_width, via_height = _pad("met1", "met1", 0, max(on_via, default=0))
    column = via_width
    stub_top = via_y + max(draw.PIN_WIDTH, via_height) // 2
    other_met1 = [box for box, owner in plan.metal["met1"] if owner != net]
    other_met2 = [box for box, owner in plan.metal["met2"] if owner != net]

    low, high = plan.bounds.left + draw.PIN_WIDTH // 2, plan.bounds.right - draw.PIN_WIDTH // 2
    intervals = [(x - draw.PIN_PITCH, x + draw.PIN_PITCH) for _, x in plan.pins]
    for box in other_met2:
        if box.bottom < stub_top + met2_space:
            reach = met2_space + draw.PIN_WIDTH // 2
            intervals.append((box.left - reach, box.right + reach))
    if high_y > low_y:
        for box in other_met1:
            if box.bottom < high_y + via_height // 2 + met1_space and box.top > low_y - column // 2 - met1_space:
                intervals.append((box.left - met1_space - column // 2, box.right + met1_space + column // 2))

    # each end reaches along its own row of pads until the first met1 of another net
    for end in ends:
        y, half = end.pad.center().y, end.width // 2
        reach_low, reach_high = plan.bounds.left, plan.bounds.right
        for box in other_met1:
            if box.bottom < y + half + met1_space and box.top > y - half - met1_space:
                if box.left >= end.pad.right:
                    reach_high = min(reach_high, box.left - met1_space - via_width // 2)
                elif box.right <= end.pad.left:
                    reach_low = max(reach_low, box.right + met1_space + via_width // 2)
                else:
                    return None
        if end.outward:
            if end.side == LEFT:
                reach_high = min(reach_high, end.pad.left - met2_space - draw.PIN_WIDTH // 2)
            else:
                reach_low = max(reach_low, end.pad.right + met2_space + draw.PIN_WIDTH // 2)
        low, high = max(low, reach_low), min(high, reach_high)
    if low > high:
        return None

    anchors = [end.pad.left if end.side == LEFT else end.pad.right for end in ends]
    found = _candidates(sum(anchors) // len(anchors), low, high, intervals)
    if not found:
        return None
    x = found[0]

    for end in ends:
        y = end.pad.center().y
        plan.box("met1", db.Box(min(x - via_width // 2, end.pad.left), y - end.width // 2,
                                max(x + via_width // 2, end.pad.right), y + end.width - end.width // 2), net)
        plan.length += abs(x - (end.pad.left if end.side == LEFT else end.pad.right))
    if high_y > low_y:
        plan.wire("met1", x, low_y, x, high_y, column, net)
        plan.length += high_y - low_y
    plan.via(x, via_y, "met1", "met2", net, 0, via_height)
    plan.pin(net, x, via_y)
    return x


def _pin_all(plan, ends):
    """Stubs for every end: the row's first, then the others from the highest down, so that lower ends pass
    inside the higher ones; ends of one net share a stub where one x takes them all."""
    groups = {}
    for end in ends:
        groups.setdefault(end.net, []).append(end)
    order = sorted(groups.values(), key=lambda group: (not any(end.outward for end in group),
                                                       -max(end.pad.center().y for end in group)))
    for group in order:
        if _route(plan, group[0].net, group) is not None:
            continue
        for end in sorted(group, key=lambda end: -end.pad.center().y):
            if _route(plan, end.net, [end]) is None:
                return False
    return True


# the ring

def _ring(plan, centre):
    """A p-tap ring whose tap and li run on centre, a box, with the generator's contacts along every side."""
    half = TAP // 2
    sides = [db.Box(centre.left - half, centre.bottom - half, centre.right + half, centre.bottom + half),
             db.Box(centre.left - half, centre.top - half, centre.right + half, centre.top + half),
             db.Box(centre.left - half, centre.bottom - half, centre.left + half, centre.top + half),
             db.Box(centre.right - half, centre.bottom - half, centre.right + half, centre.top + half)]
    for box in sides:
        plan.box("tap", box)
        plan.box("li", box)
    for start, stop, fixed, vertical in ((centre.left, centre.right, centre.bottom, False),
                                         (centre.left, centre.right, centre.top, False),
                                         (centre.bottom, centre.top, centre.left, True),
                                         (centre.bottom, centre.top, centre.right, True)):
        room = stop - start - 2 * CONTACT_CORNER
        count = (room - CONTACT) // CONTACT_PITCH + 1
        first = start + CONTACT_CORNER + (room - (count - 1) * CONTACT_PITCH - CONTACT) // 2 // draw.GRID * draw.GRID
        for k in range(count):
            at = first + k * CONTACT_PITCH
            box = db.Box(fixed - half, at, fixed + half, at + CONTACT) if vertical else \
                db.Box(at, fixed - half, at + CONTACT, fixed + half)
            plan.box("licon", box)
    plan.box("psdm", centre.enlarged(half + PSDM_OVER, half + PSDM_OVER))


# the block

@dataclasses.dataclass
class Floor:
    """Where every cell lies for one interior width, in nm; the interior is the poly's extent inside the ring."""

    row: Placed
    tiers: list
    gate: Placed
    interior: db.Box


def _arrange(cells, width, beside):
    """The tiers from the pin edge up, each chain at the interior's left and RG at the right end of the shorter
    one's tier, level with its top, or in a tier of its own unless beside; the row centred on top."""
    row_cell, tier_cells, gate_cell = cells
    left, bottom = EDGE, draw.PIN_BAND + EDGE
    lengths = [(TURN * cell.poly[0]).width() for cell in tier_cells]
    shorter = lengths.index(min(lengths)) if beside else None
    gate_length, gate_height = (TURN * gate_cell.poly[0]).width(), (TURN * gate_cell.poly[0]).height()

    tiers, y = [], bottom
    gate = None
    for index, cell in enumerate(tier_cells):
        placed = _place(cell, left, y)
        height = placed.core.height()
        if index == shorter:
            height = max(height, gate_height)
            gate = _place(gate_cell, left + width - gate_length, y + height - gate_height)
        tiers.append(placed)
        y += height + SPACING
    if gate is None:
        gate = _place(gate_cell, left + width - gate_length, y)
        y += gate_height + SPACING
    row_length = (TURN * row_cell.poly[0]).width()
    placed_row = _place(row_cell, left + (width - row_length) // 2 // draw.GRID * draw.GRID, y)
    interior = db.Box(left, bottom, left + width, placed_row.core.top)
    return Floor(placed_row, tiers, gate, interior)


def _plan(design, cells, width, beside, turns):
    """The cells, the ring, the links and a stub for every end at one width and one turn of the lower chains, or None
    when some end finds no stub."""
    arranged = _arrange(cells, width, beside)
    ring = arranged.interior.enlarged(RING, RING)
    bounds = ring.enlarged(TAP // 2 + PSDM_OVER, TAP // 2 + PSDM_OVER)
    plan = Plan(bounds)
    _ring(plan, ring)
    rpm = db.Box()
    for placed in [arranged.row, arranged.gate] + arranged.tiers:
        rpm += placed.rpm
    plan.box(RPM, rpm)

    ends = _row(plan, design, arranged.row)
    for placed, (part, _), (flip, first_end) in zip(arranged.tiers + [arranged.gate], TIERS + (GATE,), turns):
        ends += _lower(plan, chain(design, part), placed, flip, first_end)

    # the dummies: li to the ring above the top one and out to the ring's sides from the bottom one
    pads = arranged.row.pads
    for pad in pads[-1]:
        plan.box("li", db.Box(pad.left, pad.top - draw.WIDTH["li"], pad.right, ring.top))
    li = draw.MIN_PAD["li"]
    middle = pads[0][LEFT].center().y
    plan.box("li", db.Box(ring.left, middle - li // 2, pads[0][LEFT].right, middle + li // 2))
    plan.box("li", db.Box(pads[0][RIGHT].left, middle - li // 2, ring.right, middle + li // 2))

    # the ring to VSS from its left side at the routing band's edge
    plan.via(ring.left, draw.ROUTE_BAND, "li", "met2", "VSS")
    plan.pin("VSS", ring.left, draw.ROUTE_BAND)
    if not _pin_all(plan, ends):
        return None
    return arranged, plan


# the plate site

def _free(left, right, blocked):
    """Open stretches of [left, right] between the blocked x intervals."""
    stretches, x = [], left
    for low, high in sorted(blocked):
        if low > x:
            stretches.append((x, min(low, right)))
        x = max(x, high)
    if x < right:
        stretches.append((x, right))
    return [(low, high) for low, high in stretches if high > low]


def plate_site(block):
    """The largest box in the block, above the routing band and no more oblong than PLATE_ASPECT, that holds no pin
    stub and keeps PLATE_CLEAR from every shape on via2 and above."""
    cell = block.cell
    layout = cell.layout()
    extent = cell.bbox()
    keepout = []
    for name in draw.ROUTE_LAYERS:
        index = layout.find_layer(*draw.LAYERS[name])
        if index is not None:
            keepout += [polygon.bbox().enlarged(PLATE_CLEAR, PLATE_CLEAR)
                        for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]
    met2 = db.Region(cell.begin_shapes_rec(layout.layer(*draw.LAYERS["met2"]))).merged()
    for _, x in block.pins:
        stub = db.Box(x - draw.PIN_WIDTH // 2, 0, x + draw.PIN_WIDTH // 2, 1)
        keepout += [polygon.bbox() for polygon in met2.interacting(db.Region(stub)).each()]

    bottoms = sorted({draw.ROUTE_BAND} | {box.top for box in keepout if draw.ROUTE_BAND < box.top < extent.top})
    tops = sorted({extent.top} | {box.bottom for box in keepout if draw.ROUTE_BAND < box.bottom < extent.top})
    best, area = None, 0
    for bottom in bottoms:
        for top in tops:
            if top <= bottom:
                continue
            blocked = [(box.left, box.right) for box in keepout if box.bottom < top and box.top > bottom]
            for left, right in _free(extent.left, extent.right, blocked):
                width, height = right - left, top - bottom
                width = draw._down(min(width, int(height * PLATE_ASPECT)))
                height = draw._down(min(height, int(width * PLATE_ASPECT)))
                if width * height > area:
                    x = (left + right - width) // 2 // draw.GRID * draw.GRID
                    y = (bottom + top - height) // 2 // draw.GRID * draw.GRID
                    best, area = db.Box(x, y, x + width, y + height), width * height
    if best is None:
        raise draw.DrawError(f"{cell.name}: no room for CC's plate above the routing band")
    return best


def _turns(design):
    """Every orientation of the chains below the row: (flip, first end) for RZ, RB and RG."""
    each = []
    for part, _ in TIERS + (GATE,):
        flips = (False, True) if len(chain(design, part)) > 1 else (False,)
        each.append([(flip, end) for flip in flips for end in (LEFT, RIGHT)])
    return itertools.product(*each)


def build(layout, design):
    entries = devices(design)
    cells = [segments(layout, name) for name, _, _ in entries]
    parts = row(design)
    if len(cells[0].poly) != len(parts):
        raise draw.DrawError(f"{entries[0][0]} has {len(cells[0].poly)} segments, the row needs {len(parts)}")
    for (name, _, _), found, (part, what) in zip(entries[1:], cells[1:], TIERS + (GATE,)):
        if len(found.poly) != len(chain(design, part)):
            raise draw.DrawError(f"{name} has {len(found.poly)} segments, {what} needs {len(chain(design, part))}")
    if layout.cell(CELL) is not None:
        raise draw.DrawError(f"{CELL} is already in the layout")
    kit = kit_spacing(cells)

    # the interior as wide as the widest tier, or the row with room for its stubs, wider until every end has a stub;
    # RG beside the shorter chain unless a tier of its own takes less area
    grouped = (cells[0], cells[1:3], cells[3])
    lengths = [(TURN * cell.poly[0]).width() for cell in cells]
    options = []
    for beside in (True, False):
        wide = max(lengths[0] + 2 * SIDE, lengths[1], lengths[2],
                   (min(lengths[1], lengths[2]) + SPACING if beside else 0) + lengths[3])
        outline = _arrange(grouped, wide, beside).interior.enlarged(EDGE, EDGE)
        options.append((outline.area(), not beside, wide, beside))
    _, _, width, beside = min(options)
    best = None
    for _ in range(WIDENINGS):
        for turns in _turns(design):
            result = _plan(design, grouped, width, beside, turns)
            if result is None:
                continue
            key = (len(result[1].pins), result[1].length)
            if best is None or key < best[0]:
                best = (key, result)
        if best is not None:
            break
        width += 2 * draw.PIN_PITCH
    if best is None:
        raise draw.DrawError(f"{CELL}: no routing found for the chains' ends")
    arranged, plan = best[1]
    check_spacing([arranged.row, arranged.gate] + arranged.tiers, kit)

    cell = layout.create_cell(CELL)
    for placed in [arranged.row] + arranged.tiers + [arranged.gate]:
        cell.insert(db.CellInstArray(layout.cell(placed.name).cell_index(), placed.trans))
    plan.draw(cell)
    return draw.Block(cell, sorted(plan.pins, key=lambda pin: pin[1])).check()
