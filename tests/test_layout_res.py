import copy
import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ourgauge import core
from ourgauge.layout import core_res, draw

ROOT = Path(__file__).resolve().parents[1]
CHAINS = ("r1", "r2", core_res.ZERO, core_res.BIAS)
ENDS = {"o2", "cz", "VDD", "vx"}


def _design():
    return json.loads((ROOT / "design/og_core.json").read_text())


def _resized():
    # an even RZ has both its ends on one side and an odd RB one end on each, and both are shorter than the row
    design = _design()
    design["groups"]["rz"].update(series=4, l=60.0)
    design["groups"]["rb"].update(series=5, l=90.0)
    return design


DESIGNS = {"default": _design, "resized": _resized}


@pytest.fixture(scope="module")
def design():
    return _design()


@pytest.fixture(scope="module", params=sorted(DESIGNS))
def drawn(request, tmp_path_factory):
    design = DESIGNS[request.param]()
    folder = tmp_path_factory.mktemp(f"core_res_{request.param}")
    layout = draw.draw_devices(core_res.devices(design), folder / "devices")
    block = core_res.build(layout, design)
    gds = draw.write_block(block, folder / f"{core_res.CELL}.gds")
    return design, folder, block, gds, draw.extract(gds, core_res.CELL, folder / "extract")


def _resistors(spice):
    found = []
    for line in spice.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        values = dict(word.split("=", 1) for word in words if "=" in word)
        found.append({"ends": tuple(words[1:3]), "body": words[3], "model": model, "l": float(values["l"])})
    return found


def _model(device):
    return "sky130_fd_pr__res_high_po_" + f"{device['w']:.2f}".replace(".", "p")


def _chains(design):
    found = core.devices(design)
    return {part: [device for device in found if device["part"] == part and device["kind"] == "res_high_po"]
            for part in CHAINS}


def test_row_is_interleaved_about_its_centre(design):
    parts = core_res.row(design)
    chains = _chains(design)
    assert parts[0] is parts[-1] is None
    assert parts.count("r1") == len(chains["r1"]) and parts.count("r2") == len(chains["r2"])
    inner = [index for index, part in enumerate(parts) if part == "r1"]
    mirrored = sorted(len(parts) - 1 - index for index in inner)
    # an odd R1 count leaves its middle segment one position off its mirror image
    assert sum(a != b for a, b in zip(inner, mirrored)) <= 1
    assert abs(core_res.centroid_offset(design)) < 1


def test_extracted_devices_match(drawn):
    design, _, _, _, spice = drawn
    found = _resistors(spice)
    dummies = [resistor for resistor in found if set(resistor["ends"]) == {"VSS"}]
    assert len(dummies) == 2
    expected = Counter((_model(device), device["l"]) for chain in _chains(design).values() for device in chain)
    assert Counter((resistor["model"], resistor["l"]) for resistor in found if resistor not in dummies) == expected
    assert {resistor["body"] for resistor in found} == {"VSS"}


def test_chains_run_between_their_pins(drawn):
    design, _, _, _, spice = drawn
    found = [resistor for resistor in _resistors(spice) if set(resistor["ends"]) != {"VSS"}]
    degree = Counter(net for resistor in found for net in resistor["ends"])
    labelled = {"b", "e2", "VREF", "e3", "VSS", "o2", "cz", "VDD", "vx"}
    for chain in _chains(design).values():
        net, used = chain[0]["pins"]["P"], []
        for _ in chain:
            if used:
                assert net not in labelled and degree[net] == 2, net
            step = [index for index, resistor in enumerate(found) if index not in used and net in resistor["ends"]]
            assert len(step) == 1, f"{len(step)} segments continue from {net}"
            used += step
            ends = found[step[0]]["ends"]
            net = ends[1] if ends[0] == net else ends[0]
        assert net == chain[-1]["pins"]["M"]
        assert degree[chain[0]["pins"]["P"]] == degree[net] == 1


def test_pins_and_pin_band(drawn):
    _, _, block, gds, _ = drawn
    assert sorted({net for net, _ in block.pins}) == ["VDD", "VREF", "VSS", "b", "cz", "e2", "e3", "o2", "vx"]
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(core_res.CELL)
    assert top.bbox().bottom == 0
    band = db.Region(db.Box(top.bbox().left, 0, top.bbox().right, core_res.BAND))
    for name in ("li", "met1", "met3", "poly", "diff", "tap"):
        index = layout.find_layer(*draw.LAYERS[name])
        if index is not None:
            assert (db.Region(top.begin_shapes_rec(index)) & band).is_empty(), name
    stubs = db.Region(top.begin_shapes_rec(layout.find_layer(*draw.LAYERS["met2"]))) & band
    assert stubs.count() == len(block.pins)
    assert all(stub.bbox().width() == draw.PIN_WIDTH for stub in stubs.each())


