import copy
import json
import math
from pathlib import Path

import klayout.db as db
import pytest

from ourgauge import area, core
from ourgauge.layout import core_comp, draw

ROOT = Path(__file__).resolve().parents[1]
MODEL = "sky130_fd_pr__cap_mim_m3_1"


def _design():
    return json.loads((ROOT / "design/og_core.json").read_text())


def _small():
    design = copy.deepcopy(_design())
    design["groups"]["cc"].update(w=20.0, l=24.0)
    return design


def _cc(design):
    return next(device for device in core.devices(design) if device["name"] == "CC")


def _fits(design, side):
    cc = _cc(design)
    try:
        core_comp.split(cc["w"], cc["l"], side, side)
    except draw.DrawError:
        return False
    return True


def _tightest(design):
    """The smallest square site, on 10 nm, that takes CC; the tight case draws it."""
    low, high = 0, 100000
    while high - low > 1:
        middle = (low + high) // 2
        if _fits(design, 10 * middle):
            high = middle
        else:
            low = middle
    return 10 * high


TIGHT = _tightest(_design())

# a roomy site takes the array chosen without one, a flat site a single row, and the small cap one plate
CASES = {
    "roomy": (_design, 1000000, 1000000),
    "square": (_design, 80000, 80000),
    "flat": (_design, 200000, 40000),
    "tight": (_design, TIGHT, TIGHT),
    "single": (_small, 30000, 30000),
}


@pytest.fixture(scope="module", params=sorted(CASES))
def drawn(request, tmp_path_factory):
    make, width, height = CASES[request.param]
    design = make()
    folder = tmp_path_factory.mktemp(f"comp_{request.param}")
    layout = draw.draw_devices(core_comp.devices(design, width, height), folder / "devices")
    plate = core_comp.plate(layout, design, width, height)
    gds = folder / f"{core_comp.CELL}.gds"
    options = db.SaveLayoutOptions()
    options.select_cell(plate.cell.cell_index())
    layout.write(str(gds), options)
    # the layout goes along because a cell does not keep its layout alive
    return design, (width, height), folder, layout, plate, draw.extract(gds, core_comp.CELL, folder / "extract")


def _extracted(spice):
    found = []
    for line in spice.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XC":
            continue
        at = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        values = {key: float(value) for key, value in (word.split("=", 1) for word in words[at + 1:])}
        found.append((words[at], tuple(words[1:at]), values["w"], values["l"]))
    return found


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(draw.layer(layout, name))).merged()


def test_plate_area_is_the_design_cap(drawn):
    design, site, _, layout, plate, _ = drawn
    cc = _cc(design)
    columns, rows, w, l = core_comp.split(cc["w"], cc["l"], *site)
    assert columns * rows * w * l == pytest.approx(cc["w"] * cc["l"], rel=1e-3)
    assert max(w, l) <= area.MIM_SIDE
    capm = _region(layout, plate.cell, "capm")
    assert capm.count() == columns * rows
    assert capm.area() * 1e-6 == pytest.approx(cc["w"] * cc["l"], rel=1e-3)


def test_extracts_as_cc_between_o1_and_cz(drawn):
    design, _, _, _, _, spice = drawn
    cc = _cc(design)
    found = _extracted(spice)
    assert found, spice
    assert {(model, nets) for model, nets, _, _ in found} == {(MODEL, (cc["pins"]["c0"], cc["pins"]["c1"]))}, spice
    assert sum(w * l for _, _, w, l in found) == pytest.approx(cc["w"] * cc["l"], rel=1e-3)


def test_array_fits_its_site(drawn):
    design, (width, height), _, layout, plate, _ = drawn
    site = db.Box(0, 0, width, height)
    assert plate.outline.p1 == db.Point(0, 0)
    assert site.contains(plate.outline.p2)
    assert plate.outline == plate.cell.bbox() + plate.keepout
    cc = _cc(design)
    columns, rows, w, l = core_comp.split(cc["w"], cc["l"], width, height)
    assert (plate.outline.width(), plate.outline.height()) == core_comp.outline(columns, rows, draw.um(w), draw.um(l))


@pytest.mark.parametrize("make", [_design, _small])
def test_refuses_a_site_just_too_small(make):
    design = make()
    side = _tightest(design)
    assert _fits(design, side)
    side -= 10
    with pytest.raises(draw.DrawError, match=f"in a {side / 1000:g} x {side / 1000:g} um site"):
        core_comp.plate(db.Layout(), design, side, side)
    with pytest.raises(draw.DrawError, match="site"):
        core_comp.devices(design, side, side)


