"""og_core_src: the PMOS current sources of og_core with their cascodes, the master and the IBIAS leg as one
common-centroid group, and beside them the tail, the stage-2 load and the start-up pull-up when og_core has one."""

import dataclasses

import klayout.db as db

from ourgauge import core
from ourgauge.layout import draw

CELL = "og_core_src"
GROUP = ("m1", "m2", "m3")
STARTUP = "startup"
LOADS = ("stage2", STARTUP)
OWN = GROUP + ("cascode", "master", "ibias", "tail")
SUPPLY = "VDD"

# only the pin stubs may enter the band above the pin edge
BAND = 1500
PIN_Y = BAND + 200

# between the centre lines of separate guard rings, whose wells and high-voltage implant are then filled across
GAP = 1200
FILL = 1500

# where the start-up chain's met1 jumps from one cell to the next, outside the ring's centre line
HOP = 300
BUS = 400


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

    def ends(self):
        """(lower, upper) strip of a cell turned on its side."""
        strips = sorted((self.trans * strip for strip in self.mos.strips), key=lambda b: b.bottom)
        return strips[0], strips[-1]

    def bars(self):
        """(left, right) gate bar of a single finger turned on its side."""
        bars = sorted((self.trans * bar for bar in self.mos.top + self.mos.bottom), key=lambda b: b.left)
        return bars[0], bars[-1]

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

    cascodes = {}
    for part in GROUP:
        drain = sources[part][0][-1]["pins"]["D"]
        cascodes[part] = _one([d for d in by_part.get("cascode", []) if d["pins"]["S"] == drain],
                              f"cascodes on {drain}")
    ibias = by_part.get("ibias", [])
    bias = _one([d for d in ibias if d["pins"]["S"] == SUPPLY], "IBIAS legs")
    bias_cascode = _one([d for d in ibias if d["pins"]["S"] == bias["pins"]["D"]], "IBIAS cascodes")
    master = _one(by_part.get("master", []), "masters")
    tails = by_part.get("tail", [])
    if len(tails) != 2:
        raise draw.DrawError(f"og_core has {len(tails)} tail devices, and the block has room for two")
    load = _one(by_part.get("stage2", []), "stage-2 pfets")

    # a table without start-up devices draws no pull-up, but one with any of them needs the whole chain
    pullup = []
    if any(device["part"] == STARTUP for device in table):
        pullup = _one(_chains(by_part.get(STARTUP, []), SUPPLY), "start-up pull-up chains")

    aux = {(device["w"], device["l"]) for device in [master, bias, load] + tails}
    if len(aux) != 1:
        raise draw.DrawError("the master, IBIAS leg, tail and stage-2 load differ in size")
    if len({device["l"] for device in list(cascodes.values()) + [bias_cascode]}) != 1:
        raise draw.DrawError("the cascodes differ in length")
    if pullup and len({(device["w"], device["l"]) for device in pullup}) != 1:
        raise draw.DrawError("the start-up pull-up devices differ in size")

    names = {device["name"] for device in own}
    outside = {net for device in table if device["name"] not in names for net in device["pins"].values()}
    inside = {net for device in own for net in device["pins"].values()}
    leaving = inside & (outside | set(core.PORTS))
    return Members(sources, cascodes, master, bias, bias_cascode, tails, load, pullup, leaving)


def _mos_entry(device, fingers=1):
    return draw.device("pfet", w=device["w"], l=device["l"], nf=fingers, guard=1)


def devices(design):
    """One generator call per distinct cell: a whole source chain, the single devices and one pull-up device."""
    found = members(design)
    chain = found.sources[GROUP[0]][0]
    entries = [_mos_entry(chain[0], len(chain)), _mos_entry(found.master)]
    entries += [_mos_entry(device) for device in list(found.cascodes.values()) + [found.bias_cascode]]
    if found.pullup:
        entries.append(_mos_entry(found.pullup[0]))
    unique = {}
    for entry in entries:
        unique.setdefault(entry[0], entry)
    return list(unique.values())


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


