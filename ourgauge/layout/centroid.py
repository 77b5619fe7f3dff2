"""Checks that Q1 of a built PNP array sits on the centroid of its eight Q2 units."""

import argparse
import dataclasses
import fnmatch
import itertools
import math
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ourgauge.layout import DBU, read_gds

EMITTER = (65, 20)
NSDM = (93, 44)
LAYERS = {
    "diff": EMITTER, "tap": (65, 44), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
# lower conductor, cut, upper conductor; diff is never joined to tap or nwell
STACK = (
    ("diff", "licon", "li1"),
    ("tap", "licon", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
)
# label, pin shape, metal and the cut that takes the metal down
PIN_LAYERS = (
    ((67, 5), (67, 16), "li1", "licon"),
    ((68, 5), (68, 16), "met1", "mcon"),
    ((69, 5), (69, 16), "met2", "via"),
    ((70, 5), (70, 16), "met3", "via2"),
)
EMITTER_PINS = ("E1", "E2")
LIMIT = 10
Q2_UNITS = 8


class CentroidError(Exception):
    pass


@dataclasses.dataclass
class Result:
    path: Path
    cell: str = ""
    passed: bool = False
    message: str = ""
    offset_um: float | None = None
    shift_um: tuple[float, float] | None = None
    neighbours: bool | None = None
    distant: int | None = None
    pitch_um: float | None = None


@dataclasses.dataclass
class Emitter:
    polygon: db.Polygon
    x: Fraction
    y: Fraction
    nets: set = dataclasses.field(default_factory=set)
    net: int | None = None

    def where(self):
        return f"({float(self.x) * DBU:.3f}, {float(self.y) * DBU:.3f}) um"


@dataclasses.dataclass
class Pin:
    name: str
    point: db.Point
    net: int | None
    drop: db.Region

    def where(self):
        return f"({self.point.x * DBU:.3f}, {self.point.y * DBU:.3f}) um"


def _read(path, pattern=None):
    layout = read_gds(path, CentroidError)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CentroidError(f"{path}: {len(tops)} top cells ({names}), expected one")
    if pattern is None:
        return layout, tops[0]

    # an array embedded in a larger cell is checked as that cell holds it
    found = [cell for cell in layout.each_cell() if fnmatch.fnmatchcase(cell.name, pattern)]
    if len(found) != 1:
        names = ", ".join(sorted(cell.name for cell in found)) or "none"
        raise CentroidError(f"{path}: {len(found)} cells match {pattern} ({names}), expected one")
    if found[0].cell_index() != tops[0].cell_index() and found[0].cell_index() not in set(tops[0].called_cells()):
        raise CentroidError(f"{path}: {found[0].name} is not placed in {tops[0].name}")
    return layout, found[0]


def _trace(layout, top):
    # a flat copy keeps every net in the one top circuit
    flat = layout.dup()
    cell = flat.cell(top.cell_index())
    cell.flatten(-1, True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    layers = {}
    for name, pair in LAYERS.items():
        index = flat.find_layer(*pair)
        layers[name] = netlist.make_layer(index, name) if index is not None else netlist.make_layer(name)
        netlist.connect(layers[name])
    for lower, cut, upper in STACK:
        netlist.connect(layers[lower], layers[cut])
        netlist.connect(layers[cut], layers[upper])
    netlist.extract_netlist()

    index = flat.find_layer(*NSDM)
    nsdm = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    bases = (layers["tap"] & nsdm).merged()
    return netlist, layers, bases


def _inner_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for part in polygon.decompose_trapezoids():
        centre = part.bbox().center()
        if part.inside(centre):
            return centre
    return None


def _probe(netlist, layer, point):
    if point is None:
        return None
    net = netlist.probe_net(layer, point)
    return None if net is None else net.cluster_id


def _emitters(top, netlist, layers):
    emitters = []
    for polygon in layers["diff"].merged().each():
        box = polygon.bbox()
        emitters.append(Emitter(polygon, Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)))
    if not emitters:
        raise CentroidError(f"{top.name}: no emitters on {EMITTER[0]}/{EMITTER[1]}")
    emitters.sort(key=lambda emitter: (emitter.y, emitter.x))
    for emitter in emitters:
        emitter.net = _probe(netlist, layers["diff"], _inner_point(emitter.polygon))
        if emitter.net is None:
            raise CentroidError(f"{top.name}: the emitter at {emitter.where()} could not be traced")
    return emitters


def _pins(layout, top, netlist, layers):
    pins = []
    for label, pin_layer, metal, cut in PIN_LAYERS:
        label_index, pin_index = layout.find_layer(*label), layout.find_layer(*pin_layer)
        if label_index is None or pin_index is None:
            continue
        pin_shapes = list(db.Region(top.begin_shapes_rec(pin_index)).merged().each())
        plates = list(layers[metal].merged().each())
        for text in top.shapes(label_index).each(db.Shapes.STexts):
            point = db.Point(text.text.x, text.text.y)
            if not any(shape.inside(point) for shape in pin_shapes):
                continue
            plate = db.Region([shape for shape in plates if shape.inside(point)])
            pin = Pin(text.text_string, point, _probe(netlist, layers[metal], point), layers[cut].interacting(plate))
            if pin.net is None:
                raise CentroidError(f"{top.name}: pin {pin.name} at {pin.where()} lies on no {metal}")
            pins.append(pin)
    for name in EMITTER_PINS:
        if not any(pin.name == name for pin in pins):
            raise CentroidError(f"{top.name}: no {name} pin")
    return pins


def _base(netlist, layers, bases, emitter):
    centre = db.DPoint(float(emitter.x), float(emitter.y))
    rings = [ring for ring in bases.each() if db.DPolygon(db.Polygon(list(ring.each_point_hull()))).inside(centre)]
    if not rings:
        return None
    ring = min(rings, key=lambda ring: db.Polygon(list(ring.each_point_hull())).area())
    return _probe(netlist, layers["tap"], _inner_point(ring))


def _roles(emitters, pins, netlist, layers, bases):
    q1, q2, faults = [], [], []
    drop = db.Region()
    for pin in pins:
        if pin.name == "E1":
            drop += pin.drop
    both = []
    for emitter in emitters:
        emitter.nets = {pin.name for pin in pins if pin.net == emitter.net}
        reached = emitter.nets & set(EMITTER_PINS)
        if reached == {"E1", "E2"}:
            # with E1 shorted to E2 the nets can't tell Q1 from Q2, so the emitters under the cuts
            # of E1's own metal are measured as Q1 and the rest as Q2
            under = not drop.interacting(db.Region(emitter.polygon)).is_empty()
            (q1 if under else q2).append(emitter)
            both.append((emitter, under))
        elif reached == {"E1"}:
            q1.append(emitter)
        elif reached == {"E2"}:
            q2.append(emitter)

    named = [emitter for emitter, under in both if under] or [emitter for emitter, _ in both]
    for emitter in named:
        faults.append(f"the emitter at {emitter.where()} reaches both E1 and E2")

    # a dummy's emitter is strapped to the n-tap base ring around it
    for emitter in emitters:
        if emitter.nets & set(EMITTER_PINS):
            continue
        base = _base(netlist, layers, bases, emitter)
        if base is None:
            faults.append(f"the emitter at {emitter.where()} reaches neither pin and has no base ring")
        elif base != emitter.net:
            faults.append(f"the emitter at {emitter.where()} reaches neither pin and is not on its own base")

    if len(q1) != 1:
        faults.append(f"{len(q1)} E1 emitters, expected exactly one")
    if len(q2) != Q2_UNITS:
        faults.append(f"{len(q2)} E2 emitters, expected exactly {Q2_UNITS}")
    traced = {emitter.net for emitter in emitters}
    for pin in pins:
        if pin.name in EMITTER_PINS and pin.net not in traced:
            faults.append(f"pin {pin.name} at {pin.where()} reaches no emitter")
    return q1, q2, faults


def _pitch(top, emitters):
    # squared, in dbu, so the tolerances below compare exactly
    square, _, near = min(((a.x - b.x) ** 2 + (a.y - b.y) ** 2, index, a)
                          for index, (a, b) in enumerate(itertools.combinations(emitters, 2)))
    if square == 0:
        raise CentroidError(f"{top.name}: two emitters share the centre {near.where()}")
    return square


def _centre(top, emitters, q1, q2, result):
    dx = sum(emitter.x for emitter in q2) / len(q2) - q1.x
    dy = sum(emitter.y for emitter in q2) / len(q2) - q1.y
    result.shift_um = (float(dx) * DBU, float(dy) * DBU)
    result.offset_um = math.hypot(dx, dy) * DBU
    centred = dx ** 2 + dy ** 2 <= LIMIT ** 2

    # neighbours within one pitch in x and in y, to 1 %
    pitch = _pitch(top, emitters)
    result.pitch_um = math.sqrt(pitch) * DBU
    result.distant = sum(1 for emitter in q2
                         if 10000 * (emitter.x - q1.x) ** 2 > 10201 * pitch
                         or 10000 * (emitter.y - q1.y) ** 2 > 10201 * pitch)
    result.neighbours = result.distant == 0

    text = f"Q1 is {result.offset_um:.3f} um from the centroid of {len(q2)} Q2 units"
    if not centred:
        text += f", over the {LIMIT * DBU:.3f} um limit"
    if result.neighbours:
        text += ", every Q2 a neighbour"
    else:
        text += f", {result.distant} of {len(q2)} Q2 units more than a pitch from Q1"
    return centred and result.neighbours, text


def _measure(path, result, pattern=None):
    layout, top = _read(path, pattern)
    result.cell = top.name
    netlist, layers, bases = _trace(layout, top)
    emitters = _emitters(top, netlist, layers)
    pins = _pins(layout, top, netlist, layers)
    q1, q2, faults = _roles(emitters, pins, netlist, layers, bases)

    # the centroid comes first, so a misplaced Q1 is reported even when its wiring is wrong too
    parts, centred = [], False
    if len(q1) == 1 and q2:
        centred, text = _centre(top, emitters, q1[0], q2, result)
        parts.append(text)
    parts += faults
    result.passed = centred and not faults
    result.message = f"{top.name}: " + "; ".join(parts)


def check(path, pattern=None):
    result = Result(Path(path))
    try:
        _measure(path, result, pattern)
    except CentroidError as error:
        result.passed = False
        result.message = str(error)
    except Exception as error:
        result.passed = False
        result.message = f"{path}: the check failed ({type(error).__name__}: {error})"
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ourgauge.layout.centroid")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="check the one cell matching this pattern, placed in each gds's top cell")
    args = parser.parse_args(argv)
    results = [check(path, args.cell) for path in args.gds]
    for result in results:
        print(result.message)
    failed = [result.cell or str(result.path) for result in results if not result.passed]
    if failed:
        print(f"centroid: FAIL, {len(failed)} of {len(results)} failed ({', '.join(failed)})")
        return 1
    print(f"centroid: pass, {len(results)} of {len(results)} arrays")
    return 0


if __name__ == "__main__":
    sys.exit(main())