def test_rz_and_rb_lie_beyond_the_row(drawn):
    design, _, block, gds, _ = drawn
    (row, _, _), (zero, _, _), (bias, _, _) = core_res.devices(design)
    layout = db.Layout()
    layout.read(str(gds))
    boxes = {inst.cell.name: inst.bbox() for inst in layout.cell(core_res.CELL).each_inst()}
    assert boxes[zero].bottom > boxes[row].top
    assert boxes[bias].bottom > boxes[zero].top
    # each turned so that its segments run along the row, and centred on it
    for name in (row, zero, bias):
        assert boxes[name].width() > boxes[name].height()
        assert abs(boxes[name].center().x - boxes[row].center().x) <= 5

    # their ends come down outside the row's own pins
    inner = [x for net, x in block.pins if net not in ENDS]
    for net, x in block.pins:
        if net in ENDS:
            assert x < min(inner) or x > max(inner), net


def test_rb_runs_from_vdd_to_vx(drawn):
    design, _, block, _, spice = drawn
    bias = _chains(design)[core_res.BIAS]
    assert (bias[0]["pins"]["P"], bias[-1]["pins"]["M"]) == ("VDD", "vx")
    assert {"VDD", "vx"} <= {net for net, _ in block.pins}
    found = [resistor for resistor in _resistors(spice) if resistor["model"] == _model(bias[0])
             and resistor["l"] == bias[0]["l"]]
    assert len(found) == len(bias)
    net = "VDD"
    for _ in bias:
        step = [resistor for resistor in found if net in resistor["ends"]]
        assert len(step) == 1, net
        found.remove(step[0])
        net = next(end for end in step[0]["ends"] if end != net)
    assert net == "vx" and not found
def test_missing_device_cell_raises(design):
    with pytest.raises(draw.DrawError, match="no device cell"):
        core_res.build(db.Layout(), design)


def test_cell_of_another_row_raises(drawn):
    design, folder, _, _, _ = drawn
    names = [name for name, _, _ in core_res.devices(design)]
    shorter = copy.deepcopy(design)
    shorter["groups"]["r2"]["series"] -= 1
    wanted = core_res.devices(shorter)[0][0]
    layout = draw.read_devices(folder / "devices", names)
    layout.cell(names[0]).name = wanted
    with pytest.raises(draw.DrawError, match="segments, the row needs"):
        core_res.build(layout, shorter)


@pytest.mark.parametrize("group, index, what", [("rz", 1, "RZ"), ("rb", 2, "RB")])
def test_stacked_cell_of_another_count_raises(drawn, group, index, what):
    design, folder, _, _, _ = drawn
    names = [name for name, _, _ in core_res.devices(design)]
    longer = copy.deepcopy(design)
    longer["groups"][group]["series"] += 1
    wanted = core_res.devices(longer)[index][0]
    layout = draw.read_devices(folder / "devices", names)
    layout.cell(names[index]).name = wanted
    with pytest.raises(draw.DrawError, match=f"{what} needs"):
        core_res.build(layout, longer)


def test_unmatched_segments_raise(design):
    wider = copy.deepcopy(design)
    wider["groups"]["r1"]["w"] = 5.73
    with pytest.raises(draw.DrawError, match="differ in size"):
        core_res.devices(wider)
    crowded = copy.deepcopy(design)
    crowded["groups"]["r1"]["series"] = crowded["groups"]["r2"]["series"] + 1
    with pytest.raises(draw.DrawError, match="can't be interleaved"):
        core_res.row(crowded)
    unmade = copy.deepcopy(design)
    unmade["groups"]["rz"]["w"] = 0.5
    with pytest.raises(draw.DrawError, match="no res_high_po generator"):
        core_res.devices(unmade)
    unmade = copy.deepcopy(design)
    unmade["groups"]["rb"]["w"] = 0.5
    with pytest.raises(draw.DrawError, match="no res_high_po generator"):
        core_res.devices(unmade)


def test_missing_rb_raises(design, monkeypatch):
    original = core.devices
    monkeypatch.setattr(core, "devices", lambda design, startup=True: [
        device for device in original(design, startup) if device["part"] != core_res.BIAS])
    with pytest.raises(draw.DrawError, match=f"no {core_res.BIAS} chain"):
        core_res.devices(design)


def test_broken_rb_raises(design, monkeypatch):
    original = core.devices

    def broken(design, startup=True):
        table = original(design, startup)
        return [dict(device, pins=dict(device["pins"], P="VDD")) if device["name"] == "RB_2" else device
                for device in table]

    monkeypatch.setattr(core, "devices", broken)
    with pytest.raises(draw.DrawError, match="RB_1 and RB_2 are not in series"):
        core_res.devices(design)
