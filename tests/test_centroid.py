import math

import klayout.db as db
import pytest

from ourgauge import kit
from ourgauge.layout import centroid, pnp8

# a wide synthetic pitch, so a move of 88 nm stays inside the 1 % neighbour tolerance
PITCH = 20000
SIDE = 3400
RING = 6000
CUT = 170
GRID = ("DDDDD", "D222D", "D212D", "D222D", "DDDDD")


@pytest.fixture(params=["forward", "reverse"])
def order(request):
    return request.param


def _square(x, y, half):
    return db.Box(x - half, y - half, x + half, y + half)


def _pin(layout, top, text, x, y, label=pnp8.LI_LABEL, pin=pnp8.LI_PIN):
    top.shapes(layout.layer(*label)).insert(db.Text(text, x, y))
    top.shapes(layout.layer(*pin)).insert(_square(x, y, 300))


def _write(path, order="forward", roles=GRID, moves=None, extra=(), bare=(), dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("og_grid")
    shapes = {name: top.shapes(layout.layer(*pair)) for name, pair in centroid.LAYERS.items()}
    nsdm = top.shapes(layout.layer(*centroid.NSDM))
    moves = moves or {}

    places = [(column, row, role) for row, line in enumerate(roles) for column, role in enumerate(line)]
    extra = list(extra)
    if order == "reverse":
        places.reverse()
        extra.reverse()

    # every emitter under li1, the units on a pin each, the dummies strapped to a base ring
    for column, row, role in places:
        dx, dy = moves.get((column, row), (0, 0))
        x, y = column * PITCH + dx, row * PITCH + dy
        shapes["diff"].insert(_square(x, y, SIDE // 2))
        shapes["licon"].insert(_square(x, y, CUT // 2))
        shapes["li1"].insert(_square(x, y, SIDE // 2))
        if role in "12":
            _pin(layout, top, f"E{role}", x, y)
        elif (column, row) not in bare:
            ring = db.Region(_square(x, y, RING + 1000)) - db.Region(_square(x, y, RING))
            shapes["tap"].insert(ring)
            shapes["li1"].insert(ring)
            nsdm.insert(_square(x, y, RING + 1200))
            shapes["licon"].insert(_square(x, y + RING + 500, CUT // 2))
            shapes["li1"].insert(db.Box(x - 300, y + SIDE // 2 - 120, x + 300, y + RING + 120))
    for x, y, text in extra:
        _pin(layout, top, text, x, y)
    layout.write(str(path))
    return path


def _edit(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_synthetic_grid_passes(tmp_path, order):
    result = centroid.check(_write(tmp_path / "grid.gds", order))
    assert result.passed, result.message
    assert result.offset_um == 0 and result.shift_um == (0, 0)
    assert result.neighbours and result.distant == 0
    assert result.pitch_um == pytest.approx(20.0, abs=1e-9)
    assert result.message == "og_grid: Q1 is 0.000 um from the centroid of 8 Q2 units, every Q2 a neighbour"


# one Q2 unit moved by (dx, dy) nm shifts the centroid by an eighth of that
@pytest.mark.parametrize("unit, move, shift, passed", [
    ((3, 2), (88, 0), (0.011, 0), False),
    ((3, 2), (72, 0), (0.009, 0), True),
    ((1, 3), (0, -88), (0, -0.011), False),
    ((1, 3), (0, -72), (0, -0.009), True),
    ((3, 1), (80, 0), (0.010, 0), True),
    ((3, 1), (64, -48), (0.008, -0.006), True),
    ((3, 1), (72, 72), (0.009, 0.009), False),
])
def test_moved_q2_against_hand_offset(tmp_path, order, unit, move, shift, passed):
    result = centroid.check(_write(tmp_path / "moved.gds", order, moves={unit: move}))
    assert result.passed is passed, result.message
    assert result.shift_um == pytest.approx(shift, abs=1e-9)
    assert result.offset_um == pytest.approx(math.hypot(*shift), abs=1e-6)
    assert result.neighbours
    assert f"Q1 is {math.hypot(*shift):.3f} um" in result.message
    assert ("over the 0.010 um limit" in result.message) is not passed


def test_centroid_alone_is_not_enough(tmp_path, order):
    roles = ("DD2DD", "D2D2D", "2D1D2", "D2D2D", "DD2DD")
    result = centroid.check(_write(tmp_path / "spread.gds", order, roles))
    assert not result.passed
    assert result.offset_um == 0
    assert not result.neighbours and result.distant == 4
    assert result.message.endswith("4 of 8 Q2 units more than a pitch from Q1")


def test_met1_labels_decide_nothing(tmp_path, order):
    path = _write(tmp_path / "labels.gds", order)
    layout, top = _edit(path)
    labels = top.shapes(layout.layer(*pnp8.MET1_LABEL))
    labels.insert(db.Text("E1", 0, 0))
    labels.insert(db.Text("E2", 2 * PITCH, 2 * PITCH))
    labels.insert(db.Text("E1", 3 * PITCH, 3 * PITCH))
    layout.write(str(path))
    result = centroid.check(path)
    assert result.passed, result.message
    assert result.message == "og_grid: Q1 is 0.000 um from the centroid of 8 Q2 units, every Q2 a neighbour"


@pytest.mark.parametrize("extra, where, words", [
    ([(3 * PITCH, 2 * PITCH, "E1")], "(60.000, 40.000)", "2 E1 emitters, expected exactly one"),
    ([(2 * PITCH, 2 * PITCH + 500, "E2")], "(40.000, 40.000)", "Q1 is 0.000 um"),
], ids=["e1_on_q2", "e2_on_q1"])
def test_emitter_on_both_pins_fails(tmp_path, order, extra, where, words):
    result = centroid.check(_write(tmp_path / "double.gds", order, extra=extra))
    assert not result.passed
    assert f"the emitter at {where} um reaches both E1 and E2" in result.message
    assert words in result.message


def test_pin_on_no_metal_fails(tmp_path, order):
    result = centroid.check(_write(tmp_path / "stray.gds", order, extra=[(PITCH // 2, PITCH // 2, "E2")]))
    assert not result.passed
    assert result.message == "og_grid: pin E2 at (10.000, 10.000) um lies on no li1"


def test_pin_on_no_emitter_fails(tmp_path):
    path = _write(tmp_path / "island.gds")
    layout, top = _edit(path)
    top.shapes(layout.layer(*pnp8.LI)).insert(_square(PITCH // 2, PITCH // 2, 500))
    _pin(layout, top, "E1", PITCH // 2, PITCH // 2)
    layout.write(str(path))
    result = centroid.check(path)
    assert not result.passed
    assert result.message == ("og_grid: Q1 is 0.000 um from the centroid of 8 Q2 units, every Q2 a neighbour; "
                              "pin E1 at (10.000, 10.000) um reaches no emitter")


def test_dummy_without_base_fails(tmp_path, order):
    result = centroid.check(_write(tmp_path / "bare.gds", order, bare=[(4, 0)]))
    assert not result.passed
    assert result.message.endswith("; the emitter at (80.000, 0.000) um reaches neither pin and has no base ring")


def test_missing_pin_fails(tmp_path):
    result = centroid.check(_write(tmp_path / "nopin.gds", roles=("DDDDD", "D222D", "D222D", "D222D", "DDDDD")))
    assert not result.passed
    assert result.message == "og_grid: no E1 pin"


@pytest.mark.parametrize("unit, pitch", [("w3p40", 6.44), ("w0p68", 3.72)])
def test_built_arrays_pass(devices, tmp_path, unit, pitch):
    output = tmp_path / f"og_pnp8_{unit}.gds"
    pnp8.build(unit, devices / f"og_dev_{unit}.gds", output)
    result = centroid.check(output)
    assert result.passed, result.message
    assert result.cell == f"og_pnp8_{unit}"
    assert result.offset_um == 0 and result.neighbours
    assert result.pitch_um == pytest.approx(pitch, abs=1e-9)
    assert result.message == f"og_pnp8_{unit}: Q1 is 0.000 um from the centroid of 8 Q2 units, every Q2 a neighbour"


def test_command_on_built_arrays(devices, tmp_path, capsys):
    paths = []
    for unit in ("w3p40", "w0p68"):
        paths.append(tmp_path / f"og_pnp8_{unit}.gds")
        pnp8.build(unit, devices / f"og_dev_{unit}.gds", paths[-1])
    assert centroid.main([str(path) for path in paths]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "og_pnp8_w3p40: Q1 is 0.000 um from the centroid of 8 Q2 units, every Q2 a neighbour",
        "og_pnp8_w0p68: Q1 is 0.000 um from the centroid of 8 Q2 units, every Q2 a neighbour",
        "centroid: pass, 2 of 2 arrays",
    ]


def _built(devices, tmp_path, name):
    output = tmp_path / f"{name}.gds"
    pnp8.build(name, devices / f"og_dev_{name}.gds", output)
    device = db.Layout()
    device.read(str(devices / f"og_dev_{name}.gds"))
    return output, pnp8.read_unit(device, kit.UNITS[name].kit_cell)


def _where(unit, column, row):
    return f"({(column * unit.pitch + unit.centre) / 1000:.3f}, {(row * unit.pitch + unit.centre) / 1000:.3f}) um"


@pytest.mark.parametrize("name", ["w3p40", "w0p68"])
def test_swapped_met1_labels_still_pass(devices, tmp_path, name):
    path, _ = _built(devices, tmp_path, name)
    layout, top = _edit(path)
    labels = top.shapes(layout.layer(*pnp8.MET1_LABEL))
    for shape in list(labels.each()):
        shape.text_string = "E1" if shape.text_string == "E2" else "E2"
    layout.write(str(path))
    result = centroid.check(path)
    assert result.passed, result.message


# Q1's via2 array one pitch down: E1 lands on the Q2 unit below, Q1 floats
@pytest.mark.parametrize("name", ["w3p40", "w0p68"])
def test_via2_moved_onto_q2_fails(devices, tmp_path, capsys, name):
    path, unit = _built(devices, tmp_path, name)
    layout, top = _edit(path)
    plate = unit.emitter_metal.moved(db.Vector(2 * unit.pitch, 2 * unit.pitch))
    cuts = top.shapes(layout.layer(*pnp8.VIA2))
    moved = [shape for shape in cuts.each() if shape.bbox().inside(plate)]
    assert moved and len(moved) == cuts.size()
    for shape in moved:
        shape.transform(db.Trans(0, -unit.pitch))
    layout.write(str(path))

    result = centroid.check(path)
    assert not result.passed
    offset = 8 / 7 * unit.pitch / 1000
    assert result.shift_um == pytest.approx((0, offset), abs=1e-6)
    assert result.message == (f"og_pnp8_{name}: Q1 is {offset:.3f} um from the centroid of 7 Q2 units, "
                              f"over the 0.010 um limit, 3 of 7 Q2 units more than a pitch from Q1; "
                              f"the emitter at {_where(unit, 2, 1)} reaches both E1 and E2; "
                              f"the emitter at {_where(unit, 2, 2)} reaches neither pin and is not on its own base; "
                              f"7 E2 emitters, expected exactly 8")
    assert centroid.main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"centroid: FAIL, 1 of 1 failed (og_pnp8_{name})"


@pytest.mark.parametrize("name, column, row", [("w3p40", 0, 0), ("w3p40", 4, 3), ("w0p68", 2, 4)])
def test_unstrapped_dummy_fails(devices, tmp_path, name, column, row):
    path, unit = _built(devices, tmp_path, name)
    layout, top = _edit(path)
    emitter = unit.emitter.moved(db.Vector(column * unit.pitch, row * unit.pitch))
    li = top.shapes(layout.layer(*pnp8.LI))
    straps = [shape for shape in li.each() if shape.bbox().overlaps(emitter)]
    assert len(straps) == 1
    li.erase(straps[0])
    layout.write(str(path))

    result = centroid.check(path)
    assert not result.passed
    assert result.offset_um == 0 and result.neighbours
    assert result.message == (f"og_pnp8_{name}: Q1 is 0.000 um from the centroid of 8 Q2 units, every Q2 a neighbour; "
                              f"the emitter at {_where(unit, column, row)} reaches neither pin "
                              f"and is not on its own base")


def test_pin_moved_off_metal_fails(devices, tmp_path):
    path, unit = _built(devices, tmp_path, "w3p40")
    layout, top = _edit(path)
    for pair in (pnp8.MET2_LABEL, pnp8.MET2_PIN):
        for shape in top.shapes(layout.layer(*pair)).each():
            shape.transform(db.Trans(0, -5000))
    layout.write(str(path))
    result = centroid.check(path)
    assert not result.passed
    x = (2 * unit.pitch + unit.centre) / 1000
    assert result.message == f"og_pnp8_w3p40: pin E2 at ({x:.3f}, -1.650) um lies on no met2"


def test_label_moved_off_its_pin_fails(devices, tmp_path):
    path, _ = _built(devices, tmp_path, "w3p40")
    layout, top = _edit(path)
    for shape in top.shapes(layout.layer(*pnp8.MET2_LABEL)).each():
        shape.transform(db.Trans(0, 2000))
    layout.write(str(path))
    result = centroid.check(path)
    assert not result.passed
    assert result.message == "og_pnp8_w3p40: no E2 pin"


# Q1 swapped with one Q2 unit of the 3 x 3 block while the routing stays: Q1's plate joins an E2 track,
# the centre unit is left unwired and the seven wired Q2 units centre 8/7 of a pitch from Q1
@pytest.mark.parametrize("roles, swap, shift, distant", [
    (("DDDDD", "D122D", "D222D", "D222D", "DDDDD"), (1, 1), (8 / 7, 8 / 7), 5),
    (("DDDDD", "D222D", "D222D", "D221D", "DDDDD"), (3, 3), (-8 / 7, -8 / 7), 5),
    (("DDDDD", "D212D", "D222D", "D222D", "DDDDD"), (2, 1), (0, 8 / 7), 3),
    (("DDDDD", "D222D", "D221D", "D222D", "DDDDD"), (3, 2), (-8 / 7, 0), 3),
], ids=["corner", "far_corner", "edge", "side_edge"])
def test_swapped_q1_fails(devices, tmp_path, roles, swap, shift, distant):
    output = tmp_path / "og_pnp8_w3p40.gds"
    pnp8.build("w3p40", devices / "og_dev_w3p40.gds", output, roles=roles)
    device = db.Layout()
    device.read(str(devices / "og_dev_w3p40.gds"))
    unit = pnp8.read_unit(device, kit.UNITS["w3p40"].kit_cell)
    result = centroid.check(output)
    assert not result.passed
    assert result.shift_um == pytest.approx((shift[0] * 6.44, shift[1] * 6.44), abs=1e-6)
    assert result.offset_um == pytest.approx(math.hypot(*shift) * 6.44, abs=1e-6)
    assert result.distant == distant and not result.neighbours
    assert result.message == (f"og_pnp8_w3p40: Q1 is {math.hypot(*shift) * 6.44:.3f} um "
                              f"from the centroid of 7 Q2 units, "
                              f"over the 0.010 um limit, {distant} of 7 Q2 units more than a pitch from Q1; "
                              f"the emitter at {_where(unit, *swap)} reaches both E1 and E2; "
                              f"the emitter at {_where(unit, 2, 2)} reaches neither pin and is not on its own base; "
                              f"7 E2 emitters, expected exactly 8")


def test_missing_gds_fails(tmp_path, capsys):
    result = centroid.check(tmp_path / "none.gds")
    assert not result.passed and result.offset_um is None
    assert result.message.endswith("none.gds: no such gds")
    assert centroid.main([str(tmp_path / "none.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("data, words", [
    (b"\x00\x06\x00\x02\x02\x58 not a stream file", "can't be read"),
    (b"", "not a gds stream file"),
    (b"og_pnp8_w3p40\n", "not a gds stream file"),
])
def test_garbled_gds_fails(tmp_path, capsys, data, words):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(data)
    result = centroid.check(garbled)
    assert not result.passed
    assert words in result.message
    assert centroid.main([str(garbled)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "centroid: FAIL, 1 of 1 failed (" + str(garbled) + ")"


def test_crash_fails(tmp_path, monkeypatch, capsys):
    def crash(layout, top):
        raise RuntimeError("no connectivity")

    monkeypatch.setattr(centroid, "_trace", crash)
    path = _write(tmp_path / "grid.gds")
    result = centroid.check(path)
    assert not result.passed
    assert result.message == f"{path}: the check failed (RuntimeError: no connectivity)"
    assert centroid.main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "centroid: FAIL, 1 of 1 failed (og_grid)"


def test_truncated_built_gds_fails(devices, tmp_path):
    path, _ = _built(devices, tmp_path, "w3p40")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    result = centroid.check(path)
    assert not result.passed
    assert "can't be read" in result.message


def test_gds_without_emitters_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("og_empty")
    top.shapes(layout.layer(*pnp8.LI)).insert(db.Box(0, 0, 1000, 1000))
    _pin(layout, top, "E1", 500, 500)
    layout.write(str(tmp_path / "empty.gds"))
    result = centroid.check(tmp_path / "empty.gds")
    assert not result.passed
    assert result.message == "og_empty: no emitters on 65/20"


def test_other_database_unit_fails(tmp_path):
    result = centroid.check(_write(tmp_path / "fine.gds", dbu=0.0005))
    assert not result.passed
    assert "database unit 0.0005 um" in result.message


def test_two_top_cells_fail(tmp_path):
    layout, _ = _edit(_write(tmp_path / "grid.gds"))
    layout.create_cell("og_stray")
    layout.write(str(tmp_path / "two.gds"))
    result = centroid.check(tmp_path / "two.gds")
    assert not result.passed
    assert "2 top cells (og_grid, og_stray)" in result.message


@pytest.mark.parametrize("roles, words, measured", [
    (("DDDDD", "D222D", "D21DD", "D222D", "DDDDD"), "7 E2 emitters, expected exactly 8", True),
    (("DDDDD", "D222D", "D212D", "D222D", "DDDD2"), "9 E2 emitters, expected exactly 8", True),
    (("DDDDD", "D222D", "D212D", "D222D", "1DDDD"), "2 E1 emitters, expected exactly one", False),
], ids=["seven_q2", "nine_q2", "two_q1"])
def test_wrong_unit_counts_fail(tmp_path, order, roles, words, measured):
    result = centroid.check(_write(tmp_path / "count.gds", order, roles))
    assert not result.passed
    if measured:
        assert result.message.startswith("og_grid: Q1 is ")
        assert result.message.endswith(f"; {words}")
    else:
        assert result.message == f"og_grid: {words}"


def test_emitters_with_one_centre_fail(tmp_path):
    path = _write(tmp_path / "ring.gds")
    layout, top = _edit(path)
    ring = db.Region(db.Box(-4000, -4000, 4000, 4000)) - db.Region(db.Box(-3000, -3000, 3000, 3000))
    top.shapes(layout.layer(*centroid.EMITTER)).insert(ring)
    layout.write(str(path))
    result = centroid.check(path)
    assert not result.passed
    assert result.message == "og_grid: two emitters share the centre (0.000, 0.000) um"
