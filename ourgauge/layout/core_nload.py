"""og_core's nfets in one block: the mirror load as a common-centroid quad, the second stage, the sink and, when
og_core has them, the start-up switch and kick chain."""

import dataclasses

import klayout.db as db

from ourgauge import core
from ourgauge.layout import draw

CELL = "og_core_nload"
LOAD = ("MND", "MNO")
STAGE = "MNS"
SINK = "MNM"
SWITCH = "MNOFF"
KICK = "MNSU"
STARTUP = "startup"
# the load quad by (column, row): each device's chain and its index in it, every chain on one diagonal; the
# columns 0 and 3 hold the dummies
QUAD = {(1, 0): ("MNO", 1), (2, 0): ("MND", 1), (1, 1): ("MND", 0), (2, 1): ("MNO", 0)}
# only the met2 pin stubs may enter this band above the block's lower edge
PIN_BAND = 1500
# a via on a strip keeps this far inside the strip's ends, clear of the gate bars
STRIP_END = 300
LI_WIDTH = 330
# the rings of two cells stay this far apart between centre lines, because Magic refuses tap contacts of two
# subcells that partly overlap and the psdm around each ring must then clear the next by 0.38 um
RING_GAP = 1000


@dataclasses.dataclass
class Chain:
    """Series nfets from the source end to the drain end, with the nets at both ends and on the gates."""

    name: str
    devices: list
    source: str
    drain: str
    gate: str
    body: str
    w: float
    l: float

    def entry(self, fingers=None):
        return draw.device("nfet", w=self.w, l=self.l, nf=fingers or len(self.devices), guard=1)


def _prefix(name):
    head, _, tail = name.rpartition("_")
    return (head, int(tail)) if head and tail.isdigit() else (name, 1)


def chains(design):
    """The nfets of og_core as chains named by their prefix (MND, MNS, MNOFF and so on)."""
    table = core.devices(design)
    grouped = {}
    for device in table:
        if device["kind"] == "nfet":
            prefix, index = _prefix(device["name"])
            grouped.setdefault(prefix, []).append((index, device))
    found = {}
    for prefix, members in grouped.items():
        members = [device for _, device in sorted(members, key=lambda member: member[0])]
        for below, above in zip(members, members[1:]):
            if above["pins"]["S"] != below["pins"]["D"]:
                raise draw.DrawError(f"{above['name']}: source {above['pins']['S']} is not the drain "
                                     f"of {below['name']}")
        for key in ("G", "B"):
            if len({device["pins"][key] for device in members}) != 1:
                raise draw.DrawError(f"{prefix}: the devices of a chain must share their {key} net")
        if len({(device["w"], device["l"]) for device in members}) != 1:
            raise draw.DrawError(f"{prefix}: the devices of a chain must have one size")
        first, last = members[0], members[-1]
        found[prefix] = Chain(prefix, members, first["pins"]["S"], last["pins"]["D"], first["pins"]["G"],
                              first["pins"]["B"], first["w"], first["l"])
    needed = (*LOAD, STAGE, SINK)
    if any(device["part"] == STARTUP for device in table):
        needed += (SWITCH, KICK)
    missing = [name for name in needed if name not in found]
    if missing:
        raise draw.DrawError(f"og_core has no {', '.join(missing)} among its nfets")
    return found


def _load(found):
    diode, output = (found[name] for name in LOAD)
    if len(diode.devices) != 2 or len(output.devices) != 2:
        raise draw.DrawError("the load quad takes two devices in series on each side")
    if (diode.w, diode.l) != (output.w, output.l):
        raise draw.DrawError(f"{diode.name} and {output.name} differ in size")
    if diode.gate != output.gate or diode.drain != diode.gate:
        raise draw.DrawError(f"{diode.name} must be diode-connected and share its gate with {output.name}")
    return diode, output


def devices(design):
    found = chains(design)
    diode, _ = _load(found)
    entries = [diode.entry(1)] + [found[name].entry() for name in (STAGE, SINK, SWITCH, KICK) if name in found]
    unique = {}
    for entry in entries:
        unique.setdefault(entry[0], entry)
    return list(unique.values())


# placed device cells

