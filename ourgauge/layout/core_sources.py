"""og_core_src: the PMOS current sources of og_core as two columns of series chains, common-centroid across both, with
the chains of the odd part centred across the two columns in their middle rows. Two side cells stand at each end of
those rows: the master, the IBIAS leg, the tail and the stage-2 load on the right, the start-up pull-up on the left
when og_core has one. The cascodes with the cascode bias replica stand in two stacks right of the columns."""

import collections
import dataclasses

import klayout.db as db

from ourgauge import core
from ourgauge.layout import draw

CELL = "og_core_src"
GROUP = ("m1", "m2", "m3")
DUMMY = "dummy"
STARTUP = "startup"
REPLICA = "vcbias"
# parts of which only the pfets are drawn here
LOADS = ("stage2", STARTUP, REPLICA)
OWN = GROUP + ("cascode", "master", "ibias", "tail")
SUPPLY = "VDD"

# the cascodes stand in two stacks whose lowest gate bars meet on one line
NEAR = ("m1", "m3")
FAR = ("m2", "replica", "ibias")

# only the pin stubs may enter the band above the pin edge
BAND = 1500
PIN_Y = BAND + 200
BUS = 400

# met2 pitch of the drain buses, and of the pin stubs brought down over the columns
TRACK = 800
STUB = 1500

# met3 runs keep this far apart in height where their ends, pads included, come within REACH of each other
CLEAR = 800
REACH = 400

# least distance between the two columns' rings
SPLIT = 1000
# a stack of pull-up cells stops this far below the ring above it, whose contacts are on another pitch
RING = 600

# the guard rings' wells and high-voltage implant are filled across gaps up to twice this
FILL = 1500


@dataclasses.dataclass
class Placed:
    """A device cell placed in the block, with its terminals in the block's coordinates."""

    mos: draw.Mos
    trans: db.Trans

    @property
    def frame(self):
        return self.trans * _frame(self.mos)

    def strip(self, index):
        return self.trans * self.mos.strips[index]

    def top(self):
        return [self.trans * bar for bar in self.mos.top]

    def bottom(self):
        return [self.trans * bar for bar in self.mos.bottom]


