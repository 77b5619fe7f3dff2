"""og_core's nfets in one block: the mirror load as a common-centroid quad, the second stage, the master sink with
its copy for the cascode bias and, when og_core has them, the start-up switch and the two kick chains."""

import dataclasses

import klayout.db as db

from ourgauge import core
from ourgauge.layout import draw

CELL = "og_core_nload"
LOAD = ("MND", "MNO")
STAGE = "MNS"
SINK = "MNM"
# the copy of the master sink that sinks the cascode bias current; the two are the fingers of one cell
SINK_COPY = "MNC"
SWITCH = "MNOFF"
KICK = "MNSU"
KICK_COPY = "MNSV"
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
    needed = (*LOAD, STAGE, SINK, SINK_COPY)
    if any(device["part"] == STARTUP for device in table):
        needed += (SWITCH, KICK, KICK_COPY)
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


def _sinks(found):
    sink, copy = found[SINK], found[SINK_COPY]
    if len(sink.devices) != 1 or len(copy.devices) != 1:
        raise draw.DrawError(f"{sink.name} and {copy.name} must be single devices")
    if (sink.w, sink.l) != (copy.w, copy.l):
        raise draw.DrawError(f"{sink.name} and {copy.name} differ in size")
    if sink.gate != copy.gate:
        raise draw.DrawError(f"{copy.name} must share its gate with {sink.name}")
    if sink.drain == copy.drain:
        raise draw.DrawError(f"{sink.name} and {copy.name} must have drains of their own")
    return sink, copy


def _entries(found):
    """{role: device cell entry}; the sink and its copy are the two fingers of one cell."""
    entries = {STAGE: found[STAGE].entry(), SINK: found[SINK].entry(2)}
    for name in (SWITCH, KICK, KICK_COPY):
        if name in found:
            entries[name] = found[name].entry()
    return entries


def devices(design):
    found = chains(design)
    diode, _ = _load(found)
    _sinks(found)
    entries = [diode.entry(1), *_entries(found).values()]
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
    """The second stage and the sinks on the quad, then the two kick chains over the sinks with the switch beside
    them."""
    x0, right = quad[0, 0].frame.left, quad[3, 1].frame.right
    stage, sinks = _size(layout, names[STAGE]), _size(layout, names[SINK])
    y_stage = quad[0, 1].frame.top + RING_GAP
    x_sinks = right - sinks[0]
    if x_sinks < x0 + stage[0] + RING_GAP:
        raise draw.DrawError(f"{SINK} and {SINK_COPY} do not fit beside {STAGE}")
    placed = {STAGE: _place(cell, layout, names[STAGE], x0, y_stage, mirror=True)}
    _link(cell, quad[0, 1], placed[STAGE])
    if KICK not in names:
        placed[SINK] = _place(cell, layout, names[SINK], x_sinks, y_stage)
        _link(cell, quad[3, 1], placed[SINK])
        return placed

    # the kick chains end over the sinks' right strip, so the first one's drain meets the master sink's straight up
    kick, copy, switch = (_size(layout, names[name]) for name in (KICK, KICK_COPY, SWITCH))
    y_kick = y_stage + stage[1] + RING_GAP
    x_kick = right - kick[0]
    x_switch = min(x_kick, right - copy[0]) - RING_GAP - switch[0]
    if x_switch < x0:
        raise draw.DrawError(f"{SWITCH} does not fit beside {KICK} and {KICK_COPY}")
    placed.update({
        SINK: _place(cell, layout, names[SINK], x_sinks, y_kick - RING_GAP - sinks[1]),
        KICK: _place(cell, layout, names[KICK], x_kick, y_kick),
        KICK_COPY: _place(cell, layout, names[KICK_COPY], right - copy[0], y_kick + kick[1] + RING_GAP),
        SWITCH: _place(cell, layout, names[SWITCH], x_switch, y_kick),
    })
    # the switch's ring is tied to the lower chain's alone, because a link level with the upper chain's source bridge
    # would come within li.3 of it
    for lower, upper in ((placed[STAGE], placed[KICK]), (placed[SINK], placed[KICK]), (placed[KICK], placed[KICK_COPY]),
                         (placed[STAGE], placed[SWITCH]), (placed[SWITCH], placed[KICK])):
        _link(cell, lower, upper)
    return placed


