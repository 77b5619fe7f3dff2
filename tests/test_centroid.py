import math

import klayout.db as db
import pytest

from ourgauge.layout import centroid, pnp8

# a wide synthetic pitch, so a move of 88 nm stays inside the 1 % neighbour tolerance
PITCH = 20000
SIDE = 3400
GRID = ("DDDDD", "D222D", "D212D", "D222D", "DDDDD")


@pytest.fixture(params=["forward", "reverse"])
def order(request):
    return request.param


def _write(path, order="forward", roles=GRID, moves=None, extra=(), dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("og_grid")
    emitters = top.shapes(layout.layer(*centroid.EMITTER))
    labels = top.shapes(layout.layer(*centroid.MET1_LABEL))
    moves = moves or {}

    places = [(column, row, role) for row, line in enumerate(roles) for column, role in enumerate(line)]
    extra = list(extra)
    if order == "reverse":
        places.reverse()
        extra.reverse()

    for column, row, role in places:
        dx, dy = moves.get((column, row), (0, 0))
        x, y = column * PITCH + dx, row * PITCH + dy
        emitters.insert(db.Box(x - SIDE // 2, y - SIDE // 2, x + SIDE // 2, y + SIDE // 2))
        if role in "12":
            labels.insert(db.Text(f"E{role}", x, y))
    for x, y, text in extra:
        labels.insert(db.Text(text, x, y))
    layout.write(str(path))
    return path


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


# Q1 swapped with one Q2 unit of the 3 x 3 block: the centroid stays at 17/8 or 15/8 pitch
@pytest.mark.parametrize("roles, shift, distant", [
    (("DDDDD", "D122D", "D222D", "D222D", "DDDDD"), (9 / 8, 9 / 8), 5),
    (("DDDDD", "D222D", "D222D", "D221D", "DDDDD"), (-9 / 8, -9 / 8), 5),
    (("DDDDD", "D212D", "D222D", "D222D", "DDDDD"), (0, 9 / 8), 3),
    (("DDDDD", "D222D", "D221D", "D222D", "DDDDD"), (-9 / 8, 0), 3),
], ids=["corner", "far_corner", "edge", "side_edge"])
def test_swapped_q1_fails(devices, tmp_path, roles, shift, distant):
    output = tmp_path / "og_pnp8_w3p40.gds"
    pnp8.build("w3p40", devices / "og_dev_w3p40.gds", output, roles=roles)
    result = centroid.check(output)
    assert not result.passed
    assert result.shift_um == pytest.approx((shift[0] * 6.44, shift[1] * 6.44), abs=1e-6)
    assert result.offset_um == pytest.approx(math.hypot(*shift) * 6.44, abs=1e-6)
    assert result.distant == distant and not result.neighbours
    assert result.message == (f"og_pnp8_w3p40: Q1 is {math.hypot(*shift) * 6.44:.3f} um from the centroid of 8 Q2 units, "
                              f"over the 0.010 um limit, {distant} of 8 Q2 units more than a pitch from Q1")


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
def test_garbled_gds_fails(tmp_path, data, words):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(data)
    result = centroid.check(garbled)
    assert not result.passed
    assert words in result.message


def test_gds_without_emitters_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("og_empty")
    top.shapes(layout.layer(*pnp8.MET1)).insert(db.Box(0, 0, 1000, 1000))
    top.shapes(layout.layer(*centroid.MET1_LABEL)).insert(db.Text("E1", 500, 500))
    layout.write(str(tmp_path / "empty.gds"))
    result = centroid.check(tmp_path / "empty.gds")
    assert not result.passed
    assert result.message == "og_empty: no emitters on 65/20"


def test_other_database_unit_fails(tmp_path):
    result = centroid.check(_write(tmp_path / "fine.gds", dbu=0.0005))
    assert not result.passed
    assert "database unit 0.0005 um" in result.message


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.read(str(_write(tmp_path / "grid.gds")))
    layout.create_cell("og_stray")
    layout.write(str(tmp_path / "two.gds"))
    result = centroid.check(tmp_path / "two.gds")
    assert not result.passed
    assert "2 top cells (og_grid, og_stray)" in result.message


@pytest.mark.parametrize("extra", [
    [(3 * PITCH, 2 * PITCH, "E1")],
    [(2 * PITCH, 2 * PITCH + 500, "E2")],
])
def test_emitter_with_two_labels_fails(tmp_path, order, extra):
    result = centroid.check(_write(tmp_path / "double.gds", order, extra=extra))
    assert not result.passed
    assert "carries labels E1 and E2" in result.message


def test_stray_and_foreign_labels_fail(tmp_path, order):
    stray = centroid.check(_write(tmp_path / "stray.gds", order, extra=[(PITCH // 2, PITCH // 2, "E2")]))
    assert not stray.passed
    assert stray.message == "og_grid: label E2 at (10.000, 10.000) um lies on no emitter"
    foreign = centroid.check(_write(tmp_path / "foreign.gds", order, extra=[(0, 0, "VSS")]))
    assert not foreign.passed
    assert "carries label 'VSS', expected E1 or E2" in foreign.message


@pytest.mark.parametrize("roles, words", [
    (("DDDDD", "D222D", "D21DD", "D222D", "DDDDD"), "7 E2 emitters, expected exactly 8"),
    (("DDDDD", "D222D", "D212D", "D222D", "DDDD2"), "9 E2 emitters, expected exactly 8"),
    (("DDDDD", "D222D", "D212D", "D222D", "1DDDD"), "2 E1 emitters, expected exactly one"),
    (("DDDDD", "D222D", "D222D", "D222D", "DDDDD"), "0 E1 emitters, expected exactly one"),
], ids=["seven_q2", "nine_q2", "two_q1", "no_q1"])
def test_wrong_unit_counts_fail(tmp_path, order, roles, words):
    result = centroid.check(_write(tmp_path / "count.gds", order, roles))
    assert not result.passed
    assert result.message == f"og_grid: {words}"


def test_emitters_with_one_centre_fail(tmp_path):
    path = _write(tmp_path / "ring.gds")
    layout = db.Layout()
    layout.read(str(path))
    ring = db.Region(db.Box(-4000, -4000, 4000, 4000)) - db.Region(db.Box(-3000, -3000, 3000, 3000))
    layout.top_cell().shapes(layout.layer(*centroid.EMITTER)).insert(ring)
    layout.write(str(path))
    result = centroid.check(path)
    assert not result.passed
    assert result.message == "og_grid: two emitters share the centre (0.000, 0.000) um"
