import json
from pathlib import Path

import klayout.db as db
import pytest

from ourgauge.layout import centroid, draw
from ourgauge.layout import core as layout

ROOT = Path(__file__).parents[1]
DESIGN = json.loads((ROOT / "design/og_core.json").read_text())
ARRAY = ROOT / "build/gds/og_pnp8_w3p40.gds"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not ARRAY.is_file():
        pytest.fail(f"{ARRAY} is not built; run make first")
    folder = tmp_path_factory.mktemp("og_core")
    output = folder / "og_core.gds"
    assert layout.main([str(folder / "devices"), str(ARRAY.parent), str(output), "--design",
                        str(ROOT / "design/og_core.json")]) == 0
    reader = db.Layout()
    reader.read(str(output))
    return output, reader


def test_one_top_cell_with_six_blocks(built):
    _, reader = built
    assert [cell.name for cell in reader.top_cells()] == ["og_core"]
    blocks = sorted(inst.cell.name for inst in reader.cell("og_core").each_inst())
    assert blocks == sorted(f"og_core_{name}" for name in ("src", "pair", "comp", "pnp", "res", "nload"))


def test_ports_are_labelled_on_met3_pins(built):
    _, reader = built
    top = reader.cell("og_core")
    texts = {shape.text.string: shape.text for shape in top.shapes(reader.layer(70, 5)).each() if shape.is_text()}
    assert set(texts) == set(layout.PORTS)
    pins = db.Region(top.shapes(reader.layer(70, 16)))
    metal = db.Region(top.shapes(reader.layer(70, 20)))
    for name, text in texts.items():
        point = db.Point(text.x, text.y)
        assert any(shape.inside(point) for shape in pins.each()), name
        assert any(shape.inside(point) for shape in metal.each()), name


def test_rows_leave_no_overlap(built):
    _, reader = built
    boxes = [inst.bbox() for inst in reader.cell("og_core").each_inst()]
    for index, one in enumerate(boxes):
        for other in boxes[index + 1:]:
            assert not one.overlaps(other)


def test_embedded_array_is_centred(built):
    output, _ = built
    result = centroid.check(output, "og_pnp8_*")
    assert result.passed, result.message
    assert not centroid.check(output, "og_pnp8_w0p68").passed


# the channel's track order

def test_a_stub_from_above_keeps_its_track_above_one_from_below():
    pins = [("x", 1000, "upper"), ("y", 1200, "lower"), ("x", 9000, "lower"), ("y", 9000, "upper")]
    with pytest.raises(layout.LayoutError, match="can't order"):
        layout._order(pins)
    assert layout._order([("x", 1000, "upper"), ("y", 1200, "lower")]) == ["x", "y"]
    assert layout._order([("y", 1000, "upper"), ("x", 1200, "lower")]) == ["y", "x"]


def test_stubs_apart_by_the_clearance_impose_no_order():
    apart = layout.CLEAR
    assert layout._order([("x", 5000, "lower"), ("y", 5000 + apart, "upper")]) == ["x", "y"]
    assert layout._order([("x", 5000, "lower"), ("y", 5000 + apart - 5, "upper")]) == ["y", "x"]


def test_net_leaving_one_block_fails(monkeypatch, tmp_path):
    original = layout.core_res.build

    def stray(built_layout, design):
        block = original(built_layout, design)
        x = max(x for _, x in block.pins) + 2000
        draw.pin(block.cell, block.pins, "stray", x, 1000)
        return block

    monkeypatch.setattr(layout.core_res, "build", stray)
    with pytest.raises(layout.LayoutError, match="net stray leaves only one block"):
        layout.build(DESIGN, tmp_path / "devices", ARRAY, tmp_path / "og_core.gds")


def test_missing_or_wrong_array_fails(tmp_path, capsys):
    assert layout.main([str(tmp_path / "devices"), str(tmp_path), str(tmp_path / "og_core.gds"),
                        "--design", str(ROOT / "design/og_core.json")]) == 1
    assert "no such gds" in capsys.readouterr().err
    wrong = tmp_path / "og_pnp8_w3p40.gds"
    wrong.write_bytes(b"not a gds")
    assert layout.main([str(tmp_path / "devices"), str(tmp_path), str(tmp_path / "og_core.gds"),
                        "--design", str(ROOT / "design/og_core.json")]) == 1
    assert "not a gds" in capsys.readouterr().err
