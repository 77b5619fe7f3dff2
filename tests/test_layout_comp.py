import collections
import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from ourgauge import core
from ourgauge.layout import core_comp, draw

ROOT = Path(__file__).resolve().parents[1]
LABELLED = {"o1", "cz", "o2", "gn", "VSS"}


def _design():
    return json.loads((ROOT / "design/og_core.json").read_text())


def _resized():
    # an even RG and a single-plate MIM take the other branches of the wiring
    design = copy.deepcopy(_design())
    groups = design["groups"]
    groups["cc"].update(w=20.0, l=24.0)
    groups["rg"].update(series=2, w=0.35, l=8.0)
    return design


DESIGNS = {"default": _design, "resized": _resized}


@pytest.fixture(scope="module", params=sorted(DESIGNS))
def built(request, tmp_path_factory):
    design = DESIGNS[request.param]()
    folder = tmp_path_factory.mktemp(f"comp_{request.param}")
    layout = draw.draw_devices(core_comp.devices(design), folder / "devices")
    block = core_comp.build(layout, design)
    gds = draw.write_block(block, folder / f"{core_comp.CELL}.gds")
    # the layout goes along because a cell does not keep its layout alive
    return design, folder, (layout, block), draw.extract(gds, core_comp.CELL, folder / "extract")


def _expected(design):
    """(model, (w, l), nets, swappable) of every device the block must extract as, CC as its plates."""
    found = []
    for device in core.devices(design):
        if (device["part"], device["kind"]) in (("sink", "res_high_po"), ("compensation", "cap_mim_m3_1")):
            pins = device["pins"]
            if device["kind"] == "res_high_po":
                model = "sky130_fd_pr__res_high_po_" + f"{device['w']:.2f}".replace(".", "p")
                found.append((model, (None, device["l"]), (pins["P"], pins["M"], pins["B"]), True))
            else:
                columns, rows, w, l = core_comp.split(device["w"], device["l"])
                found += [("sky130_fd_pr__cap_mim_m3_1", (w, l), (pins["c0"], pins["c1"]), False)] * (columns * rows)
    return found


def _extracted(spice):
    found = []
    for line in spice.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XRC":
            continue
        at = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        values = {key: float(value) for key, value in (word.split("=", 1) for word in words[at + 1:])}
        found.append((words[at], (values.get("w"), values["l"]), tuple(words[1:at])))
    return found


def _matches(expected, extracted):
    """True when the devices pair one to one with their nets mapped one to one, labelled nets onto themselves."""

    def bind(mapping, ours, theirs):
        mapping = dict(mapping)
        for net, other in zip(ours, theirs):
            if net in LABELLED or other in LABELLED:
                if net != other:
                    return None
            elif mapping.get(net, other) != other or (net not in mapping and other in mapping.values()):
                return None
            mapping[net] = other
        return mapping

    def search(index, used, mapping):
        if index == len(expected):
            return True
        model, size, nets, swappable = expected[index]
        for k, (other_model, other_size, other_nets) in enumerate(extracted):
            if k in used or other_model != model or other_size != size:
                continue
            orders = [other_nets, (other_nets[1], other_nets[0], *other_nets[2:])] if swappable else [other_nets]
            for order in orders:
                bound = bind(mapping, nets, order)
                if bound is not None and search(index + 1, used | {k}, bound):
                    return True
        return False

    return search(0, frozenset(), {})


def _sizes(devices):
    return collections.Counter((model, tuple(round(v, 3) if v else v for v in size)) for model, size, *_ in devices)


def test_extracts_as_its_devices(built):
    design, _, _, spice = built
    expected, extracted = _expected(design), _extracted(spice)
    assert _sizes(extracted) == _sizes(expected)
    assert _matches(expected, extracted), spice


def test_mim_area_is_the_schematic_cap(built):
    design, _, _, spice = built
    cc = next(device for device in core.devices(design) if device["name"] == "CC")
    plates = [size for model, size, _ in _extracted(spice) if model.endswith("cap_mim_m3_1")]
    assert sum(w * l for w, l in plates) == pytest.approx(cc["w"] * cc["l"], rel=1e-3)


def test_pins_and_band(built):
    _, _, (layout, block), _ = built
    assert {net for net, _ in block.pins} == LABELLED
    cell = block.cell
    assert cell.bbox().bottom == 0
    band = db.Region(db.Box(cell.bbox().left, 0, cell.bbox().right, core_comp.BAND))
    stubs = db.Region()
    for _, x in block.pins:
        stubs.insert(db.Box(x - draw.PIN_WIDTH // 2, 0, x + draw.PIN_WIDTH // 2, core_comp.BAND))
    for index in layout.layer_indexes():
        inside = db.Region(cell.begin_shapes_rec(index)) & band
        info = layout.get_info(index)
        if (info.layer, info.datatype) == draw.LAYERS["met2"]:
            inside -= stubs
        assert inside.is_empty(), layout.get_info(index)


def test_rg_stands_beside_the_mim(built):
    design, _, (layout, block), _ = built
    mim, rg = (layout.cell(name).cell_index() for name, _, _ in core_comp.devices(design))
    boxes = {inst.cell_index: inst.bbox() for inst in block.cell.each_inst()}
    assert boxes[rg].left >= boxes[mim].right
    assert block.cell.bbox().width() <= boxes[mim].width() + boxes[rg].width() + draw.PIN_PITCH


def test_missing_device_cell_raises(built):
    design, folder, _, _ = built
    names = [name for name, _, _ in core_comp.devices(design)]
    layout = draw.read_devices(folder / "devices", [name for name in names if "_mim_" not in name])
    with pytest.raises(draw.DrawError, match="no device cell"):
        core_comp.build(layout, design)


def test_wrong_resistor_cell_raises(built):
    design, folder, _, _ = built
    names = [name for name, _, _ in core_comp.devices(design)]
    longer = copy.deepcopy(design)
    longer["groups"]["rg"]["series"] += 1
    _, (wanted, _, _) = core_comp.devices(longer)
    layout = draw.read_devices(folder / "devices", names)
    # the name of a longer rg now holds this design's rg, one segment short
    layout.cell(names[1]).name = wanted
    with pytest.raises(draw.DrawError, match="segments for"):
        core_comp.build(layout, longer)


def test_second_build_raises(built):
    design, _, (layout, _), _ = built
    with pytest.raises(draw.DrawError, match="already holds"):
        core_comp.build(layout, design)