# geometry

def _place(cell, mos, rotation, x, y):
    """mos placed turned by rotation with its frame's lower left corner on (x, y)."""
    turned = rotation * _frame(mos)
    trans = db.Trans(db.Vector(x - turned.left, y - turned.bottom)) * rotation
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
        first = found.sources[GROUP[0]][0]
        self.chain = draw.mos(layout, _mos_entry(first[0], len(first))[0])
        self.aux = draw.mos(layout, _mos_entry(found.master)[0])
        self.cascode = {part: draw.mos(layout, _mos_entry(device)[0]) for part, device in found.cascodes.items()}
        self.cascode["ibias"] = draw.mos(layout, _mos_entry(found.bias_cascode)[0])
        self.unit = draw.mos(layout, _mos_entry(found.pullup[0])[0]) if found.pullup else None
        if len(self.aux.strips) != 2 or (self.unit is not None and len(self.unit.strips) != 2):
            raise draw.DrawError("the pull-up and the master's cells must be single fingers")
        if layout.cell(CELL) is not None:
            raise draw.DrawError(f"the layout already holds a cell {CELL}")
        self.top = layout.create_cell(CELL)
        self.pins = []

        # columns from the left: tail, master and stage-2 load, the sources, IBIAS leg and dummies
        chain, aux = _frame(self.chain), _frame(self.aux)
        unit = _frame(self.unit) if self.unit is not None else db.Box(0, 0, 0, 0)
        self.chain_w, self.chain_h = chain.width(), chain.height()
        self.aux_w, self.aux_h = aux.height(), aux.width()
        self.unit_w, self.unit_h = unit.width(), unit.height()
        cells = [self.chain, self.aux, *self.cascode.values()] + ([self.unit] if self.unit is not None else [])
        margin = max(_frame(mos).left - mos.cell.bbox().left for mos in cells)
        self.outer_left = margin
        self.inner_left = self.outer_left + self.aux_w
        self.column_x = self.inner_left + self.aux_w + GAP
        self.inner_right = self.column_x + self.chain_w + GAP
        self.outer_right = self.inner_right + self.aux_w
        self.axis = self.column_x + self.chain_w // 10 * 5
        self.gate_left = self.column_x - GAP // 2
        self.gate_right = self.column_x + self.chain_w + GAP // 2

        # lower band: the cascodes on the axis between the two halves of the pull-up
        self.row = [("dummy", self.cascode["ibias"]), ("m3", self.cascode["m3"]), ("m1", self.cascode["m1"]),
                    ("m2", self.cascode["m2"]), ("ibias", self.cascode["ibias"]), ("dummy", self.cascode["m3"])]
        widths = [_frame(mos).height() for _, mos in self.row]
        cascode_h = _frame(self.cascode["m1"]).width()
        self.row_left = self.axis - sum(widths[:3])
        self.row_right = self.row_left + sum(widths)
        count = len(found.pullup)
        self.stacks = [(count + 1) // 2, count // 2]
        self.stack_x = [self.row_left - GAP - self.unit_w, self.row_right + GAP]
        self.band_y = BAND + margin
        stack_h = self.stacks[0] * self.unit_h
        self.stack_top = self.band_y + stack_h
        self.cascode_y = self.band_y + max(0, stack_h - cascode_h)
        self.band_top = max(self.stack_top, self.cascode_y + cascode_h)
        self.channel_y = self.band_top + GAP // 2

        # the source column above the channel, the side columns centred on it
        self.column_y = self.band_top + GAP
        self.rows = ["dummy"] + centroid_order({part: len(found.sources[part]) for part in GROUP}) + ["dummy"]
        middle = self.column_y + len(self.rows) * self.chain_h // 2
        self.side_y = max(self.column_y, middle - self.aux_h)
        self.joint = self.side_y + self.aux_h

    def pin(self, net, x, y):
        draw.wire(self.top, "met2", x, PIN_Y, x, y, BUS)
        draw.pin(self.top, self.pins, net, x, PIN_Y)

    def tie(self, strip, ring):
        """met1 from a point on a strip to an mcon on the guard ring's li."""
        draw.wire(self.top, "met1", *strip, *ring)
        draw.via(self.top, *ring, "li", "met1")

    def end_tie(self, placed, upper):
        """An end strip of a cell on its side, tied to the ring beyond it."""
        strip = placed.ends()[1] if upper else placed.ends()[0]
        ring = placed.frame.top if upper else placed.frame.bottom
        self.tie(_centre(strip), (strip.center().x, ring))

    def dummy(self, placed, left):
        for upper in (False, True):
            self.end_tie(placed, upper)
        bar = placed.bars()[0] if left else placed.bars()[1]
        edge = placed.frame.left if left else placed.frame.right
        y = placed.frame.center().y
        self.tie((bar.center().x, y), (edge, y))

    def diode(self, placed):
        """The lower strip of a single finger on its side, joined to its left gate bar."""
        bar = min(placed.mos.top + placed.mos.bottom, key=lambda bar: (placed.trans * bar).left)
        draw.box(self.top, "met1", *_edges(_corner(placed, placed.mos.strips[0], bar)))

    def place(self):
        top = self.top
        self.chains = [_place(top, self.chain, db.Trans.R0, self.column_x, self.column_y + index * self.chain_h)
                       for index in range(len(self.rows))]
        self.casc = {}
        x = self.row_left
        for role, mos in self.row:
            self.casc.setdefault(role, []).append(_place(top, mos, db.Trans.R90, x, self.cascode_y))
            x += _frame(mos).height()

        def side(x, level):
            return _place(top, self.aux, db.Trans.R90, x, self.side_y + level * self.aux_h)

        self.tail_low, self.tail_high = side(self.outer_left, 0), side(self.outer_left, 1)
        self.master, self.load = side(self.inner_left, 0), side(self.inner_left, 1)
        self.bias = side(self.inner_right, 0)
        self.spares = [side(self.inner_right, 1), side(self.outer_right, 0), side(self.outer_right, 1)]

        self.units = []
        for stack, number in enumerate(self.stacks):
            levels = range(number) if stack == 0 else reversed(range(number))
            self.units += [_place(top, self.unit, db.Trans.R0, self.stack_x[stack], self.band_y + level * self.unit_h)
                           for level in levels]

    def column(self):
        top = self.top
        drain_x = {part: self.casc[part][0].ends()[1].center().x for part in GROUP}
        source_y = self.casc["m1"][0].ends()[1].center().y
        vdd_x = self.chains[0].strip(0).center().x
        self.mids = []
        for role, placed in zip(self.rows, self.chains):
            first, last = placed.strip(0), placed.strip(-1)
            bars = placed.top()
            mid, gate_y = first.center().y, bars[0].center().y
            draw.box(top, "met1", bars[0].left, bars[0].bottom, bars[-1].right, bars[-1].top)
            draw.via(top, vdd_x, mid, "met1", "met2")
            self.tie((vdd_x, mid), (placed.frame.left, mid))
            if role == "dummy":
                draw.box(top, "met1", first.left, mid - 150, last.right, mid + 150)
                draw.wire(top, "met1", bars[0].center().x, mid, bars[0].center().x, gate_y)
                continue
            self.mids.append(mid)
            draw.box(top, "met1", self.gate_left - 160, bars[0].bottom, bars[0].left, bars[0].top)
            draw.box(top, "met1", bars[-1].right, bars[-1].bottom, self.gate_right + 160, bars[-1].top)
            draw.via(top, self.gate_left, gate_y, "met1", "met2")
            draw.via(top, self.gate_right, gate_y, "met1", "met2")
            drain = last.center().x
            draw.via(top, drain, mid, "met1", "met3")
            draw.wire(top, "met3", drain, mid, drain_x[role], mid, BUS)
            draw.via(top, drain_x[role], mid, "met2", "met3")
        self.gates = [placed.top()[0].center().y for role, placed in zip(self.rows, self.chains) if role != "dummy"]
        self.pin(SUPPLY, vdd_x, self.chains[-1].strip(0).center().y)
        for part in GROUP:
            highest = max(placed.strip(0).center().y for role, placed in zip(self.rows, self.chains) if role == part)
            draw.wire(top, "met2", drain_x[part], source_y, drain_x[part], highest, BUS)

    def hop(self, placed, bus):
        """The gate of a side cell to a gate bus, at a chain's middle clear of the chains' own gate stubs."""
        left, right = placed.bars()
        bar = right if bus > right.left else left
        y = min(self.mids, key=lambda mid: abs(mid - placed.frame.center().y))
        draw.wire(self.top, "met1", bar.center().x, y, bus, y)
        draw.via(self.top, bus, y, "met1", "met2")
        return y

    def bridge(self, left, right):
        """Gates of two neighbouring cells joined across the ring they share."""
        y = left.frame.center().y
        draw.wire(self.top, "met1", left.bars()[1].center().x, y, right.bars()[0].center().x, y)

    def sides(self):
        top, found = self.top, self.found

        # master: a diode with its source at the joint
        self.end_tie(self.master, True)
        self.diode(self.master)
        left_hops = [self.hop(self.master, self.gate_left), self.hop(self.load, self.gate_left)]
        self.bridge(self.tail_low, self.master)
        self.bridge(self.tail_high, self.load)

        # stage-2 load drains down the inner column
        self.end_tie(self.load, True)
        x, y = _centre(self.load.ends()[0])
        draw.via(top, x, y, "met1", "met2")
        self.pin(found.load["pins"]["D"], x, y)

        # the tail's drains meet across the joint
        low, high = self.tail_low.ends()[1], self.tail_high.ends()[0]
        draw.box(top, "met1", low.left, low.bottom, high.right, high.top)
        x = low.center().x
        draw.via(top, x, self.joint, "met1", "met2")
        self.pin(found.tails[0]["pins"]["D"], x, self.joint)
        self.end_tie(self.tail_low, False)
        self.end_tie(self.tail_high, True)

        # IBIAS leg mirrors the master, its drain goes through the channel to its cascode
        self.end_tie(self.bias, True)
        right_hops = [self.hop(self.bias, self.gate_right)]
        for placed in self.spares:
            self.dummy(placed, False)
        x, y = _centre(self.bias.ends()[0])
        target = self.casc["ibias"][0].ends()[1].center()
        draw.via(top, x, y, "met1", "met2")
        draw.wire(top, "met2", x, self.channel_y, x, y, BUS)
        draw.via(top, x, self.channel_y, "met2", "met3")
        draw.wire(top, "met3", target.x, self.channel_y, x, self.channel_y, BUS)
        draw.via(top, target.x, self.channel_y, "met2", "met3")
        draw.wire(top, "met2", target.x, target.y, target.x, self.channel_y, BUS)

        # gate buses either side of the column, the left one down to its pin
        self.pin(found.master["pins"]["G"], self.gate_left, max(self.gates + left_hops))
        span = self.gates + right_hops
        draw.wire(top, "met2", self.gate_right, min(span), self.gate_right, max(span), BUS)

    def cascodes(self):
        """Sources from above, drains down to their pins and every gate on one met3 line."""
        top = self.top
        line = self.casc["m1"][0].frame.center().y
        gates = []
        for part, device in list(self.found.cascodes.items()) + [("ibias", self.found.bias_cascode)]:
            placed = self.casc[part][0]
            lower, upper = placed.ends()
            draw.via(top, *_centre(upper), "met1", "met2")
            draw.via(top, *_centre(lower), "met1", "met2")
            self.pin(device["pins"]["D"], *_centre(lower))
            bar = placed.bars()[0]
            gates.append(bar.center().x)
            draw.via(top, bar.center().x, line, "met1", "met3")
            if device["pins"]["D"] == device["pins"]["G"]:
                self.diode(placed)
        draw.wire(top, "met3", min(gates), line, max(gates), line, BUS)
        self.dummy(self.casc["dummy"][0], True)
        self.dummy(self.casc["dummy"][1], False)

    def pullup(self):
        """Up the left stack, across the channel and down the right one, each cell entered where the last left."""
        top = self.top
        if not self.units:
            return
        entry = "left"
        for index, placed in enumerate(self.units):
            strips = {"left": placed.strip(0), "right": placed.strip(-1)}
            rings = {"left": placed.frame.left, "right": placed.frame.right}
            edges = {"left": rings["left"] - HOP, "right": rings["right"] + HOP}
            if index == 0:
                strip = strips[entry]
                self.tie(_centre(strip), (rings[entry], strip.center().y))
            out = "right" if entry == "left" else "left"
            x, y = _centre(strips[out])
            edge = edges[out]
            draw.wire(top, "met1", x, y, edge, y)
            if index + 1 == len(self.units):
                draw.via(top, edge, y, "met1", "met2")
                self.pin(self.found.pullup[-1]["pins"]["D"], edge, y)
                break
            following = self.units[index + 1]
            if index + 1 == self.stacks[0]:
                # the jump between the stacks runs through the channel to the right stack's near strip
                landing = following.strip(0)
                far = following.frame.left - HOP
                draw.wire(top, "met1", edge, y, edge, self.channel_y)
                draw.wire(top, "met1", edge, self.channel_y, far, self.channel_y)
                edge, y, entry = far, self.channel_y, "left"
            else:
                landing = following.strip(0) if out == "left" else following.strip(-1)
                entry = out
            draw.wire(top, "met1", edge, y, edge, landing.center().y)
            draw.wire(top, "met1", edge, landing.center().y, *_centre(landing))

        # gates on a spine through each stack, the spines joined under the cascodes
        spines = []
        for stack in (self.units[:self.stacks[0]], self.units[self.stacks[0]:]):
            if not stack:
                continue
            lowest = min(stack, key=lambda placed: placed.frame.bottom)
            highest = max(stack, key=lambda placed: placed.frame.bottom)
            x = lowest.frame.center().x
            draw.wire(top, "met1", x, lowest.bottom()[0].center().y, x, highest.top()[0].center().y)
            y = lowest.strip(0).center().y
            draw.via(top, x, y, "met1", "met3")
            spines.append((x, y))
        draw.wire(top, "met3", *spines[0], *spines[-1], BUS)
        self.pin(self.found.pullup[0]["pins"]["G"], *spines[0])

    def rings(self):
        """Every guard ring on the supply, through li across the gaps."""
        top = self.top
        y = self.column_y + len(self.rows) // 2 * self.chain_h
        draw.wire(top, "li", self.inner_left + self.aux_w, y, self.column_x, y, 340)
        draw.wire(top, "li", self.column_x + self.chain_w, y, self.inner_right, y, 340)
        draw.wire(top, "li", self.axis, self.band_top, self.axis, self.column_y, 340)
        if not self.units:
            return
        draw.wire(top, "li", self.stack_x[0] + self.unit_w, self.stack_top, self.row_left, self.stack_top, 340)
        draw.wire(top, "li", self.row_right, self.stack_top, self.stack_x[1], self.stack_top, 340)


def _edges(box):
    return box.left, box.bottom, box.right, box.top


def build(layout, design):
    found = members(design)
    drawing = _Drawing(layout, found)
    drawing.place()
    drawing.column()
    drawing.sides()
    drawing.cascodes()
    drawing.pullup()
    drawing.rings()
    _fill(drawing.top)
    nets = {net for net, _ in drawing.pins}
    if nets != found.leaving:
        raise draw.DrawError(f"{CELL}: pins on {sorted(nets)}, but {sorted(found.leaving)} leave the block")
    return draw.Block(drawing.top, drawing.pins).check()