def build(layout, design):
    found = chains(design)
    diode, output = _load(found)
    stage = found[STAGE]
    sink, copy = _sinks(found)
    vss = diode.body
    for chain in found.values():
        if chain.body != vss or chain.source != vss:
            raise draw.DrawError(f"{chain.name}: source and body must be on {vss}")
    if layout.cell(CELL) is not None:
        raise draw.DrawError(f"{CELL} is already in the layout")
    unit = diode.entry(1)[0]
    names = {name: entry[0] for name, entry in _entries(found).items()}
    for name in (unit, *names.values()):
        draw.mos(layout, name)
    cell = layout.create_cell(CELL)
    pins = []
    net = Nets(cell)

    quad = _quad(cell, layout, unit)
    rows = _rows(cell, layout, names, quad)
    second, sinks = rows[STAGE], rows[SINK]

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

    # ground: the stage's source and the sinks' shared middle strip reach the bus on met3
    net(vss)
    _bridge(cell, second, second.strips[-1])
    x_sink, y_sink = sinks.strips[1].center().x, sinks.strips[1].center().y
    x_source = second.strips[-1].center().x
    draw.via(cell, x_source, min(y_sink, second.strips[-1].top - STRIP_END), "met1", "met3")
    draw.via(cell, x_sink, y_sink, "met1", "met3")
    _path(cell, "met3", [(x_source, y_bus), (x_source, y_sink), (x_sink, y_sink)])
    x_ground = _snap((quad[0, 0].frame.left + quad[0, 0].frame.right) / 2)
    draw.via(cell, x_ground, y_bus, "met2", "met3")
    _path(cell, "met3", [(x_ground, y_bus), (max(x_source, mno1.strips[0].center().x), y_bus)])
    draw.pin(cell, pins, vss, x_ground, y_bus)

    # sinks: each drain pin straight below its outer strip, the copy's on the left, and the gate pin from the
    # joined bars
    for chain, strip in ((sink, sinks.strips[-1]), (copy, sinks.strips[0])):
        net(chain.drain)
        x, y = strip.center().x, strip.top - STRIP_END
        draw.via(cell, x, y, "met1", "met2")
        draw.pin(cell, pins, chain.drain, x, y)
    net(sink.gate)
    gate = _join(cell, sinks.bottom)
    draw.via(cell, gate.x, gate.y, "met1", "met2")
    draw.pin(cell, pins, sink.gate, gate.x, gate.y)

    if KICK in rows:
        _startup(cell, pins, net, found, rows)
    net.check()
    return draw.Block(cell, pins).check()


def _startup(cell, pins, net, found, rows):
    """The kick chains over the sinks, each drain on its sink's drain, and the switch beside them driving both
    chains' gates."""
    sink, copy, switch, kick, kick_copy = (found[name] for name in (SINK, SINK_COPY, SWITCH, KICK, KICK_COPY))
    sinks, lower, upper, off = (rows[name] for name in (SINK, KICK, KICK_COPY, SWITCH))
    if sink.drain != kick.drain or copy.drain != kick_copy.drain:
        raise draw.DrawError(f"{KICK} and {KICK_COPY} must end on the drains of {SINK} and {SINK_COPY}")
    if kick.gate != kick_copy.gate or switch.drain != kick.gate:
        raise draw.DrawError(f"{KICK} and {KICK_COPY} must take their gates from {SWITCH}'s drain")

    # chains: source ends on their rings, gates on one bar each
    for chain in (lower, upper):
        _bridge(cell, chain, chain.strips[0])
    net(kick.gate)
    for chain in (lower, upper):
        _join(cell, chain.bottom)

    # lower chain's drain straight above the master sink's
    net(sink.drain)
    x, y = sinks.strips[-1].center().x, sinks.strips[-1].top - STRIP_END
    top = _along(lower.strips[-1], 1 / 2)
    if top[0] != x:
        raise draw.DrawError(f"{SINK} and {KICK} end on different strips")
    draw.via(cell, *top, "met1", "met2")
    draw.wire(cell, "met2", x, y, *top)

    # upper chain's drain jogs left over its own gates and comes down to the copy's drain
    net(copy.drain)
    x_end, y_end = _along(upper.strips[-1], 1 / 2)
    x, y = sinks.strips[0].center().x, sinks.strips[0].top - STRIP_END
    draw.via(cell, x_end, y_end, "met1", "met2")
    _path(cell, "met2", [(x_end, y_end), (x, y_end), (x, y)])

    # switch: drain across to both chains' gates, gate pin jogged clear of the drain's
    _bridge(cell, off, off.strips[0])
    net(switch.drain)
    strip = off.strips[-1]
    bars = [_on_bar(chain.bottom, _snap(max(lower.bottom[0].left, upper.bottom[0].left) + STRIP_END))
            for chain in (lower, upper)]
    x_drain = strip.center().x
    y_drain = min(max(bars[-1][1], strip.bottom + STRIP_END), strip.top - STRIP_END)
    x_bar = bars[0][0]
    heights = [y for _, y in bars] + [y_drain]
    draw.via(cell, x_drain, y_drain, "met1", "met2")
    for bar in bars:
        draw.via(cell, *bar, "met1", "met2")
    draw.wire(cell, "met2", x_drain, y_drain, x_bar, y_drain)
    draw.wire(cell, "met2", x_bar, min(heights), x_bar, max(heights))
    draw.pin(cell, pins, switch.drain, x_drain, y_drain)
    net(switch.gate)
    gate = _join(cell, off.bottom)
    x_reference = off.frame.left - draw.PIN_PITCH
    draw.via(cell, gate.x, gate.y, "met1", "met2")
    draw.wire(cell, "met2", gate.x, gate.y, x_reference, gate.y)
    draw.pin(cell, pins, switch.gate, x_reference, gate.y)
