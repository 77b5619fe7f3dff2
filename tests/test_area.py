import json
from pathlib import Path

import pytest

from ourgauge import area
from ourgauge.layout import DBU, draw

DESIGN = json.loads(Path(__file__).parents[1].joinpath("design/og_core.json").read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    entries = [
        draw.device("pfet", w=1.66, l=16.5, nf=4, guard=1),
        draw.device("pfet", w=26.67, l=20, nf=6, guard=1),
        draw.device("nfet", w=12, l=20, nf=2, guard=1),
        draw.device("res1p41", w=1.41, l=46.06, nx=6, guard=1),
        draw.device("res0p35", w=0.35, l=109.59, nx=1, guard=1),
        draw.device("mim", w=27.4, l=27.4, nx=2, ny=2),
    ]
    return entries, draw.draw_devices(entries, tmp_path_factory.mktemp("area"))


def _size(layout, name):
    box = layout.cell(name).bbox()
    return box.width() * DBU, box.height() * DBU


def test_cell_sizes_match_the_generators(drawn):
    entries, layout = drawn
    expected = [
        area.mos_cell("pfet", 1.66, 16.5, 4),
        area.mos_cell("pfet", 26.67, 20, 6),
        area.mos_cell("nfet", 12, 20, 2),
        area.res_cell(1.41, 46.06, 6),
        area.res_cell(0.35, 109.59),
        area.mim_cell(54.8, 54.8),
    ]
    for (name, _, _), size in zip(entries, expected):
        assert _size(layout, name) == pytest.approx(size, abs=0.006), name


def test_folding_keeps_fingers_in_reach():
    assert area.fold(160, 20) == (6, 26.67)
    assert area.fold(12, 20) == (1, 12)
    assert area.fold(27.0, 20) == (1, 27.0)
    with pytest.raises(area.AreaError):
        area.fold(0.3, 20)


def test_cells_with_rings_count_every_part():
    parts = area.cells(DESIGN)
    assert set(parts) >= {"m1", "pair", "r2", "array", "compensation"}
    assert parts["array"] == pytest.approx(32.46 ** 2)


@pytest.fixture(scope="module")
def bare_drawn(tmp_path_factory):
    entries = [
        draw.device("pfet", w=2.92, l=16.5, nf=5, guard=0),
        draw.device("nfet", w=12, l=20, nf=2, guard=0),
        draw.device("res1p41", w=1.41, l=119.32, nx=1, guard=0),
        draw.device("res0p35", w=0.35, l=111.18, nx=1, guard=0),
    ]
    return entries, draw.draw_devices(entries, tmp_path_factory.mktemp("bare"))


def test_bare_cell_sizes_match_the_generators(bare_drawn):
    entries, layout = bare_drawn
    expected = [
        (5 * (16.5 + area.MOS_PITCH) + area.BARE_MOS_X, 2.92 + area.BARE_MOS_Y["pfet"]),
        (2 * (20 + area.MOS_PITCH) + area.BARE_MOS_X, 12 + area.BARE_MOS_Y["nfet"]),
        (area.BARE_RES[1.41][0], 119.32 + area.BARE_RES_Y),
        (area.BARE_RES[0.35][0], 111.18 + area.BARE_RES_Y),
    ]
    for (name, _, _), size in zip(entries, expected):
        assert _size(layout, name) == pytest.approx(size, abs=0.006), name


def test_prediction_is_bare_cells_and_the_dense_share():
    parts = area.bare(DESIGN)
    assert "compensation" in parts and parts["compensation"] < 1000
    assert area.predict(DESIGN) == pytest.approx(sum(parts.values()) * (1 + area.DENSE_WIRING))


def test_unknown_segment_width_fails(monkeypatch):
    table = area.core_table.devices(DESIGN)
    monkeypatch.setattr(area.core_table, "devices", lambda design: [dict(device, w=0.5) if device["kind"] == "res_high_po"
                                                                    else device for device in table])
    with pytest.raises(area.AreaError, match="no cell size for a 0.5 um res_high_po segment"):
        area.bare(DESIGN)


@pytest.mark.parametrize("count", ["cells", "bare"])
def test_unknown_device_fails(monkeypatch, count):
    monkeypatch.setattr(area.core_table, "devices", lambda design: [{"name": "XL", "kind": "inductor", "part": "x"}])
    with pytest.raises(area.AreaError, match="XL: no cell size"):
        getattr(area, count)(DESIGN)
