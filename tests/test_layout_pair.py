import json
import shutil
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from ourgauge import core
from ourgauge.layout import core_pair, draw

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def design():
    return json.loads((ROOT / "design/og_core.json").read_text())


@pytest.fixture(scope="module")
def drawn(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    layout = draw.draw_devices(core_pair.devices(design), folder / "devices")
    block = core_pair.build(layout, design)
    gds = draw.write_block(block, folder / f"{core_pair.CELL}.gds")
    return block, gds, draw.extract(gds, core_pair.CELL, folder / "extract")


def _extracted(spice):
    """(model, w, l, pins) of every device that is not shorted, pins as drain, gate, source and body."""
    found = []
    for line in spice.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if len({drain, gate, source, body}) > 1:
            found.append((model, float(values["w"]), float(values["l"]), (drain, gate, source, body)))
    return found


def _merged(found):
    """Parallel fingers summed into one device for each model, length and set of nets."""
    widths = defaultdict(float)
    for model, w, l, (drain, gate, source, body) in found:
        widths[(model, l, frozenset((drain, source)), gate, body)] += w
    return widths


def test_folding(design):
    assert core_pair.fold(160) == (3, 26.67)
    assert core_pair.fold(48) == (1, 24.0)
    pair = next(device for device in core.devices(design) if device["part"] == "pair")
    fingers, finger = core_pair.fold(pair["w"])
    half, dummy = core_pair.devices(design)
    assert half[2] == {"w": finger, "l": 20, "nf": fingers, "guard": 0}
    assert dummy[2] == {"w": finger, "l": 20, "nf": 1, "guard": 0}
    for w in (40, 160, 333):
        fingers, finger = core_pair.fold(w)
        assert finger <= core_pair.FINGER_LIMIT
        assert abs(core_pair.HALVES * fingers * finger - w) <= 1e-3 * w


def test_extracts_as_the_pair(design, drawn):
    _, _, spice = drawn
    expected = [device for device in core.devices(design) if device["part"] == "pair"]
    found = _extracted(spice)
    fingers, _ = core_pair.fold(expected[0]["w"])
    assert len(found) == len(expected) * core_pair.HALVES * fingers
    merged = _merged(found)
    assert len(merged) == len(expected)
    for device in expected:
        pins = device["pins"]
        key = ("sky130_fd_pr__pfet_g5v0d10v5", device["l"], frozenset((pins["D"], pins["S"])), pins["G"], pins["B"])
        assert merged[key] == pytest.approx(device["w"], rel=1e-3), device["name"]


def test_dummies_sit_on_tail(drawn):
    _, _, spice = drawn
    shorted = [line.split()[1:5] for line in spice.splitlines()
               if line.startswith("X") and len(set(line.split()[1:5])) == 1]
    assert shorted == [["tail"] * 4] * 4


def _read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(core_pair.CELL)


def _flat(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*draw.LAYERS[name]))).merged()


def test_pins_and_edge(drawn):
    block, gds, _ = drawn
    assert sorted(net for net, _ in block.pins) == ["a", "b", "d1", "o1", "tail"]
    layout, cell = _read(gds)
    assert cell.bbox().bottom == 0
    band = db.Region(db.Box(cell.bbox().left, 0, cell.bbox().right, draw.PIN_BAND))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16):
            continue
        inside = db.Region(cell.begin_shapes_rec(index)) & band
        if (info.layer, info.datatype) == draw.LAYERS["met2"]:
            assert inside.merged().count() == len(block.pins)
        else:
            assert inside.is_empty(), info


def test_routing_band_holds_only_the_stubs(drawn):
    block, gds, _ = drawn
    _, cell = _read(gds)
    band = db.Region(db.Box(cell.bbox().left, 0, cell.bbox().right, draw.ROUTE_BAND))
    half = draw.PIN_WIDTH // 2
    stubs = db.Region([db.Box(x - half, 0, x + half, draw.ROUTE_BAND) for _, x in block.pins])
    assert (_flat(cell, "met2") & band - stubs).is_empty()
    for name in draw.ROUTE_LAYERS:
        assert (_flat(cell, name) & band).is_empty(), name
    # each stub reaches past the band, where og_core's tracks may land on it anywhere
    assert (stubs - _flat(cell, "met2")).is_empty()


