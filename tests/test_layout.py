import klayout.db as db
import pytest

from ourgauge.layout import pnp8


def _labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append(((info.layer, info.datatype), shape.text.x, shape.text.y))
    return layout, top.name, found


@pytest.mark.parametrize("unit, pitch", [("w3p40", 6440), ("w0p68", 3720)])
def test_array_size_and_pins(devices, tmp_path, unit, pitch):
    output = tmp_path / f"og_pnp8_{unit}.gds"
    box = pnp8.build(unit, devices / f"og_dev_{unit}.gds", output)
    # five units whose 0.13 um outer margins meet: 5 * pitch + 2 * 0.13 um
    assert box.width() == box.height() == 5 * pitch + 260
    layout, name, labels = _labels(output)
    top = layout.top_cell()
    assert name == f"og_pnp8_{unit}"
    assert {"E1", "E2", "VSS"} <= set(labels)
    centre = 2 * pitch + (pitch + 260) // 2
    assert [(x, y) for layer, x, y in labels["E1"] if layer == pnp8.MET1_LABEL] == [(centre, centre)]
    q2 = sorted((x, y) for layer, x, y in labels["E2"] if layer == pnp8.MET1_LABEL)
    assert len(q2) == 8
    assert sum(x for x, _ in q2) == 8 * centre and sum(y for _, y in q2) == 8 * centre
    assert [layer for layer, _, _ in labels["E1"]].count(pnp8.MET3_LABEL) == 1
    assert [layer for layer, _, _ in labels["E2"]].count(pnp8.MET2_LABEL) == 1
    assert len([child for child in top.each_inst()]) == 25


def test_missing_device_gds_fails(tmp_path):
    assert pnp8.main(["w3p40", str(tmp_path / "none.gds"), str(tmp_path / "out.gds")]) == 1
    assert not (tmp_path / "out.gds").exists()


def test_garbled_device_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    assert pnp8.main(["w3p40", str(garbled), str(tmp_path / "out.gds")]) == 1


def test_wrong_device_fails(devices, tmp_path):
    with pytest.raises(pnp8.LayoutError, match="not in the device gds"):
        pnp8.build("w3p40", devices / "og_dev_w0p68.gds", tmp_path / "out.gds")


def test_unknown_unit_fails(devices, tmp_path):
    with pytest.raises(pnp8.LayoutError, match="unknown unit"):
        pnp8.build("nokit", devices / "og_dev_w3p40.gds", tmp_path / "out.gds")


def test_unknown_role_fails(devices, tmp_path):
    roles = ("DDDDD", "D222D", "D2X2D", "D222D", "DDDDD")
    with pytest.raises(pnp8.LayoutError, match="unknown role"):
        pnp8.build("w3p40", devices / "og_dev_w3p40.gds", tmp_path / "out.gds", roles)


def test_via_array_needs_room():
    layout = db.Layout()
    cell = layout.create_cell("t")
    with pytest.raises(pnp8.LayoutError, match="no room"):
        pnp8.via_array(cell, layout, db.Box(0, 0, 300, 300), pnp8.VIA1_RULE, pnp8.VIA1)
    # 3.05 um plate less 85 nm each side holds 9 cuts of 150 nm at 320 nm pitch
    pnp8.via_array(cell, layout, db.Box(0, 0, 3050, 3050), pnp8.VIA1_RULE, pnp8.VIA1)
    assert cell.shapes(layout.layer(*pnp8.VIA1)).size() == 81