def _snap(value):
    return int(round(value / 5)) * 5


@dataclasses.dataclass
class Placed:
    """A device cell in the block: its ring's centre line and its terminals, left to right."""

    frame: db.Box
    strips: list
    top: list
    bottom: list


def _frame(mos):
    outer, inner = mos.ring
    return db.Box((outer.left + inner.left) // 2, (outer.bottom + inner.bottom) // 2,
                  (outer.right + inner.right) // 2, (outer.top + inner.top) // 2)


def _size(layout, name):
    frame = _frame(draw.mos(layout, name))
    return frame.width(), frame.height()


def _place(cell, layout, name, x, y, mirror=False):
    """The device cell with its ring's lower left corner at (x, y), mirrored left to right when asked."""
    mos = draw.mos(layout, name)
    frame = _frame(mos)
    if mirror:
        trans = db.Trans(db.Trans.M90, db.Vector(x + frame.right, y - frame.bottom))
    else:
        trans = db.Trans(db.Vector(x - frame.left, y - frame.bottom))
    cell.insert(db.CellInstArray(mos.cell.cell_index(), trans))

    def moved(boxes):
        return sorted((box.transformed(trans) for box in boxes), key=lambda box: box.left)

    return Placed(frame.transformed(trans), moved(mos.strips), moved(mos.top), moved(mos.bottom))


def _along(strip, fraction):
    """A point on the strip's centre line, a fraction of its length up and clear of its ends."""
    y = _snap(strip.bottom + fraction * strip.height())
    return strip.center().x, min(max(y, strip.bottom + STRIP_END), strip.top - STRIP_END)


def _bridge(cell, placed, strip, y=None):
    """li from a strip at the cell's side to the ring beside it."""
    y = strip.center().y if y is None else y
    ring = placed.frame.left if strip is placed.strips[0] else placed.frame.right
    draw.wire(cell, "li", ring, y, strip.center().x, y, LI_WIDTH)


def _tie(cell, placed):
    """Every terminal of a dummy on its ring."""
    _bridge(cell, placed, placed.strips[0])
    _bridge(cell, placed, placed.strips[-1])
    for bar in placed.bottom:
        x = bar.center().x
        draw.wire(cell, "li", x, placed.frame.bottom, x, bar.center().y, LI_WIDTH)


def _link(cell, lower, upper):
    """li across the gap between the rings of two neighbouring cells."""
    a, b = lower.frame, upper.frame
    if a.top <= b.bottom:
        x = _snap((max(a.left, b.left) + min(a.right, b.right)) / 2)
        draw.wire(cell, "li", x, a.top, x, b.bottom, LI_WIDTH)
    else:
        y = _snap((max(a.bottom, b.bottom) + min(a.top, b.top)) / 2)
        draw.wire(cell, "li", a.right, y, b.left, y, LI_WIDTH)


def _join(cell, bars):
    draw.box(cell, "met1", bars[0].left, bars[0].bottom, bars[-1].right, bars[-1].top)
    return bars[len(bars) // 2].center()


def _on_bar(bars, x):
    """(x, y) on the gate bars, refused where a via would come too near the end of a strip."""
    for bar in bars:
        if bar.left + STRIP_END <= x <= bar.right - STRIP_END:
            return x, bar.center().y
    raise draw.DrawError(f"no room for a via on the gate bars at x = {x} nm")


def _path(cell, metal, points):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        draw.wire(cell, metal, x0, y0, x1, y1)


class Nets:
    """The block's own metal by net, so that two nets drawn too close raise instead of shorting."""

    METALS = ("met1", "met2", "met3")

    def __init__(self, cell):
        self.cell = cell
        self.drawn = {}
        self.net = None
        self.before = {}

    def _boxes(self, metal):
        return {shape.box for shape in draw.shapes(self.cell, metal).each() if shape.is_box()}

    def _close(self):
        if self.net is not None:
            for metal in self.METALS:
                added = db.Region(list(self._boxes(metal) - self.before[metal]))
                self.drawn.setdefault((self.net, metal), db.Region()).insert(added)

    def __call__(self, net):
        """Shapes drawn from here on belong to net."""
        self._close()
        self.net = net
        self.before = {metal: self._boxes(metal) for metal in self.METALS}

    def check(self):
        self._close()
        self.net = None
        nets = sorted({net for net, _ in self.drawn})
        for metal in self.METALS:
            for index, first in enumerate(nets):
                for second in nets[index + 1:]:
                    a = self.drawn.get((first, metal), db.Region())
                    b = self.drawn.get((second, metal), db.Region())
                    if not (a & b).is_empty() or not a.separation_check(b, draw.SPACE[metal]).is_empty():
                        raise draw.DrawError(f"{self.cell.name}: {metal} of {first} and {second} come within "
                                             f"{draw.SPACE[metal]} nm")


def _quad(cell, layout, unit):
    """The load's eight cells with their rings linked and the dummies tied down."""
    width, height = _size(layout, unit)
    frame, extent = _frame(draw.mos(layout, unit)), layout.cell(unit).bbox()
    x0, y0 = frame.left - extent.left, PIN_BAND + frame.bottom - extent.bottom
    quad = {}
    for column in range(4):
        for row in range(2):
            x, y = x0 + column * (width + RING_GAP), y0 + row * (height + RING_GAP)
            quad[column, row] = _place(cell, layout, unit, x, y)
    for column in range(4):
        _link(cell, quad[column, 0], quad[column, 1])
        for row in range(2):
            if column < 3:
                _link(cell, quad[column, row], quad[column + 1, row])
            if (column, row) not in QUAD:
                _tie(cell, quad[column, row])
    return quad


def _rows(cell, layout, names, quad):
    """The second stage on the quad, the start-up chain on top and the sink and switch hanging from it."""
    x0 = quad[0, 0].frame.left
    stage, sink = _size(layout, names[STAGE]), _size(layout, names[SINK])
    y_stage = quad[0, 1].frame.top + RING_GAP
    if KICK not in names:
        return _bare_rows(cell, layout, names, quad, stage, sink, y_stage)
    kick, switch = _size(layout, names[KICK]), _size(layout, names[SWITCH])
    y_kick = y_stage + stage[1] + RING_GAP
    x_sink = x0 + kick[0] - sink[0]
    x_switch = x_sink - RING_GAP - switch[0]
    if x_switch < x0 + stage[0] + RING_GAP or y_kick - RING_GAP - max(sink[1], switch[1]) < y_stage:
        raise draw.DrawError(f"{SINK} and {SWITCH} do not fit beside {STAGE} under {KICK}")
    placed = {
        STAGE: _place(cell, layout, names[STAGE], x0, y_stage, mirror=True),
        KICK: _place(cell, layout, names[KICK], x0, y_kick),
        SINK: _place(cell, layout, names[SINK], x_sink, y_kick - RING_GAP - sink[1]),
        SWITCH: _place(cell, layout, names[SWITCH], x_switch, y_kick - RING_GAP - switch[1]),
    }
    for lower, upper in ((quad[0, 1], placed[STAGE]), (placed[STAGE], placed[KICK]), (placed[SINK], placed[KICK]),
                         (placed[SWITCH], placed[KICK]), (placed[SWITCH], placed[SINK])):
        _link(cell, lower, upper)
    return placed


def _bare_rows(cell, layout, names, quad, stage, sink, y_stage):
    """Without start-up devices: the second stage on the quad and the sink over the quad's last column."""
    x0 = quad[0, 0].frame.left
    corner = quad[3, 1].frame
    x_sink = corner.right - sink[0]
    if x_sink < x0 + stage[0] + RING_GAP:
        raise draw.DrawError(f"{SINK} does not fit beside {STAGE}")
    placed = {
        STAGE: _place(cell, layout, names[STAGE], x0, y_stage, mirror=True),
        SINK: _place(cell, layout, names[SINK], x_sink, y_stage),
    }
    _link(cell, quad[0, 1], placed[STAGE])
    _link(cell, quad[3, 1], placed[SINK])
    return placed


def build(layout, design):
    found = chains(design)
    diode, output = _load(found)
    stage, sink = found[STAGE], found[SINK]
    vss = diode.body
    for chain in found.values():
        if chain.body != vss or chain.source != vss:
            raise draw.DrawError(f"{chain.name}: source and body must be on {vss}")
    if layout.cell(CELL) is not None:
        raise draw.DrawError(f"{CELL} is already in the layout")
    unit = diode.entry(1)[0]
    names = {name: found[name].entry()[0] for name in (STAGE, SINK, SWITCH, KICK) if name in found}
    for name in (unit, *names.values()):
        draw.mos(layout, name)
    cell = layout.create_cell(CELL)
    pins = []
    net = Nets(cell)

    quad = _quad(cell, layout, unit)
    rows = _rows(cell, layout, names, quad)
    second, master = rows[STAGE], rows[SINK]

    # one hvi over every cell, so that the gaps between their own hvi leave no slots
    extent = db.Box()
    for instance in cell.each_inst():
        extent += instance.bbox()
    draw.box(cell, "hvi", extent.left, extent.bottom, extent.right, extent.top)

    # load: the source ends on a met3 bus
    role = {QUAD[position]: placed for position, placed in quad.items() if position in QUAD}
    mnd1, mnd2 = role[diode.name, 0], role[diode.name, 1]
    mno1, mno2 = role[output.name, 0], role[output.name, 1]
    y_inner = _along(mnd1.strips[0], 1 / 3)[1]
    y_bus = _along(mnd1.strips[0], 2 / 3)[1]
    net(vss)
    for placed in (mnd1, mno1):
        _bridge(cell, placed, placed.strips[0])
        draw.via(cell, placed.strips[0].center().x, y_bus, "met1", "met3")

    # diode-side inner node: a met2 jog across the corner
    net(diode.devices[0]["pins"]["D"])
    x_upper, y_upper = mnd1.strips[-1].center().x, mnd1.strips[-1].bottom + STRIP_END
    x_lower, y_lower = mnd2.strips[0].center().x, mnd2.strips[0].top - STRIP_END
    y_middle = (mnd2.frame.top + mnd1.frame.bottom) // 2
    draw.via(cell, x_upper, y_upper, "met1", "met2")
    draw.via(cell, x_lower, y_lower, "met1", "met2")
    _path(cell, "met2", [(x_upper, y_upper), (x_upper, y_middle), (x_lower, y_middle), (x_lower, y_lower)])

    # output-side inner node: crosses it on met3
    net(output.devices[0]["pins"]["D"])
    x_upper = mno1.strips[-1].center().x
    x_lower, y_lower = _along(mno2.strips[0], 1 / 2)
    draw.via(cell, x_upper, y_inner, "met1", "met3")
    draw.via(cell, x_lower, y_lower, "met1", "met3")
    _path(cell, "met3", [(x_upper, y_inner), (x_lower, y_inner), (x_lower, y_lower)])

    # gates joined between the rows, and the diode strap
    net(diode.gate)
    upper, lower = mno2.top[-1], mnd1.bottom[0]
    draw.box(cell, "met1", upper.left, upper.bottom, mnd2.top[0].right, upper.top)
    draw.box(cell, "met1", lower.left, lower.bottom, mno1.bottom[-1].right, lower.top)
    x_gate = _snap((mno2.frame.right + mnd2.frame.left) / 2)
    draw.wire(cell, "met1", x_gate, upper.center().y, x_gate, lower.center().y)
    bar, strip = mnd2.top[-1], mnd2.strips[-1]
    draw.box(cell, "met1", bar.right - 50, strip.top - 50, strip.right, bar.top)

    # load outputs
    y_exit = mno2.strips[-1].bottom + STRIP_END
    x_output = mno2.strips[-1].center().x
    for name, x in ((output.drain, x_output), (diode.drain, mnd2.strips[-1].center().x)):
        net(name)
        draw.via(cell, x, y_exit, "met1", "met2")
        draw.pin(cell, pins, name, x, y_exit)

    # second stage: gates from the load's output, drain at the block's left edge
    if stage.gate != output.drain:
        raise draw.DrawError(f"{STAGE} must take its gate from {output.name}")
    net(stage.gate)
    _join(cell, second.bottom)
    x_stage, y_stage = _on_bar(second.bottom, second.bottom[-1].right - 2 * STRIP_END)
    if x_stage > x_output - draw.PIN_PITCH:
        raise draw.DrawError(f"{STAGE} reaches past the output strip of the load")
    draw.via(cell, x_stage, y_stage, "met1", "met2")
    _path(cell, "met2", [(x_output, y_exit), (x_stage, y_exit), (x_stage, y_stage)])
    net(stage.drain)
    x, y = second.strips[0].center().x, second.strips[0].bottom + STRIP_END
    draw.via(cell, x, y, "met1", "met2")
    draw.pin(cell, pins, stage.drain, x, y)

    # ground: the stage and sink sources reach the bus on met3
    net(vss)
    _bridge(cell, second, second.strips[-1])
    _bridge(cell, master, master.strips[0])
    x_sink, y_sink = master.strips[0].center().x, master.strips[0].center().y
    x_source = second.strips[-1].center().x
    draw.via(cell, x_source, min(y_sink, second.strips[-1].top - STRIP_END), "met1", "met3")
    draw.via(cell, x_sink, y_sink, "met1", "met3")
    _path(cell, "met3", [(x_source, y_bus), (x_source, y_sink), (x_sink, y_sink)])
    x_ground = _snap((quad[0, 0].frame.left + quad[0, 0].frame.right) / 2)
    draw.via(cell, x_ground, y_bus, "met2", "met3")
    _path(cell, "met3", [(x_ground, y_bus), (max(x_source, mno1.strips[0].center().x), y_bus)])
    draw.pin(cell, pins, vss, x_ground, y_bus)

    # sink: drain pin straight below its drain end, gate pin from the joined bars
    net(sink.drain)
    x, y = master.strips[-1].center().x, master.strips[-1].top - STRIP_END
    draw.via(cell, x, y, "met1", "met2")
    draw.pin(cell, pins, sink.drain, x, y)
    net(sink.gate)
    gate = _join(cell, master.bottom)
    draw.via(cell, gate.x, gate.y, "met1", "met2")
    draw.pin(cell, pins, sink.gate, gate.x, gate.y)

    if KICK in rows:
        _startup(cell, pins, net, found, rows)
    net.check()
    return draw.Block(cell, pins).check()


def _startup(cell, pins, net, found, rows):
    """The kick chain above the sink and the switch beside it, wired to the sink's drain and pin."""
    sink, switch, kick = (found[name] for name in (SINK, SWITCH, KICK))
    master, startup, off = (rows[name] for name in (SINK, KICK, SWITCH))
    if sink.drain != kick.drain or switch.drain != kick.gate:
        raise draw.DrawError(f"{KICK} must run from {SWITCH}'s drain to {SINK}'s drain")

    # chain: source end on its ring, gates on one bar
    _bridge(cell, startup, startup.strips[0])
    net(kick.gate)
    _join(cell, startup.bottom)

    # drain end straight above the sink's drain
    net(sink.drain)
    x, y = master.strips[-1].center().x, master.strips[-1].top - STRIP_END
    top = _along(startup.strips[-1], 1 / 2)
    if top[0] != x:
        raise draw.DrawError(f"{SINK} and {KICK} end on different strips")
    draw.via(cell, *top, "met1", "met2")
    draw.wire(cell, "met2", x, y, *top)

    # switch: drain up to the chain's gates, gate pin jogged clear of the drain's
    _bridge(cell, off, off.strips[0])
    net(switch.drain)
    x, y = _along(off.strips[-1], 1 / 2)
    kick_bar = _on_bar(startup.bottom, x)
    draw.via(cell, x, y, "met1", "met2")
    draw.via(cell, *kick_bar, "met1", "met2")
    draw.wire(cell, "met2", x, y, *kick_bar)
    draw.pin(cell, pins, switch.drain, x, y)
    net(switch.gate)
    gate = _join(cell, off.bottom)
    x_reference = off.frame.left - draw.PIN_PITCH
    draw.via(cell, gate.x, gate.y, "met1", "met2")
    draw.wire(cell, "met2", gate.x, gate.y, x_reference, gate.y)
    draw.pin(cell, pins, switch.gate, x_reference, gate.y)
