import collections
import json
from pathlib import Path

import klayout.db as db
import pytest

from ourgauge import core
from ourgauge.layout import core_sources as sources
from ourgauge.layout import draw

ROOT = Path(__file__).resolve().parents[1]
FREE = "*"


def _design(**changes):
    design = json.loads((ROOT / "design/og_core.json").read_text())
    design.update(changes)
    return design


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core_src")
    design = _design()
    layout = draw.draw_devices(sources.devices(design), folder / "devices")
    block = sources.build(layout, design)
    gds = draw.write_block(block, folder / f"{sources.CELL}.gds")
    netlist = draw.extract(gds, sources.CELL, folder / "extract")
    # the block's cell lives only as long as its layout
    return design, block, netlist, folder, layout


def _extracted(text):
    """(model, w, l, {D, G, S, B}) of each device in Magic's flat netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        drain, gate, source, body, model = words[1:6]
        found.append((model.removeprefix("sky130_fd_pr__"), round(float(values["w"]), 3),
                      round(float(values["l"]), 3), {"D": drain, "G": gate, "S": source, "B": body}))
    return found


def _expected(design):
    found = sources.members(design)
    names = {device["name"] for part in found.sources.values() for chain in part for device in chain}
    names |= {device["name"] for device in list(found.cascodes.values()) + found.tails + found.pullup}
    names |= {found.master["name"], found.bias["name"], found.bias_cascode["name"], found.load["name"]}
    return [("pfet_g5v0d10v5", round(device["w"], 3), round(device["l"], 3), device["pins"])
            for device in core.devices(design) if device["name"] in names]


def _shape(devices, labels):
    """Each device with its unlabelled nets made free and its source and drain unordered."""
    net = lambda name: name if name in labels else FREE
    return collections.Counter(
        (model, w, l, net(pins["G"]), net(pins["B"]), tuple(sorted((net(pins["D"]), net(pins["S"])))))
        for model, w, l, pins in devices)


def _free_nets(devices, labels):
    """For every unlabelled net, the sizes and terminals that meet on it."""
    meeting = collections.defaultdict(list)
    for model, w, l, pins in devices:
        for terminal, name in pins.items():
            if name not in labels:
                meeting[name].append((model, w, l, "G" if terminal == "G" else terminal.replace("D", "S")))
    return collections.Counter(tuple(sorted(found)) for found in meeting.values())


def test_centroid_order():
    order = sources.centroid_order({"A": 4, "B": 4, "C": 3})
    assert "".join(order) == "ABCABCBACBA"
    for name in "ABC":
        places = [index for index, found in enumerate(order) if found == name]
        assert sum(places) / len(places) == (len(order) - 1) / 2
    with pytest.raises(draw.DrawError):
        sources.centroid_order({"A": 3, "B": 3, "C": 4})


def test_pins_and_size(built):
    design, block, *_ = built
    assert {net for net, _ in block.pins} == {"VDD", "vg", "a", "b", "VREF", "IBIAS", "tail", "o2", "s", "VSS"}
    box = block.cell.bbox()
    assert box.left >= 0 and box.bottom == 0
    assert 75000 <= box.width() <= 90000
    assert all(x % 5 == 0 for _, x in block.pins)


def test_extraction_matches_the_table(built):
    design, block, netlist, *_ = built
    labels = {net for net, _ in block.pins}
    found = _extracted(netlist)
    # dummies have every terminal on one net and are dropped as LVS drops them
    dummies = [device for device in found if len(set(device[3].values())) == 1]
    assert {device[3]["G"] for device in dummies} == {"VDD"}
    drawn = [device for device in found if device not in dummies]
    expected = _expected(design)
    count = lambda devices: collections.Counter((model, w, l) for model, w, l, _ in devices)
    assert count(drawn) == count(expected)
    assert _shape(drawn, labels) == _shape(expected, labels)
    assert _free_nets(drawn, labels) == _free_nets(expected, labels)


def test_resized_design_draws(tmp_path):
    design = _design(m3_fingers=5)
    layout = draw.draw_devices(sources.devices(design), tmp_path)
    block = sources.build(layout, design)
    chain = sources.devices(design)[0][0]
    placed = [instance for instance in block.cell.each_inst() if instance.cell.name == chain]
    assert len(placed) == 2 * design["m1_fingers"] + 5 + 2


def test_missing_device_cell_raises(built):
    design, _, _, folder, _ = built
    names = [name for name, _, _ in sources.devices(design)]
    layout = draw.read_devices(folder / "devices", names[:-1])
    with pytest.raises(draw.DrawError, match="no device cell"):
        sources.build(layout, design)


def test_unsupported_design_raises():
    with pytest.raises(draw.DrawError, match="IBIAS legs"):
        sources.members(_design(bias_multiple=2))
    layout = db.Layout()
    with pytest.raises(draw.DrawError):
        sources.build(layout, _design())


def _table(monkeypatch, change):
    """core.devices patched to hand every reader the table as change leaves it."""
    original = core.devices
    monkeypatch.setattr(core, "devices", lambda design, startup=True: change(original(design, startup)))
    return original


def _without_startup(table):
    return [device for device in table if device["part"] != "startup"]


def test_block_without_startup(tmp_path, monkeypatch):
    full = _table(monkeypatch, _without_startup)
    design = _design()
    startup = [device for device in full(design) if device["part"] == "startup"]
    layout = draw.draw_devices(sources.devices(design), tmp_path / "devices")
    block = sources.build(layout, design)
    labels = {net for net, _ in block.pins}
    assert labels == {"VDD", "vg", "a", "b", "VREF", "IBIAS", "tail", "o2"}
    pullup_nets = {net for device in startup if device["kind"] == "pfet" for net in device["pins"].values()}
    assert pullup_nets - {"VDD"} >= {"s", "VSS"}
    assert not labels & (pullup_nets - {"VDD"})

    gds = draw.write_block(block, tmp_path / f"{sources.CELL}.gds")
    found = _extracted(draw.extract(gds, sources.CELL, tmp_path / "extract"))
    pullup = {(round(device["w"], 3), round(device["l"], 3)) for device in startup if device["kind"] == "pfet"}
    assert not pullup & {(w, l) for _, w, l, _ in found}
    dummies = [device for device in found if len(set(device[3].values())) == 1]
    assert {device[3]["G"] for device in dummies} == {"VDD"}
    drawn = [device for device in found if device not in dummies]
    expected = _expected(design)
    count = lambda devices: collections.Counter((model, w, l) for model, w, l, _ in devices)
    assert count(drawn) == count(expected)
    assert _shape(drawn, labels) == _shape(expected, labels)
    assert _free_nets(drawn, labels) == _free_nets(expected, labels)


def _second_pullup(table):
    copies = [dict(device, name=device["name"].replace("MPU", "MPV"),
                   pins={key: net.replace("mpu", "mpv") for key, net in device["pins"].items()})
              for device in table if device["name"].startswith("MPU")]
    return table + copies


def _mixed_pullup(table):
    return [dict(device, w=device["w"] * 2) if device["name"] == "MPU_2" else device for device in table]


@pytest.mark.parametrize("change, message", [
    (lambda table: [device for device in table if not device["name"].startswith("MPU")], "0 start-up pull-up"),
    (_second_pullup, "2 start-up pull-up"),
    (_mixed_pullup, "pull-up devices differ in size"),
])
def test_malformed_startup_raises(monkeypatch, change, message):
    _table(monkeypatch, change)
    with pytest.raises(draw.DrawError, match=message):
        sources.members(_design())
