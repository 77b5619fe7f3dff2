import json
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
    assert half[2] == {"w": finger, "l": 20, "nf": fingers, "guard": 1}
    assert dummy[2] == {"w": finger, "l": 20, "nf": 1, "guard": 1}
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


def test_pins_and_edge(drawn):
    block, gds, _ = drawn
    assert sorted(net for net, _ in block.pins) == ["a", "b", "d1", "o1", "tail"]
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(core_pair.CELL)
    assert cell.bbox().bottom == 0
    band = db.Region(db.Box(cell.bbox().left, 0, cell.bbox().right, core_pair.BAND))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16):
            continue
        inside = db.Region(cell.begin_shapes_rec(index)) & band
        if (info.layer, info.datatype) == draw.LAYERS["met2"]:
            assert inside.merged().count() == len(block.pins)
        else:
            assert inside.is_empty(), info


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


def test_missing_device_cell_raises(design):
    layout = db.Layout()
    with pytest.raises(draw.DrawError, match="no device cell"):
        core_pair.build(layout, design)


def test_unfoldable_width_raises():
    with pytest.raises(draw.DrawError, match="no folding"):
        core_pair.fold(0.5)