def test_terminals_lie_outside_the_keepout(drawn):
    design, _, _, layout, plate, _ = drawn
    cc = _cc(design)
    assert [net for net, _ in plate.terminals] == [cc["pins"]["c0"], cc["pins"]["c1"]]
    met4 = _region(layout, plate.cell, "met4")
    beyond = met4 - db.Region(plate.keepout)
    assert beyond.count() == 2
    pads = list(beyond.each())
    for net, centre in plate.terminals:
        pad = next(polygon.bbox() for polygon in pads if polygon.bbox().contains(centre))
        assert pad.center() == centre
        assert pad.top <= plate.keepout.bottom
        assert pad.bottom == plate.outline.bottom
        texts = [shape.text for shape in plate.cell.shapes(layout.layer(*draw.TEXT["met4"])).each()
                 if shape.is_text() and shape.text.string == net]
        assert [text.trans.disp for text in texts] == [db.Vector(centre)]
    first, second = (centre for _, centre in plate.terminals)
    assert abs(first.x - second.x) >= draw.PIN_PITCH


def test_everything_but_the_pads_lies_in_the_keepout(drawn):
    _, _, _, layout, plate, _ = drawn
    for name in ("met3", "via3", "capm"):
        assert (_region(layout, plate.cell, name) - db.Region(plate.keepout)).is_empty(), name
    capm = _region(layout, plate.cell, "capm").bbox()
    assert plate.keepout.contains(capm.enlarged(core_comp.PLATE_CLEAR, core_comp.PLATE_CLEAR).p1)
    assert plate.keepout.contains(capm.enlarged(core_comp.PLATE_CLEAR, core_comp.PLATE_CLEAR).p2)


def test_nothing_on_li_met1_met2_or_below(drawn):
    _, _, _, layout, plate, _ = drawn
    allowed = {draw.LAYERS[name] for name in ("met3", "via3", "capm", "met4")}
    # the generator's own outline marker, which is no mask layer
    allowed |= {draw.TEXT["met4"], draw.PIN["met4"], draw.LAYERS["boundary"]}
    held = set()
    for index in layout.layer_indexes():
        if not db.Region(plate.cell.begin_shapes_rec(index)).is_empty() or any(
                shape.is_text() for shape in plate.cell.shapes(index).each()):
            info = layout.get_info(index)
            held.add((info.layer, info.datatype))
    assert held <= allowed


def test_split_without_a_site_matches_a_roomy_one():
    for w, l in ((67.1, 67.1), (20.0, 24.0), (120.0, 15.0)):
        assert core_comp.split(w, l) == core_comp.split(w, l, 10 ** 7, 10 ** 7)


def test_missing_device_cell_raises(drawn):
    design, (width, height), folder, _, _, _ = drawn
    (name, _, _), = core_comp.devices(design, width, height)
    with pytest.raises(draw.DrawError, match=f"no device cell {name}"):
        core_comp.plate(draw.read_devices(folder / "devices", []), design, width, height)


def _drop_plate(layout, cell):
    shapes = cell.shapes(draw.layer(layout, "capm"))
    shapes.erase(next(shapes.each()))


def _drop_contacts(layout, cell):
    shapes = cell.shapes(draw.layer(layout, "met4"))
    capm = _region(layout, cell, "capm")
    for shape in list(shapes.each()):
        if not db.Region(shape.polygon).interacting(capm).is_empty():
            continue
        shapes.erase(shape)


@pytest.mark.parametrize("garble", [_drop_plate, _drop_contacts])
def test_garbled_device_cell_raises(drawn, garble):
    design, (width, height), folder, _, _, _ = drawn
    (name, _, _), = core_comp.devices(design, width, height)
    layout = draw.read_devices(folder / "devices", [name])
    # the generator's shapes sit in a cell of its own below the named one
    layout.cell(name).flatten(True)
    garble(layout, layout.cell(name))
    with pytest.raises(draw.DrawError, match=name):
        core_comp.plate(layout, design, width, height)


def test_unreadable_device_cell_raises(drawn, tmp_path):
    design, (width, height), _, _, _, _ = drawn
    (name, _, _), = core_comp.devices(design, width, height)
    (tmp_path / f"{name}.gds").write_bytes(b"og_core_comp\n")
    with pytest.raises(draw.DrawError, match=name):
        draw.read_devices(tmp_path, [name])


def test_second_plate_raises(drawn):
    design, (width, height), _, layout, _, _ = drawn
    with pytest.raises(draw.DrawError, match="already holds"):
        core_comp.plate(layout, design, width, height)


def test_fewest_plates_win():
    columns, rows, w, l = core_comp.split(67.1, 67.1)
    assert columns * rows == math.ceil(67.1 * 67.1 / area.MIM_SIDE ** 2)