def test_one_well_and_one_ring_around_the_quad(drawn):
    _, gds, _ = drawn
    layout, cell = _read(gds)
    wells, taps = list(_flat(cell, "nwell").each()), list(_flat(cell, "tap").each())
    assert len(wells) == 1 and len(taps) == 1
    hull = db.Region(db.Polygon(list(taps[0].each_point_hull())))
    diffusion = _flat(cell, "diff")
    assert (diffusion - hull).is_empty() and (diffusion - db.Region(wells[0])).is_empty()
    # the generator drew no ring of its own: every tap is the block's
    for inst in cell.each_inst():
        assert db.Region(inst.cell.begin_shapes_rec(layout.layer(*draw.LAYERS["tap"]))).is_empty(), inst.cell.name


def test_halves_stand_at_the_kit_spacing(drawn):
    # each dummy shares a strip with its half, so a row is two diffusions with the block's gap between them
    _, gds, _ = drawn
    _, cell = _read(gds)
    diffusion = sorted((polygon.bbox() for polygon in _flat(cell, "diff").each()), key=lambda b: (b.bottom, b.left))
    assert len(diffusion) == 4
    for left, right in (diffusion[:2], diffusion[2:]):
        assert right.left - left.right == core_pair.GAP == core_pair.DIFF_SPACE


def test_gap_below_the_kit_spacing_is_refused(design, drawn, monkeypatch):
    _, gds, _ = drawn
    monkeypatch.setattr(core_pair, "GAP", core_pair.GAP - draw.GRID)
    layout = draw.read_devices(gds.parent / "devices", {name for name, _, _ in core_pair.devices(design)})
    with pytest.raises(draw.DrawError, match="closer than the kit's"):
        core_pair.build(layout, design)


def _net_areas(gds):
    """Area on li, met1, met2 and met3 of each labelled net."""
    layout = db.Layout()
    layout.read(str(gds))
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(core_pair.CELL), []))
    layers = {name: netlist.make_layer(layout.layer(*draw.LAYERS[name]), name)
              for name in ("li", "mcon", "met1", "via1", "met2", "via2", "met3")}
    text = netlist.make_text_layer(layout.layer(*draw.TEXT["met2"]), "text")
    chain = ["li", "mcon", "met1", "via1", "met2", "via2", "met3"]
    for name in chain:
        netlist.connect(layers[name])
    for below, above in zip(chain, chain[1:]):
        netlist.connect(layers[below], layers[above])
    netlist.connect(layers["met2"], text)
    netlist.extract_netlist()
    areas = {}
    for net in netlist.netlist().top_circuit().each_net():
        if net.name:
            areas[net.name] = [netlist.shapes_of_net(net, layers[name], True).area()
                               for name in ("li", "met1", "met2", "met3")]
    return areas


def test_both_devices_see_the_same_wiring(drawn):
    _, gds, _ = drawn
    areas = _net_areas(gds)
    assert areas["a"] == areas["b"]
    assert areas["o1"] == areas["d1"]


def _garble(path, name, shape):
    """path rewritten as a GDS whose cell name holds one diffusion and, for a ring, a tap around it."""
    layout = db.Layout()
    cell = layout.create_cell(name)
    diffusion = db.Box(0, 0, 20000, 10000)
    cell.shapes(layout.layer(*draw.LAYERS["diff"])).insert(diffusion)
    if shape == "ring":
        ring = db.Region(diffusion.enlarged(1000, 1000)) - db.Region(diffusion.enlarged(700, 700))
        cell.shapes(layout.layer(*draw.LAYERS["tap"])).insert(ring)
    layout.write(str(path))


@pytest.mark.parametrize("fault, words", [
    ("missing", "no device cell {name}"),
    ("text", "{name}.gds: not a gds"),
    ("bare", "{name}: 0 strips"),
    ("ring", "{name}: holds a guard ring of its own"),
])
def test_missing_or_garbled_device_cell_is_named(design, drawn, tmp_path, fault, words):
    _, gds, _ = drawn
    names = sorted({name for name, _, _ in core_pair.devices(design)})
    folder = tmp_path / "devices"
    shutil.copytree(gds.parent / "devices", folder)
    name = names[0]
    path = folder / f"{name}.gds"
    if fault == "missing":
        path.unlink()
        names.remove(name)
    elif fault == "text":
        path.write_text("not a gds")
    else:
        _garble(path, name, fault)
    with pytest.raises(draw.DrawError, match=words.format(name=name)):
        core_pair.build(draw.read_devices(folder, names), design)


def test_unfoldable_width_raises():
    with pytest.raises(draw.DrawError, match="no folding"):
        core_pair.fold(0.5)
