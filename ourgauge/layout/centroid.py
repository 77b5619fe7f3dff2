"""Checks that Q1 of a built PNP array sits on the centroid of its eight Q2 units."""

import argparse
import dataclasses
import itertools
import math
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ourgauge.layout import DBU, read_gds

EMITTER = (65, 20)
MET1_LABEL = (68, 5)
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

    def where(self):
        return f"({float(self.x) * DBU:.3f}, {float(self.y) * DBU:.3f}) um"


def _read(path):
    layout = read_gds(path, CentroidError)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CentroidError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def _emitters(layout, top):
    index = layout.find_layer(*EMITTER)
    emitters = []
    if index is not None:
        for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
            box = polygon.bbox()
            emitters.append(Emitter(polygon, Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)))
    if not emitters:
        raise CentroidError(f"{top.name}: no emitters on {EMITTER[0]}/{EMITTER[1]}")
    emitters.sort(key=lambda emitter: (emitter.y, emitter.x))
    return emitters


def _label(layout, top, emitters):
    index = layout.find_layer(*MET1_LABEL)
    if index is None:
        return
    for shape in top.shapes(index).each(db.Shapes.STexts):
        point = db.Point(shape.text.x, shape.text.y)
        hits = [emitter for emitter in emitters if emitter.polygon.inside(point)]
        if not hits:
            raise CentroidError(f"{top.name}: label {shape.text_string} at ({point.x * DBU:.3f}, {point.y * DBU:.3f}) um "
                                f"lies on no emitter")
        for emitter in hits:
            emitter.nets.add(shape.text_string)
    for emitter in emitters:
        if len(emitter.nets) > 1:
            raise CentroidError(f"{top.name}: the emitter at {emitter.where()} carries labels "
                                f"{' and '.join(sorted(emitter.nets))}")
        if emitter.nets and not emitter.nets <= {"E1", "E2"}:
            raise CentroidError(f"{top.name}: the emitter at {emitter.where()} carries label "
                                f"{next(iter(emitter.nets))!r}, expected E1 or E2")


def _pitch(top, emitters):
    # squared, in dbu, so the tolerances below compare exactly
    square, _, near = min(((a.x - b.x) ** 2 + (a.y - b.y) ** 2, index, a)
                          for index, (a, b) in enumerate(itertools.combinations(emitters, 2)))
    if square == 0:
        raise CentroidError(f"{top.name}: two emitters share the centre {near.where()}")
    return square


def _measure(path, result):
    layout, top = _read(path)
    result.cell = top.name
    emitters = _emitters(layout, top)
    _label(layout, top, emitters)

    q1 = [emitter for emitter in emitters if emitter.nets == {"E1"}]
    q2 = [emitter for emitter in emitters if emitter.nets == {"E2"}]
    if len(q1) != 1:
        raise CentroidError(f"{top.name}: {len(q1)} E1 emitters, expected exactly one")
    if len(q2) != Q2_UNITS:
        raise CentroidError(f"{top.name}: {len(q2)} E2 emitters, expected exactly {Q2_UNITS}")
    q1 = q1[0]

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

    result.passed = centred and result.neighbours
    text = f"{top.name}: Q1 is {result.offset_um:.3f} um from the centroid of {len(q2)} Q2 units"
    if not centred:
        text += f", over the {LIMIT * DBU:.3f} um limit"
    if result.neighbours:
        text += ", every Q2 a neighbour"
    else:
        text += f", {result.distant} of {len(q2)} Q2 units more than a pitch from Q1"
    result.message = text


def check(path):
    result = Result(Path(path))
    try:
        _measure(path, result)
    except CentroidError as error:
        result.passed = False
        result.message = str(error)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ourgauge.layout.centroid")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    results = [check(path) for path in args.gds]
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