def _frame(mos):
    """The centre line of the guard ring's li as a box: cells that share a ring abut on it."""
    outer, inner = mos.ring
    return db.Box((outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2,
                  (outer.right + inner.right) // 2, (outer.top + inner.top) // 2)


# the block's devices from og_core's table

@dataclasses.dataclass
class Members:
    sources: dict
    cascodes: dict
    master: dict
    bias: dict
    bias_cascode: dict
    replica: dict
    tails: list
    load: dict
    pullup: list
    leaving: set


def _chains(devices, start):
    """Series chains from start: each a list of devices, the one on start first."""
    by_source = {}
    for device in devices:
        by_source.setdefault(device["pins"]["S"], []).append(device)
    chains = []
    for device in by_source.get(start, []):
        chain = [device]
        while len(by_source.get(chain[-1]["pins"]["D"], [])) == 1:
            chain.append(by_source[chain[-1]["pins"]["D"]][0])
        chains.append(chain)
    return chains


def _one(found, what):
    if len(found) != 1:
        raise draw.DrawError(f"og_core has {len(found)} {what}, expected one")
    return found[0]


def members(design):
    """The block's devices sorted into their roles, and the nets that leave the block."""
    table = core.devices(design)
    own = [device for device in table if device["part"] in OWN or
           (device["part"] in LOADS and device["kind"] == "pfet")]
    for device in own:
        if device["kind"] != "pfet" or device["pins"]["B"] != SUPPLY:
            raise draw.DrawError(f"{device['name']}: expected a pfet with its well on {SUPPLY}")
    by_part = {}
    for device in own:
        by_part.setdefault(device["part"], []).append(device)

    sources = {}
    for part in GROUP:
        chains = _chains(by_part.get(part, []), SUPPLY)
        if not chains or sum(map(len, chains)) != len(by_part.get(part, [])):
            raise draw.DrawError(f"{part}: its devices do not form series chains from {SUPPLY}")
        sources[part] = chains
    series = {len(chain) for chains in sources.values() for chain in chains}
    sizes = {(device["w"], device["l"]) for part in GROUP for device in by_part[part]}
    if len(series) != 1 or len(sizes) != 1:
        raise draw.DrawError("the source chains of M1 to M3 differ in length or device size")
    for part, chains in sources.items():
        if len({chain[-1]["pins"]["D"] for chain in chains}) != 1:
            raise draw.DrawError(f"{part}: its chains end on more than one drain")

    cascodes = {}
    for part in GROUP:
        drain = sources[part][0][-1]["pins"]["D"]
        cascodes[part] = _one([d for d in by_part.get("cascode", []) if d["pins"]["S"] == drain],
                              f"cascodes on {drain}")
    ibias = by_part.get("ibias", [])
    bias = _one([d for d in ibias if d["pins"]["S"] == SUPPLY], "IBIAS legs")
    bias_cascode = _one([d for d in ibias if d["pins"]["S"] == bias["pins"]["D"]], "IBIAS cascodes")
    replica = _one(by_part.get(REPLICA, []), "cascode bias replicas")
    master = _one(by_part.get("master", []), "masters")
    tails = by_part.get("tail", [])
    if len(tails) != 2:
        raise draw.DrawError(f"og_core has {len(tails)} tail devices, and the block has room for two")
    load = _one(by_part.get("stage2", []), "stage-2 pfets")

    # a table without start-up devices draws no pull-up, but one with any of them needs the whole chain
    pullup = []
    if any(device["part"] == STARTUP for device in table):
        pullup = _one(_chains(by_part.get(STARTUP, []), SUPPLY), "start-up pull-up chains")

    # every cascode gate on the line that the replica, a diode, sets
    line = {device["pins"]["G"] for device in list(cascodes.values()) + [bias_cascode]}
    if len(line) != 1 or replica["pins"]["D"] not in line or replica["pins"]["G"] not in line:
        raise draw.DrawError(f"the cascode gates ({', '.join(sorted(line))}) and the replica's gate and drain "
                             f"({replica['pins']['G']}, {replica['pins']['D']}) must share one net")
    if replica["pins"]["S"] in line | {SUPPLY}:
        raise draw.DrawError(f"{replica['name']}: its source must leave the block on a net of its own")

    aux = {(device["w"], device["l"]) for device in [master, bias, load] + tails}
    if len(aux) != 1:
        raise draw.DrawError("the master, IBIAS leg, tail and stage-2 load differ in size")
    if len({device["l"] for device in list(cascodes.values()) + [bias_cascode, replica]}) != 1:
        raise draw.DrawError("the cascodes and the replica differ in length")
    if pullup and len({(device["w"], device["l"]) for device in pullup}) != 1:
        raise draw.DrawError("the start-up pull-up devices differ in size")

    names = {device["name"] for device in own}
    outside = {net for device in table if device["name"] not in names for net in device["pins"].values()}
    inside = {net for device in own for net in device["pins"].values()}
    leaving = inside & (outside | set(core.PORTS))
    return Members(sources, cascodes, master, bias, bias_cascode, replica, tails, load, pullup, leaving)


def _mos_entry(device, fingers=1, **contacts):
    return draw.device("pfet", w=device["w"], l=device["l"], nf=fingers, guard=1, **contacts)


def _stacked(found):
    """The cascode stacks' devices by role."""
    return dict(found.cascodes, ibias=found.bias_cascode, replica=found.replica)


def _entries(found):
    """Generator calls by role: a whole source chain, the same chain for the centred rows, the side cells and one
    pull-up device.

    Two rows of ring contacts on different pitches break licon.2, so a cell draws no contacts on a side whose ring
    lies on that of a cell of another length or place. The centred chains draw none at the top and bottom, the side
    cells right of them none on the left, top or bottom, and the pull-up cells left of them none on the right or
    bottom."""
    chain = found.sources[GROUP[0]][0]
    entries = {"chain": _mos_entry(chain[0], len(chain)),
               "centre": _mos_entry(chain[0], len(chain), gtc=0, gbc=0),
               "aux": _mos_entry(found.master, glc=0, gtc=0, gbc=0)}
    entries.update({role: _mos_entry(device, glc=0) for role, device in _stacked(found).items()})
    if found.pullup:
        entries["unit"] = _mos_entry(found.pullup[0], grc=0, gbc=0)
    return entries


def devices(design):
    """One generator call per distinct cell."""
    unique = {}
    for entry in _entries(members(design)).values():
        unique.setdefault(entry[0], entry)
    return list(unique.values())


def chain_cells(design):
    """Names of the cells of the source chains: the columns' and the centred rows'."""
    entries = _entries(members(design))
    return entries["chain"][0], entries["centre"][0]


# common-centroid order of the source chains

def centroid_order(counts):
    """Names in a column whose halves mirror each other, so every name's centroid is the middle.

    counts maps each name to its count. At most one count may be odd, and that name takes the middle."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise draw.DrawError(f"no mirrored order for counts {counts}: more than one is odd")
    left = {name: count // 2 for name, count in counts.items()}
    half = []
    while any(left.values()):
        for name in counts:
            if left[name]:
                half.append(name)
                left[name] -= 1
    return half + odd + half[::-1]


def arrangement(counts):
    """Rows of the two columns from the bottom: (part, part) for a chain in each column, (part,) for one chain
    centred across both, and a dummy row at each end.

    The part with an odd count, or else the smallest, takes the centred rows in the middle, and the others fill
    mirrored halves with a chain in each column. Every part's centroid is then the middle of the two columns in both
    axes."""
    odd = [part for part, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise draw.DrawError(f"no common-centroid arrangement for counts {counts}: more than one is odd")
    centred = odd[0] if odd else min(counts, key=counts.get)
    order = centroid_order({part: count // 2 for part, count in counts.items() if part != centred})
    if len(order) % 2:
        raise draw.DrawError(f"no common-centroid arrangement for counts {counts}: a row of "
                             f"{order[len(order) // 2]} would split the centred rows")
    rows = [(part, part) for part in order]
    rows[len(rows) // 2:len(rows) // 2] = [(centred,)] * counts[centred]
    return [(DUMMY, DUMMY)] + rows + [(DUMMY, DUMMY)]


# geometry

def _place(cell, mos, x, y):
    """mos placed upright with its frame's lower left corner on (x, y)."""
    frame = _frame(mos)
    trans = db.Trans(db.Vector(x - frame.left, y - frame.bottom))
    cell.insert(db.CellInstArray(mos.cell.cell_index(), trans))
    return Placed(mos, trans)


def _corner(placed, strip, bar):
    """met1 joining the end of a strip to the end of a gate bar next to it, in the cell's own coordinates."""
    if bar.bottom >= strip.top:
        bottom, top = strip.top - 300, bar.top
    else:
        bottom, top = bar.bottom, strip.bottom + 300
    if strip.right <= bar.left:
        left, right = strip.left, bar.left + 300
    else:
        left, right = bar.right - 300, strip.right
    return placed.trans * db.Box(left, bottom, right, top)


def _centre(box):
    return box.center().x, box.center().y


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def _grid(value):
    return value // draw.GRID * draw.GRID


def _other(side):
    return -1 if side == 0 else 0


def _fill(cell):
    """Closes the gaps between the guard rings' wells and high-voltage implant."""
    layout = cell.layout()
    for name in ("nwell", "hvi"):
        index = draw.layer(layout, name)
        drawn = db.Region(cell.begin_shapes_rec(index)).merged()
        closed = drawn.sized(FILL).sized(-FILL)
        cell.shapes(index).insert(closed - drawn)


# the block

class _Drawing:
    """The block's cell as it is drawn: device cells, their places and the pins so far."""

    def __init__(self, layout, found):
        self.found = found
        entries = _entries(found)
        self.chain = draw.mos(layout, entries["chain"][0])
        self.centre = draw.mos(layout, entries["centre"][0])
        self.aux = draw.mos(layout, entries["aux"][0])
        self.cascode = {role: draw.mos(layout, entries[role][0]) for role in _stacked(found)}
        self.unit = draw.mos(layout, entries["unit"][0]) if found.pullup else None
        singles = [self.aux, *self.cascode.values()] + ([self.unit] if self.unit is not None else [])
        if any(len(mos.strips) != 2 for mos in singles):
            raise draw.DrawError("the cascodes, the replica, the pull-up and the master's cells must be single fingers")
        if _frame(self.centre) != _frame(self.chain) or self.centre.strips != self.chain.strips:
            raise draw.DrawError("the centred chains' cell differs from the columns' in more than its ring contacts")
        if layout.cell(CELL) is not None:
            raise draw.DrawError(f"the layout already holds a cell {CELL}")
        self.top = layout.create_cell(CELL)
        self.pins = []
        self.taken = []

        # rows from the pin band up; the centred rows are contiguous in the middle
        chain = _frame(self.chain)
        self.chain_w, self.chain_h = chain.width(), chain.height()
        margin = max(_frame(mos).left - mos.cell.bbox().left for mos in singles + [self.chain])
        self.rows = arrangement({part: len(found.sources[part]) for part in GROUP})
        self.middle = [index for index, roles in enumerate(self.rows) if len(roles) == 1]
        self.column_y = BAND + margin

        # two side cells abreast fill each end of a centred row, which sets how far apart the columns stand
        self.aux_w, self.aux_h = _frame(self.aux).width(), _frame(self.aux).height()
        side_w = max(self.aux_w, _frame(self.unit).width() if self.unit is not None else 0)
        self.half = 2 * side_w
        split = 2 * self.half - self.chain_w
        if split < SPLIT:
            raise draw.DrawError(f"the side cells are {side_w} nm wide, too narrow to keep the columns "
                                 f"{SPLIT} nm apart")
        self.column_x = [margin, margin + self.chain_w + split]
        self.middle_x = margin + self.half
        self.right_x = self.middle_x + self.chain_w
        self.side_x = self.column_x[1] + self.chain_w

        # side cells one to a centred row, so that their lowest gate bar meets the chain's
        step = self.chain_h - self.aux_h
        if step < 0 or 170 < step < 600:
            raise draw.DrawError(f"the side cells are {self.aux_h} nm high, which does not fit the chains' "
                                 f"{self.chain_h} nm rows")
        if len(self.middle) < len(found.tails) + 1:
            raise draw.DrawError(f"the tails and the master need {len(found.tails) + 1} centred rows, and "
                                 f"{len(self.middle)} are there")

        # pull-up cells in two stacks left of the centred rows
        self.per_stack = 0
        if self.unit is not None:
            height = self.row_y(self.middle[-1] + 1) - self.row_y(self.middle[0]) - RING
            self.per_stack = height // _frame(self.unit).height()
            if 2 * self.per_stack < len(found.pullup):
                raise draw.DrawError(f"the {len(found.pullup)} pull-up devices do not fit in two stacks of "
                                     f"{self.per_stack} beside the centred rows")

        # cascode stacks from the foot of the columns
        self.near_w = max(_frame(self.cascode[role]).width() for role in NEAR)
        heights = [sum(_frame(self.cascode[role]).height() for role in stack) for stack in (NEAR, FAR)]
        short = abs(heights[0] - heights[1])
        if 0 < short < 600:
            raise draw.DrawError(f"the cascode stacks differ in height by {short} nm, too little to keep their rings apart")

        # met2: supply and gate bus at each column's source end, the drain buses at its drain end
        strips = self.chain.strips
        self.supply_x = [x + strips[0].center().x for x in self.column_x]
        self.gate_x = [x + STUB for x in self.supply_x]
        self.drain_x = [x + strips[-1].center().x for x in self.column_x]
        self.bus_x = [{part: drain - TRACK * (index + 1) for index, part in enumerate(GROUP)}
                      for drain in self.drain_x]
        self.middle_drain_x = self.middle_x + strips[-1].center().x
        self.middle_bus_x = self.middle_drain_x - TRACK
        self.lanes = {"left": [self.gate_x[0] + STUB * index for index in (1, 2)],
                      "right": [min(self.bus_x[1].values()) - STUB * index for index in (1, 2)]}

        # points on each bus: drain buses by (column, part), supply and gate buses by segment
        self.spans = collections.defaultdict(list)
        self.supply = collections.defaultdict(list)
        self.gates = collections.defaultdict(list)

    def row_y(self, row):
        return self.column_y + row * self.chain_h

    def segment(self, row, column):
        """The left column's buses stop short of the pull-up beside the centred rows."""
        return column, column == 0 and row > self.middle[-1]

    # wires

    def pin(self, net, x, y):
        draw.wire(self.top, "met2", x, PIN_Y, x, y, BUS)
        draw.pin(self.top, self.pins, net, x, PIN_Y)

    def tie(self, strip, ring):
        """met1 from a point on a strip to an mcon on the guard ring's li."""
        draw.wire(self.top, "met1", *strip, *ring)
        draw.via(self.top, *ring, "li", "met1")

    def diode(self, placed, strip, bar):
        draw.box(self.top, "met1", *_edges(_corner(placed, placed.mos.strips[strip], bar)))

    def join(self, left, right):
        """met1 between two gate bars at one height, across the ring between them."""
        low, high = max(left.bottom, right.bottom), min(left.top, right.top)
        if high - low < 230:
            raise draw.DrawError(f"gate bars at {left} and {right} do not meet")
        draw.box(self.top, "met1", left.right - 300, low, right.left + 300, high)

    def bridge(self, lower, upper):
        """met1 from the joined top bars of one cell to the bottom bar of the cell above it nearest their common
        middle."""
        left, right = lower.top()[0].left, lower.top()[-1].right
        bars = [bar for bar in upper.bottom() if bar.left >= left and bar.right <= right]
        if not bars:
            raise draw.DrawError(f"no gate bar of the cell at {upper.frame} lies over the one below it")
        middle = (max(left, upper.bottom()[0].left) + min(right, upper.bottom()[-1].right)) // 2
        bar = min(bars, key=lambda bar: abs(bar.center().x - middle))
        x = bar.center().x
        draw.wire(self.top, "met1", x, lower.top()[0].center().y, x, bar.center().y)

    def take(self, y, left, right):
        self.taken.append((y, min(left, right), max(left, right)))

    def free(self, y, left, right):
        left, right = min(left, right), max(left, right)
        return all(abs(y - other) >= CLEAR or right + 2 * REACH <= low or left - 2 * REACH >= high
                   for other, low, high in self.taken)

    def crossing(self, low, high, prefer, left, right):
        """A height in [low, high], nearest prefer, for met3 from left to right; it is then taken."""
        heights = range(_grid(low + draw.GRID - 1), _grid(high) + 1, draw.GRID)
        for y in sorted(heights, key=lambda y: (abs(y - prefer), y)):
            if self.free(y, left, right):
                self.take(y, left, right)
                return y
        raise draw.DrawError(f"no met3 from x = {left} to {right} nm between y = {low} and {high} nm")

    def fixed(self, y, left, right):
        if not self.free(y, left, right):
            raise draw.DrawError(f"met3 from x = {left} to {right} nm at y = {y} nm meets another")
        self.take(y, left, right)

    def over(self, net, x, y, lane):
        """A pin brought on met3 from (x, y) to a stub of its own; the caller has taken the height."""
        draw.wire(self.top, "met3", lane, y, x, y, BUS)
        draw.via(self.top, lane, y, "met2", "met3")
        self.pin(net, lane, y)

    def lane(self, side):
        if not self.lanes[side]:
            raise draw.DrawError(f"no stub left on the {side} for another pin")
        return self.lanes[side].pop(0)

    def stack_lanes(self, x, width):
        """Two met2 stubs down a cascode stack, clear of its cells' strips."""
        return _grid(x + width // 3), _grid(x + 2 * width // 3)

    # the cells

    def place(self):
        top, found = self.top, self.found
        self.cells = {}
        for row, roles in enumerate(self.rows):
            if len(roles) == 1:
                self.cells[row, None] = _place(top, self.centre, self.middle_x, self.row_y(row))
                continue
            for column in (0, 1):
                self.cells[row, column] = _place(top, self.chain, self.column_x[column], self.row_y(row))

        self.casc = {}
        for stack, x in ((NEAR, self.side_x), (FAR, self.side_x + self.near_w)):
            y = self.column_y
            for role in stack:
                self.casc[role] = _place(top, self.cascode[role], x, y)
                y += _frame(self.cascode[role]).height()

        # right of the centred rows: the IBIAS leg level with its cascode's source, the load next to it, and an
        # inner cell beside each of them, tails first
        rows = self.middle
        source = self.casc["ibias"].strip(0)
        strip = self.aux.strips[0]

        def overlap(row):
            low, high = self.row_y(row) + strip.bottom, self.row_y(row) + strip.top
            return min(high, source.top) - max(low, source.bottom), -abs((low + high) // 2 - source.center().y)

        bias = max(rows, key=overlap)
        if overlap(bias)[0] < 800:
            raise draw.DrawError("no centred row is level with the source of the IBIAS cascode")
        load = bias - 1 if bias - 1 in rows else bias + 1
        count = len(found.tails) + 1
        first = max(rows[0], min(bias, load) - count + 2)
        first = min(first, rows[-1] - count + 1)
        inner_rows = list(range(first, first + count))
        outer_x = self.right_x + self.aux_w
        self.inner = {row: _place(top, self.aux, self.right_x, self.row_y(row)) for row in inner_rows}
        self.outer = {row: _place(top, self.aux, outer_x, self.row_y(row)) for row in (bias, load)}
        if not set(self.outer) <= set(self.inner):
            raise draw.DrawError("an outer side cell has no inner one to take its gate from")
        self.tails = [self.inner[row] for row in inner_rows[:-1]]
        self.master = self.inner[inner_rows[-1]]
        self.bias, self.load = self.outer[bias], self.outer[load]

        # left of them the pull-up, up the inner stack and down the outer one
        self.units = []
        if self.unit is not None:
            width, height = _frame(self.unit).width(), _frame(self.unit).height()
            for index in range(len(found.pullup)):
                stack, step = divmod(index, self.per_stack)
                if stack % 2:
                    step = self.per_stack - 1 - step
                self.units.append(_place(top, self.unit, self.middle_x - (stack + 1) * width,
                                         self.row_y(rows[0]) + step * height))

    def columns(self):
        """Sources on the supply buses, gates on the gate buses, drains on met3 to their parts' buses."""
        top = self.top
        for (row, column), placed in self.cells.items():
            if column is None:
                continue
            role = self.rows[row][column]
            first = placed.strip(0)
            bars = placed.top()
            mid, gate_y = first.center().y, bars[0].center().y
            key = self.segment(row, column)
            draw.box(top, "met1", bars[0].left, bars[0].bottom, bars[-1].right, bars[-1].top)
            draw.via(top, self.supply_x[column], mid, "met1", "met2")
            self.tie((self.supply_x[column], mid), (placed.frame.left, mid))
            self.supply[key].append(mid)
            if role == DUMMY:
                last = placed.strip(-1)
                draw.box(top, "met1", first.left, mid - 150, last.right, mid + 150)
                draw.wire(top, "met1", bars[0].center().x, mid, bars[0].center().x, gate_y)
                continue
            drain, bus = self.drain_x[column], self.bus_x[column][role]
            draw.via(top, self.gate_x[column], gate_y, "met1", "met2")
            draw.via(top, drain, mid, "met1", "met3")
            draw.wire(top, "met3", drain, mid, bus, mid, BUS)
            draw.via(top, bus, mid, "met2", "met3")
            self.fixed(mid, bus, drain)
            self.spans[column, role].append(mid)
            self.gates[key].append(gate_y)

    def centred(self):
        """Drains on met3 to their own bus, gates bridged to the rows above and below."""
        top = self.top
        for row in self.middle:
            placed = self.cells[row, None]
            bars = placed.top()
            mid = placed.strip(0).center().y
            draw.box(top, "met1", bars[0].left, bars[0].bottom, bars[-1].right, bars[-1].top)
            draw.via(top, self.middle_drain_x, mid, "met1", "met3")
            draw.wire(top, "met3", self.middle_drain_x, mid, self.middle_bus_x, mid, BUS)
            draw.via(top, self.middle_bus_x, mid, "met2", "met3")
            self.fixed(mid, self.middle_bus_x, self.middle_drain_x)
            self.spans["middle", self.rows[row][0]].append(mid)

        # gates: below and above the centred rows to both columns, between them one to the next
        below, above = self.middle[0] - 1, self.middle[-1] + 1
        for column in (0, 1):
            if self.rows[below][column] != DUMMY:
                self.bridge(self.cells[below, column], self.cells[self.middle[0], None])
            if self.rows[above][column] != DUMMY:
                self.bridge(self.cells[self.middle[-1], None], self.cells[above, column])
        for lower, upper in zip(self.middle, self.middle[1:]):
            self.bridge(self.cells[lower, None], self.cells[upper, None])

    def straps(self):
        """met3 across the dummy rows joining the left column's supply and gate buses to the right column's."""
        top = self.top
        for row in (0, len(self.rows) - 1):
            low, high = self.row_y(row) + 300, self.row_y(row + 1) - 300
            middle = (low + high) // 2
            for buses, points in ((self.supply_x, self.supply), (self.gate_x, self.gates)):
                y = self.crossing(low, high, middle, *buses)
                draw.wire(top, "met3", buses[0], y, buses[1], y, BUS)
                for column in (0, 1):
                    draw.via(top, buses[column], y, "met2", "met3")
                    points[self.segment(row, column)].append(y)

    def sides(self):
        """Gates on the centred chains' bars, sources on met3 to the right supply bus, drains out."""
        top, found = self.top, self.found
        for row in self.middle:
            chain = self.cells[row, None]
            inner, outer = self.inner.get(row), self.outer.get(row)
            if inner is not None:
                self.join(chain.bottom()[-1], inner.bottom()[0])
            if outer is not None:
                self.join(inner.bottom()[-1], outer.bottom()[0])

            # these sources go on met3 to the right supply bus, since the li ring would drop millivolts on the way
            strips = [chain.strip(0)] + [placed.strip(0) for placed in (inner, outer) if placed is not None]
            low = max(strip.bottom for strip in strips) + 170
            high = min(strip.top for strip in strips) - 170
            xs = [strip.center().x for strip in strips] + [self.supply_x[1]]
            y = self.crossing(low, high, low, min(xs), max(xs))
            draw.wire(top, "met3", min(xs), y, max(xs), y, BUS)
            for strip in strips:
                draw.via(top, strip.center().x, y, "met1", "met3")
            draw.via(top, self.supply_x[1], y, "met2", "met3")

        self.diode(self.master, -1, self.master.mos.bottom[-1])

        # load, then the tails with their drains joined, out to stubs of their own
        for placed, net in ((self.load, found.load["pins"]["D"]), (self.tails[0], found.tails[0]["pins"]["D"])):
            strip = placed.strip(-1)
            x = strip.center().x
            lane = self.lane("right")
            y = self.crossing(strip.bottom + 170, strip.top - 170, strip.center().y, lane, x)
            draw.via(top, x, y, "met1", "met3")
            self.over(net, x, y, lane)
        x, y = _centre(self.tails[0].strip(-1))
        for placed in self.tails[1:]:
            end = _centre(placed.strip(-1))
            draw.via(top, *end, "met1", "met2")
            draw.wire(top, "met2", x, y, *end, BUS)

        # IBIAS leg: drain straight across to its cascode's source
        strip, source = self.bias.strip(-1), self.casc["ibias"].strip(0)
        low, high = max(strip.bottom, source.bottom) + 170, min(strip.top, source.top) - 170
        x, target = strip.center().x, source.center().x
        y = self.crossing(low, high, (low + high) // 2, x, target)
        draw.via(top, x, y, "met1", "met3")
        draw.wire(top, "met3", x, y, target, y, BUS)
        draw.via(top, target, y, "met1", "met3")

    def cascodes(self):
        """Sources from every bus of their part, the lowest drains straight down, the others to stubs of their own."""
        top, found = self.top, self.found
        devices = _stacked(found)

        # sources from the buses, each on met3 of its own
        for part in GROUP:
            strip = self.casc[part].strip(0)
            x = strip.center().x
            for key in [key for key in self.spans if key[1] == part]:
                bus = self.middle_bus_x if key[0] == "middle" else self.bus_x[key[0]][part]
                y = self.crossing(strip.bottom + 170, strip.top - 170, strip.center().y, bus, x)
                draw.via(top, x, y, "met1", "met3")
                draw.wire(top, "met3", bus, y, x, y, BUS)
                draw.via(top, bus, y, "met2", "met3")
                self.spans[key].append(y)

        # the lowest of each stack drains straight down
        for role in (NEAR[0], FAR[0]):
            strip = self.casc[role].strip(-1)
            x, y = strip.center().x, strip.bottom + 200
            draw.via(top, x, y, "met1", "met2")
            self.pin(devices[role]["pins"]["D"], x, y)

        # the others jog to lanes down the middle of their stacks; the replica's source leaves, not its drain
        near_lanes = self.stack_lanes(self.side_x, self.near_w)
        far_lanes = self.stack_lanes(self.side_x + self.near_w, _frame(self.cascode[FAR[0]]).width())
        leaving = [("m3", -1, "D", near_lanes[0]), ("replica", 0, "S", far_lanes[0]), ("ibias", -1, "D", far_lanes[1])]
        for role, index, terminal, lane in leaving:
            x, y = _centre(self.casc[role].strip(index))
            draw.via(top, x, y, "met1", "met2")
            draw.wire(top, "met2", x, y, lane, y, BUS)
            self.pin(devices[role]["pins"][terminal], lane, y)

        # gate line: the stacks' lowest bars joined, each cell's bars to the next one's across their ring
        low = self.casc[NEAR[0]].bottom()[0], self.casc[FAR[0]].bottom()[-1]
        draw.box(top, "met1", low[0].left, max(bar.bottom for bar in low), low[1].right, min(bar.top for bar in low))
        for stack in (NEAR, FAR):
            for lower, upper in zip(stack, stack[1:]):
                below, above = self.casc[lower].top()[0], self.casc[upper].bottom()[0]
                x = below.center().x
                draw.wire(top, "met1", x, below.center().y, x, above.center().y)
        replica = self.casc["replica"]
        self.diode(replica, -1, replica.mos.top[-1])
        x, y = near_lanes[1], low[0].center().y
        draw.via(top, x, y, "met1", "met2")
        self.pin(found.replica["pins"]["G"], x, y)

    def pullup(self):
        """Up the inner stack and down the outer one from end strip to end strip, the gates on a spine up each."""
        top, units = self.top, self.units
        if not units:
            return
        per = self.per_stack

        # sides of each device's source and drain; the inner stack's top drain faces the outer stack
        drain = [0 if (min(per, len(units)) - 1) % 2 == 0 else -1]
        source = [_other(drain[0])]
        for index in range(1, len(units)):
            source.append(-1 if index % per == 0 else drain[-1])
            drain.append(_other(source[-1]))

        first = units[0].strip(source[0])
        ring = units[0].frame.left if source[0] == 0 else units[0].frame.right
        self.tie(_centre(first), (ring, first.center().y))
        for index in range(1, len(units)):
            low = _centre(units[index - 1].strip(drain[index - 1]))
            high = _centre(units[index].strip(source[index]))
            draw.via(top, *low, "met1", "met2")
            draw.via(top, *high, "met1", "met2")
            draw.wire(top, "met2", *low, *high, BUS)

        # the last drain leaves on the outer stub, so that its met3 and the gate line's need not pass each other
        drain_lane, gate_lane = self.lane("left"), self.lane("left")
        x, y = _centre(units[-1].strip(drain[-1]))
        self.fixed(y, drain_lane, x)
        draw.via(top, x, y, "met1", "met3")
        self.over(self.found.pullup[-1]["pins"]["D"], x, y, drain_lane)

        spines = []
        for start in range(0, len(units), per):
            stack = sorted(units[start:start + per], key=lambda placed: placed.frame.bottom)
            lowest, highest = stack[0].bottom()[0], stack[-1].top()[0]
            x = lowest.center().x
            draw.wire(top, "met1", x, lowest.center().y, x, highest.center().y)
            spines.append((x, lowest.center().y, highest.center().y))
        xs = [x for x, _, _ in spines]
        low, high = max(low for _, low, _ in spines), min(high for _, _, high in spines)
        y = self.crossing(low, high, (low + high) // 2, gate_lane, max(xs))
        for x in xs:
            draw.via(top, x, y, "met1", "met3")
        draw.wire(top, "met3", min(xs), y, max(xs), y, BUS)
        self.over(self.found.pullup[0]["pins"]["G"], min(xs), y, gate_lane)

    def buses(self):
        top = self.top
        for (column, part), span in self.spans.items():
            x = self.middle_bus_x if column == "middle" else self.bus_x[column][part]
            draw.wire(top, "met2", x, min(span), x, max(span), BUS)

        # the left column's lower supply and gate segments leave as the pins
        for points, xs, net in ((self.supply, self.supply_x, SUPPLY), (self.gates, self.gate_x, self.found.master["pins"]["G"])):
            for (column, upper), heights in points.items():
                x = xs[column]
                if column == 0 and not upper:
                    self.pin(net, x, max(heights))
                else:
                    draw.wire(top, "met2", x, min(heights), x, max(heights), BUS)


def build(layout, design):
    found = members(design)
    drawing = _Drawing(layout, found)
    drawing.place()
    drawing.columns()
    drawing.centred()
    drawing.straps()
    drawing.sides()
    drawing.cascodes()
    drawing.pullup()
    drawing.buses()
    _fill(drawing.top)
    nets = {net for net, _ in drawing.pins}
    if nets != found.leaving:
        raise draw.DrawError(f"{CELL}: pins on {sorted(nets)}, but {sorted(found.leaving)} leave the block")
    return draw.Block(drawing.top, drawing.pins).check()
